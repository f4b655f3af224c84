"""Gate edge runs of the glitch bench"""

import pytest

from diomat import cli
from diomat.schematics import testbenches
from diomat.studies import glitch_edges

DECK = "\n".join(["* glitch", "vdd vdd 0 {vdd}", testbenches.glitch_bench().parts[3].line,
                  testbenches.glitch_bench().parts[4].line, "rlp ioutp 0 37.5", ".end"]) + "\n"


def test_bench_edge_gives_the_bench(report):
    lines = [part.line for part in testbenches.glitch_bench().parts]
    text = "\n".join(["* glitch", *lines, ".end"]) + "\n"
    report(f"the bench's own 200 ps edge leaves {len(lines)} lines as drawn")
    assert glitch_edges.with_edge(text, testbenches.EDGE) == text


@pytest.mark.parametrize("edge, end", [(100e-12, "1.1e-09"), (400e-12, "1.4e-09")])
def test_edge_moves_both_sources(report, edge, end):
    changed = glitch_edges.with_edge(DECK, edge).splitlines()
    report(f"{edge * 1e12:g} ps: {changed[2]} / {changed[3]}")
    assert changed[2] == f"vgon gon 0 pwl(0 {{vdd}} 1e-09 {{vdd}} {end} 0)"
    assert changed[3] == f"vgoff goff 0 pwl(0 0 1e-09 0 {end} {{vdd}})"
    assert changed[:2] + changed[4:] == DECK.splitlines()[:2] + DECK.splitlines()[4:]


@pytest.mark.parametrize("case, text, edge, match", [
    ("no vgoff", DECK.replace("vgoff goff", "xgoff goff"), 1e-10, "0 lines of source vgoff"),
    ("two vgon", DECK.replace("rlp ioutp 0 37.5", "vgon gon 0 pwl(0 0 1 1)"), 1e-10, "2 lines of source vgon"),
    ("vgon not a pwl", DECK.replace("vgon gon 0 pwl(", "vgon gon 0 sin("), 1e-10, "not a pwl"),
    ("a zero edge", DECK, 0.0, "must be positive"),
])
def test_refused(report, case, text, edge, match):
    with pytest.raises(glitch_edges.EdgeError, match=match) as error:
        glitch_edges.with_edge(text, edge)
    report(f"{case}: {error.value}")


def test_missing_deck(report, tmp_path, capsys):
    status = cli.run(glitch_edges.main, ["--deck", str(tmp_path / "none.spice")])
    message = capsys.readouterr().err.strip()
    report(f"exit {status}: {message}")
    assert status == 1 and "run make netlist first" in message
