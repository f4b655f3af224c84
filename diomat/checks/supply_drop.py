"""Supply drop of the tail array from Magic's resistance extraction

Magic extracts the built GDS with resistance (extresist), which gives the supply net as a
network of resistors between the port and every device terminal. Every labelled port of
the supply is one node, so a strap labelled at both ends is fed at both. Each tail (a
device whose gate is on the bias net and one of whose terminals is a drain net) draws one
unit current from its source terminal, and the network is solved for the drop at every
tail source. This is a second method beside the grid model that the layout check holds.
"""

import argparse
import bisect
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diomat import cli
from diomat.cli import FlowError
from diomat.design import sizes
from diomat.files import ROOT
from diomat.primitives import magic
from diomat.primitives.straps import Mesh

RAIL_REACH = 0.3      # about a tail source's x, short of the nearest via stack at 0.4 um


class DropError(FlowError):
    pass


@dataclass(frozen=True)
class Network:
    resistors: list       # (node, node, ohm) inside the supply net
    sources: list         # source node of every tail
    replica: list = ()    # indices into sources of the bias replica's tails


def _net(node: str) -> str:
    return node.split(".")[0]


def read_netlist(path: Path, supply: str = "VDD", gate: str = "VBP", drain_prefix: str = "D_",
                 replica_net: str = "RT") -> Network:
    """Read the supply's resistors and the tails' source nodes, the replica's apart, from an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise DropError(f"no extracted netlist at {path}")
    resistors, sources, replica = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")) or fields[0][0] in "Cc":
            continue
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise DropError(f"{path}:{number}: resistor without a value: {line.strip()}")
            try:
                ohm = float(fields[3])
            except ValueError as error:
                raise DropError(f"{path}:{number}: resistor value {fields[3]!r} is not a number") from error
            if not (math.isfinite(ohm) and ohm > 0):
                raise DropError(f"{path}:{number}: resistor value {ohm!r} must be positive")
            if _net(fields[1]) == supply and _net(fields[2]) == supply:
                resistors.append((fields[1], fields[2], ohm))
        elif kind in "XM":
            if len(fields) < 6:
                raise DropError(f"{path}:{number}: device with fewer than four terminals: {line.strip()}")
            drain, gate_node, source = fields[1:4]
            if _net(gate_node) != gate:
                continue
            if _net(source) != supply:
                drain, source = source, drain
            if _net(source) != supply:
                continue
            if _net(drain) == replica_net:
                replica.append(len(sources))
                sources.append(source)
            elif _net(drain).startswith(drain_prefix):
                sources.append(source)
        else:
            raise DropError(f"{path}:{number}: unknown line: {line.strip()}")
    if not resistors:
        raise DropError(f"{path} has no resistor inside net {supply}; was it extracted with resistance?")
    if not sources:
        raise DropError(f"{path} has no device gated by {gate} between {supply} and a {drain_prefix} net")
    return Network(resistors, sources, replica)


def solve(network: Network, current: float, feed: str = "VDD") -> np.ndarray:
    """Drop in V at every tail source, each drawing current in A, with the feed node held."""
    drops = solve_nodes(network, current, feed)
    return np.array([drops[source] for source in network.sources])


def solve_nodes(network: Network, current: float, feed: str = "VDD") -> dict:
    """Drop in V at every node of the supply, each tail drawing current in A, with the feed node held."""
    import scipy.sparse as sparse
    import scipy.sparse.linalg as linalg

    nodes = {}
    for first, second, _ in network.resistors:
        nodes.setdefault(first, len(nodes))
        nodes.setdefault(second, len(nodes))
    if feed not in nodes:
        raise DropError(f"the feed node {feed} has no resistor")
    missing = [source for source in network.sources if source not in nodes]
    if missing:
        raise DropError(f"{len(missing)} tail sources have no resistor, the first {missing[0]}")

    # assemble the conductance matrix
    rows, columns, values = [], [], []
    for first, second, ohm in network.resistors:
        i, j, conductance = nodes[first], nodes[second], 1.0 / ohm
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [conductance, conductance, -conductance, -conductance]
    count = len(nodes)
    matrix = sparse.csr_matrix((values, (rows, columns)), shape=(count, count))
    sinks = np.zeros(count)
    for source in network.sources:
        sinks[nodes[source]] += current

    # hold the feed and refuse a part of the net that the feed does not reach
    free = np.array([index for index in range(count) if index != nodes[feed]])
    reduced = matrix[free][:, free].tocsc()
    parts, labels = sparse.csgraph.connected_components(matrix, directed=False)
    if parts > 1:
        reached = labels == labels[nodes[feed]]
        cut = [name for name, index in nodes.items() if not reached[index]]
        raise DropError(f"{len(cut)} nodes of the supply are not joined to {feed}, the first {cut[0]}")
    drops = np.zeros(count)
    drops[free] = linalg.spsolve(reduced, sinks[free])
    if not np.all(np.isfinite(drops)):
        raise DropError("the supply network could not be solved")
    return {name: float(drops[index]) for name, index in nodes.items()}


def read_positions(path: Path) -> dict:
    """Position in um of every node of Magic's resistance extraction (the .res.ext file); its other records are not read."""
    path = Path(path)
    if not path.is_file():
        raise DropError(f"no node positions at {path}")
    unit, positions = None, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "scale":
            # Magic writes the length scale in units of 1e-8 um: 500000 for the kit's 0.005 um grid
            try:
                unit = int(fields[3]) * 1e-8
            except (IndexError, ValueError) as error:
                raise DropError(f"{path}:{number}: unreadable scale line: {line.strip()}") from error
        elif fields[0] == "rnode":
            if unit is None:
                raise DropError(f"{path}:{number}: a node comes before the scale line")
            try:
                positions[fields[1].strip('"')] = (int(fields[4]) * unit, int(fields[5]) * unit)
            except (IndexError, ValueError) as error:
                raise DropError(f"{path}:{number}: unreadable node line: {line.strip()}") from error
    if not positions:
        raise DropError(f"{path} holds no node positions")
    return positions


