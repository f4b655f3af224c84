"""Supply drop of hand-written extracted netlists"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from diomat.checks import supply_drop
from diomat.checks.supply_drop import DropError, read_netlist, solve
from diomat.design import sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LADDER = CASES / "supply_drop_ladder.spice"
UNIT = sizes.UNIT_CURRENT


def edited(tmp_path: Path, changes: dict, source: Path = LADDER, name: str = "edited.spice") -> Path:
    """Copy a case with whole lines replaced, or removed where the new line is None."""
    lines = source.read_text().splitlines()
    for old, new in changes.items():
        assert old in lines, old
        lines = [line for line in (new if line == old else line for line in lines) if line is not None]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ladder_in_closed_form(report):
    report("checking three tails on a 10 ohm ladder against 3, 5 and 6 steps of drop")
    network = read_netlist(LADDER)
    assert sorted(network.resistors) == [("VDD", "VDD.n1", 10.0), ("VDD.n1", "VDD.n2", 10.0),
                                         ("VDD.n2", "VDD.n3", 10.0)]

    # the dummy gated by VDD is not a tail
    assert network.sources == ["VDD.n1", "VDD.n2", "VDD.n3"]

    # each step carries the tails beyond it
    step = 10.0 * UNIT
    drops = solve(network, UNIT)
    assert drops == pytest.approx([3 * step, (3 + 2) * step, (3 + 2 + 1) * step], rel=1e-9)


def test_tail_with_source_first(tmp_path, report):
    report("checking that a tail written source first draws from its source node")
    old = "X2 D_m1.t0 VBP.t1 VDD.n2 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2"
    new = "X2 VDD.n2 VBP.t1 D_m1.t0 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2"
    network = read_netlist(edited(tmp_path, {old: new}))
    assert network.sources == ["VDD.n1", "VDD.n2", "VDD.n3"]
    assert solve(network, UNIT) == pytest.approx(solve(read_netlist(LADDER), UNIT), rel=1e-12)


@pytest.mark.parametrize("name,first,last,worst", [
    ("supply_drop_ring_short_first.spice", 10.0, 20.0, 1),
    ("supply_drop_ring_short_last.spice", 20.0, 10.0, 0),
])
def test_worst_tail_follows_the_longer_path(name, first, last, worst, report):
    report(f"checking a strap fed at both ends through {first:g} and {last:g} ohm for the worst tail")
    middle = 10.0

    # node equations of the two tails, solved by Cramer's rule
    own_first = 1 / first + 1 / middle
    own_last = 1 / last + 1 / middle
    shared = 1 / middle
    determinant = own_first * own_last - shared * shared
    closed_form = UNIT * np.array([(own_last + shared) / determinant, (own_first + shared) / determinant])

    drops = solve(read_netlist(CASES / name), UNIT)
    assert drops == pytest.approx(closed_form, rel=1e-9)
    assert drops[worst] == pytest.approx(15.0 * UNIT, rel=1e-9)
    assert drops[1 - worst] == pytest.approx(12.5 * UNIT, rel=1e-9)


R1 = "R1 VDD.n1 VDD.n2 10"
X3 = "X3 D_m2.t0 VBP.t2 VDD.n3 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2"
TAILS = {f"X{number} D_m{number - 1}.t0 VBP.t{number - 1} VDD.n{number} VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2":
         f"X{number} D_m{number - 1}.t0 VBN.t{number - 1} VDD.n{number} VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2"
         for number in (1, 2, 3)}
BROKEN = {
    "no value": ({R1: "R1 VDD.n1 VDD.n2"}, "resistor without a value"),
    "word value": ({R1: "R1 VDD.n1 VDD.n2 ten"}, "'ten' is not a number"),
    "suffixed value": ({R1: "R1 VDD.n1 VDD.n2 10k"}, "'10k' is not a number"),
    "negative value": ({R1: "R1 VDD.n1 VDD.n2 -10"}, "must be positive"),
    "zero value": ({R1: "R1 VDD.n1 VDD.n2 0"}, "must be positive"),
    "nan value": ({R1: "R1 VDD.n1 VDD.n2 nan"}, "must be positive"),
    "infinite value": ({R1: "R1 VDD.n1 VDD.n2 inf"}, "must be positive"),
    "inductor": ({R1: "L1 VDD.n1 VDD.n2 1n"}, "unknown line"),
    "short device": ({X3: "X3 D_m2.t0 VBP.t2 VDD.n3 sky130_fd_pr__pfet_g5v0d10v5"}, "fewer than four terminals"),
    "no supply resistor": ({"R0 VDD VDD.n1 10": None, R1: None, "R2 VDD.n2 VDD.n3 10": None},
                           "no resistor inside net VDD"),
    "no tail": (TAILS, "no device gated by VBP"),
    "tail off the net": ({X3: X3.replace("VDD.n3", "VDD.n7", 1)}, "1 tail sources have no resistor, the first VDD.n7"),
    "cut strap": ({R1: None}, "2 nodes of the supply are not joined to VDD"),
    "no feed": ({"R0 VDD VDD.n1 10": "R0 VDD.n0 VDD.n1 10"}, "the feed node VDD has no resistor"),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_netlist_fails(case, tmp_path, report):
    changes, message = BROKEN[case]
    report(f"checking that a ladder with {case} fails")
    path = edited(tmp_path, changes)
    with pytest.raises(DropError, match=message):
        solve(read_netlist(path), UNIT)


def test_missing_netlist_fails(tmp_path, report):
    report("checking that a missing netlist fails")
    with pytest.raises(DropError, match="no extracted netlist"):
        read_netlist(tmp_path / "none.spice")


def run_command(*arguments: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "diomat.checks.supply_drop", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_on_the_ladder(report):
    report("checking that the command reads the ladder and prints the tail count and the worst drop")
    result = run_command("--netlist", str(LADDER))
    assert result.returncode == 0, result.stderr
    worst = 6 * 10.0 * UNIT * 1e3
    lines = result.stdout.splitlines()
    assert lines[0] == "3 tail sources (0 of the replica), 3 resistors in VDD"
    assert lines[1].startswith(f"extracted drop at the tail sources: worst {worst:.3f} mV,")
    assert worst == pytest.approx(1.564, abs=5e-4)
    assert len(lines) == 2


@pytest.mark.parametrize("tail", ["X3", "X1"], ids=["replica_last", "replica_first"])
def test_replica_tail_is_told_apart(tail, tmp_path, report):
    # the replica at n3 sees 6 steps against the cells' mean of 4, at n1 3 against 5.5
    lines = {"X1": "X1 D_m0.t0 VBP.t0 VDD.n1 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2",
             "X3": "X3 D_m2.t0 VBP.t2 VDD.n3 VDD.n9 sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=2"}
    path = edited(tmp_path, {lines[tail]: lines[tail].replace(lines[tail].split()[1], "RT.t0")})
    network = read_netlist(path)
    assert len(network.sources) == 3 and len(network.replica) == 1
    result = run_command("--netlist", str(path))
    assert result.returncode == 0, result.stderr
    step = 10.0 * UNIT * 1e3
    replica, cells = (6 * step, 4 * step) if tail == "X3" else (3 * step, 5.5 * step)
    printed = result.stdout.splitlines()
    report(f"replica at {tail}: {printed[-1]}")
    assert printed[0] == "3 tail sources (1 of the replica), 3 resistors in VDD"
    assert printed[-1] == (f"mean drop of the replica's tails {replica:.3f} mV against the cells' {cells:.3f} mV, "
                           f"{replica - cells:+.3f} mV")


def test_command_line_gives_one_error_line(tmp_path, report):
    report("checking that the command prints one error line on a missing netlist")
    missing = tmp_path / "none.spice"
    result = run_command("--netlist", str(missing))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"error: no extracted netlist at {missing}"]


def test_models_of_the_drawn_tail_array(tmp_path, report):
    report("checking the strap model and the grid model on the tail array's description")
    from diomat.cells.tail_array import tail_array

    description = tmp_path / "tail_array.json"
    description.write_text(json.dumps(tail_array().description))
    models = supply_drop.model_drops(description)
    strap_worst, strap_least = models["strap model at the row taps"]
    grid_worst, grid_least = models["grid model at the row rails"]
    assert strap_worst == pytest.approx(1.268e-3, abs=1e-6)
    assert 1.99e-3 < grid_worst <= 2e-3
    # the via stacks add to every drop, and the rails narrow the spread
    assert grid_least > strap_least and grid_worst - grid_least < strap_worst - strap_least


@pytest.mark.parametrize("key", ["stack_cuts", "feed_cuts", "rail_layer", "top_feeds"])
def test_models_refuse_a_description_without_a_key(key, tmp_path, report):
    report(f"checking that a description without straps.{key} fails")
    from diomat.cells.tail_array import tail_array

    data = tail_array().description
    data["straps"].pop(key)
    description = tmp_path / "tail_array.json"
    description.write_text(json.dumps(data))
    with pytest.raises(DropError, match="cannot compute the models"):
        supply_drop.model_drops(description)


def test_command_line_names_the_cell_after_the_gds(tmp_path, report):
    report("checking that the command extracts the cell that the GDS file is named after")
    missing = tmp_path / "dac10_array.gds"
    result = run_command(str(missing), "--work", str(tmp_path / "work"))
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"extracting dac10_array from {missing} with resistance in {tmp_path / 'work'}"]
    assert result.stderr.splitlines() == [f"error: no GDS at {missing}; build the cell first"]


RAILS = CASES / "supply_drop_rails.spice"
RAIL_NODES = CASES / "supply_drop_rails_nodes.txt"
RAIL_ROWS = [5.0, 11.0]


def rail_figures(positions: Path = RAIL_NODES) -> np.ndarray:
    network = read_netlist(RAILS)
    return supply_drop.rail_drops(network, supply_drop.solve_nodes(network, UNIT),
                                  supply_drop.read_positions(positions), RAIL_ROWS, 0.8)


def edited_nodes(tmp_path: Path, changes: dict) -> Path:
    return edited(tmp_path, changes, RAIL_NODES, "edited.res.ext")


def test_rail_drops_in_closed_form(report):
    report("checking the rail above each tail at 10 and 20 ohm of one unit, and the sources 100 ohm below")
    assert rail_figures() == pytest.approx([10.0 * UNIT, 20.0 * UNIT], rel=1e-9)
    assert supply_drop.read_positions(RAIL_NODES)["VDD.s1"] == pytest.approx((1.0, 2.0))
    network = read_netlist(RAILS)
    assert solve(network, UNIT) == pytest.approx([110.0 * UNIT, 120.0 * UNIT], rel=1e-9)


@pytest.mark.parametrize("rail_x,strip_x", [(200, 210), (210, 200)], ids=["rail first", "strip first"])
def test_rail_node_is_the_least_drop_near_the_tail(tmp_path, rail_x, strip_x, report):
    report(f"checking that the rail node at x {rail_x} wins over the strip node at x {strip_x} in either order")
    path = edited_nodes(tmp_path, {'rnode "VDD.r1" 0 0 200 1000 0': f'rnode "VDD.r1" 0 0 {rail_x} 1000 0',
                                   'rnode "VDD.u1" 0 0 210 960 0': f'rnode "VDD.u1" 0 0 {strip_x} 960 0'})
    assert rail_figures(path)[0] == pytest.approx(10.0 * UNIT, rel=1e-9)


def test_rail_node_out_of_reach_fails(tmp_path, report):
    report("checking that a tail with no rail node within 0.3 um of its source fails")
    path = edited_nodes(tmp_path, {'rnode "VDD.r1" 0 0 200 1000 0': 'rnode "VDD.r1" 0 0 262 1000 0',
                                   'rnode "VDD.u1" 0 0 210 960 0': 'rnode "VDD.u1" 0 0 262 960 0'})
    with pytest.raises(DropError, match="no node of the rail at 5.000 lies within 0.3 um of the tail source VDD.s1"):
        rail_figures(path)


def test_rail_node_outside_the_rail_height_fails(tmp_path, report):
    report("checking that a node 0.45 um off the rail's centre line is not taken for the rail")
    path = edited_nodes(tmp_path, {'rnode "VDD.r2" 0 0 600 2200 0': 'rnode "VDD.r2" 0 0 600 2290 0'})
    with pytest.raises(DropError, match="no node of the rail at 11.000"):
        rail_figures(path)


@pytest.mark.parametrize("change,message", [
    ({"scale 1000 1 500000": None}, "a node comes before the scale line"),
    ({"scale 1000 1 500000": "scale 1000 1"}, "unreadable scale line"),
    ({'rnode "VDD.s2" 0 0 600 1600 0': 'rnode "VDD.s2" 0 0 6x0 1600 0'}, "unreadable node line"),
    ({'rnode "VDD.s2" 0 0 600 1600 0': None}, "the tail source VDD.s2 has no position"),
], ids=["no scale", "short scale", "garbled node", "missing source"])
def test_garbled_positions_fail(tmp_path, change, message, report):
    report(f"checking that node positions with {change} fail with '{message}'")
    with pytest.raises(DropError, match=message):
        rail_figures(edited_nodes(tmp_path, change))


def test_missing_positions_fail(tmp_path, report):
    report("checking that a missing node file fails")
    with pytest.raises(DropError, match="no node positions at"):
        supply_drop.read_positions(tmp_path / "none.res.ext")
