"""Glitch of the 511 to 512 carry against the gate edge"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from diomat import cli, spice
from diomat.benches import glitch
from diomat.cli import FlowError
from diomat.schematics import testbenches

DECK = spice.ROOT / "build" / "xschem" / "tb_glitch.spice"
FOLDER = spice.ROOT / "build" / "glitch_edges"
EDGES_PS = (100, 200, 400)
FIGURES = ("glitch_area_pvs", "glitch_positive_pvs", "glitch_negative_pvs", "glitch_net_pvs", "glitch_peak_mv",
           "step_lsb")


class EdgeError(FlowError):
    pass


def with_edge(text: str, edge: float) -> str:
    """The glitch deck with both gate sources switching in edge seconds from the same start."""
    if not edge > 0:
        raise EdgeError(f"the edge must be positive, not {edge!r}")
    start, end = testbenches.number(testbenches.EDGE_START), testbenches.number(testbenches.EDGE_START + edge)
    wanted = {"vgon": f"vgon gon 0 pwl(0 {{vdd}} {start} {{vdd}} {end} 0)",
              "vgoff": f"vgoff goff 0 pwl(0 0 {start} 0 {end} {{vdd}})"}
    lines = text.splitlines()
    for name, line in wanted.items():
        found = [index for index, text_line in enumerate(lines) if re.match(rf"{name}\s", text_line, re.I)]
        if len(found) != 1:
            raise EdgeError(f"the deck holds {len(found)} lines of source {name}, not one")
        if "pwl(" not in lines[found[0]]:
            raise EdgeError(f"source {name} is not a pwl: {lines[found[0]]}")
        lines[found[0]] = line
    return "\n".join(lines) + "\n"


def run_edge(text: str, edge_ps: int, corner: str, folder: Path) -> dict[str, float]:
    """Run the deck at one edge and corner, and measure its waveform with the bench's post script."""
    lines = with_edge(text, edge_ps * 1e-12).splitlines()
    deck = "\n".join([lines[0], spice.corner_header(spice.corner(corner)).rstrip(), ".param vdd=3.3", *lines[1:]])
    where = Path(folder) / f"{corner}_{edge_ps}ps"
    spice.run(deck + "\n", where, "glitch")
    return glitch.measure(where / glitch.FILE_NAME)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.studies.glitch_edges", description=__doc__)
    parser.add_argument("--edges", type=int, nargs="+", default=list(EDGES_PS), help="gate edges in ps")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one thread each")
    args = parser.parse_args(argv)
    if not args.deck.is_file():
        raise EdgeError(f"no {args.deck}, run make netlist first")
    text = args.deck.read_text()

    # run the edges side by side
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {edge: pool.submit(run_edge, text, edge, args.corner, FOLDER) for edge in args.edges}
        results = {edge: future.result() for edge, future in futures.items()}

    # print the table
    print(f"glitch of code 511 to 512 at {args.corner}, gates switched over each edge from 1 ns")
    print("| Gate edge (ps) | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 1) + "|")
    for edge in args.edges:
        print(f"| {edge} | " + " | ".join(f"{results[edge][name]:.4g}" for name in FIGURES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