def rail_drops(network: Network, drops: dict, positions: dict, rails: list, rail_width: float,
               reach: float = RAIL_REACH) -> np.ndarray:
    """Drop in V on the rail above every tail source.

    A tail's rail node is the supply node of least drop within reach in x of its source and
    inside the height of the first rail above it. The column straps' stacks stand further
    off in x, so only the rail, its tap strip and the source strips are found there.
    """
    if not rails or rail_width <= 0:
        raise DropError("give the rails' heights and a positive rail width")
    placed = sorted((position[0], position[1], name) for name, position in positions.items() if name in drops)
    xs = [x for x, _, _ in placed]
    found = []
    for source in network.sources:
        if source not in positions:
            raise DropError(f"the tail source {source} has no position")
        x, y = positions[source]
        above = [rail for rail in rails if rail > y]
        if not above:
            raise DropError(f"the tail source {source} at ({x:.3f}, {y:.3f}) has no rail above it")
        rail = min(above)
        low, high = bisect.bisect_left(xs, x - reach), bisect.bisect_right(xs, x + reach)
        near = [drops[name] for _, node_y, name in placed[low:high] if abs(node_y - rail) <= rail_width / 2]
        if not near:
            raise DropError(f"no node of the rail at {rail:.3f} lies within {reach} um of the tail source {source}")
        found.append(min(near))
    return np.array(found)


def extract(gds: Path, cell: str, folder: Path, timeout: int = 900) -> Path:
    """Run Magic's resistance extraction on a built GDS and return the netlist."""
    magic.require()
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise DropError(f"no GDS at {gds}; build the cell first")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "crashbackups stop",
        "drc off",
        f"gds read {gds}",
        f"load {cell}",
        "select top cell",
        "extract do local",
        "extract no capacitance",
        "extract no coupling",
        "extract all",
        "extresist simplify off",
        "extresist all",
        "ext2spice lvs",
        "ext2spice extresist on",
        "ext2spice cthresh infinite",
        f"ext2spice -o {cell}.spice",
        "quit -noprompt",
    ]) + "\n")
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    result = magic.run(script, folder, timeout)
    (folder / "extract.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not netlist.is_file():
        raise DropError(f"Magic failed to extract {gds} (exit {result.returncode}), see {folder / 'extract.out'}")
    return netlist


def model_drops(description: Path) -> dict:
    """Worst and least of the strap model at the row taps, and of the grid model at the rails, as drawn."""
    try:
        straps = json.loads(Path(description).read_text())["straps"]
        mesh = Mesh(tuple(straps["columns"]), tuple(straps["rows"]), straps["row_current"], straps["column_feed"],
                    tuple(straps["top_feeds"]), tuple(straps["column_layers"]), straps["top_layer"])
        top = mesh.top_drops(straps["top_width"])
        column = mesh.column_drops(straps["column_width"])
        cuts = {**straps["stack_cuts"], "via4": straps["feed_cuts"]}
        grid = mesh.drawn_drops(straps["column_width"], straps["top_width"], straps["rail_width"], cuts,
                                straps["rail_layer"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DropError(f"cannot compute the models from the description {description}: {error!r}") from error
    return {"strap model at the row taps": (float(top.max() + column.max()), float(top.min() + column.min())),
            "grid model at the row rails": (float(grid.max()), float(grid.min()))}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m diomat.checks.supply_drop",
                                     description="Solve the extracted VDD network of a cell that holds the tail array")
    parser.add_argument("gds", type=Path, nargs="?", default=ROOT / "build" / "gds" / "tail_array.gds")
    parser.add_argument("--cell", help="the cell to extract (default: the GDS file's name)")
    parser.add_argument("--netlist", type=Path, help="an extracted netlist to read instead of extracting")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "supply_drop")
    args = parser.parse_args(argv)

    netlist = args.netlist
    if netlist is None:
        cell = args.cell or args.gds.stem
        print(f"extracting {cell} from {args.gds} with resistance in {args.work}", flush=True)
        netlist = extract(args.gds, cell, args.work)
    network = read_netlist(netlist)
    nodes = solve_nodes(network, sizes.UNIT_CURRENT)
    drops = np.array([nodes[source] for source in network.sources])
    print(f"{len(network.sources)} tail sources ({len(network.replica)} of the replica), "
          f"{len(network.resistors)} resistors in VDD")
    print(f"extracted drop at the tail sources: worst {drops.max() * 1e3:.3f} mV, mean {drops.mean() * 1e3:.3f} mV, "
          f"least {drops.min() * 1e3:.3f} mV, spread {(drops.max() - drops.min()) * 1e3:.3f} mV")
    if network.replica:
        replica = np.zeros(len(drops), dtype=bool)
        replica[list(network.replica)] = True
        cells, tails = drops[~replica].mean(), drops[replica].mean()
        print(f"mean drop of the replica's tails {tails * 1e3:.3f} mV against the cells' {cells * 1e3:.3f} mV, "
              f"{(tails - cells) * 1e3:+.3f} mV")
    description = args.gds.with_suffix(".json")
    if args.netlist is None and description.is_file():
        straps = json.loads(description.read_text())["straps"]
        rails = rail_drops(network, nodes, read_positions(netlist.with_suffix(".res.ext")), straps["rows"],
                           straps["rail_width"])
        print(f"extracted drop at the rails: worst {rails.max() * 1e3:.3f} mV, mean {rails.mean() * 1e3:.3f} mV, "
              f"least {rails.min() * 1e3:.3f} mV, spread {(rails.max() - rails.min()) * 1e3:.3f} mV")
        for name, (worst, least) in model_drops(description).items():
            print(f"{name}: worst {worst * 1e3:.3f} mV, least {least * 1e3:.3f} mV, "
                  f"spread {(worst - least) * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main))
