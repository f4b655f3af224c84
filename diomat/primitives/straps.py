"""Strap generator: widths for current density and drop, and the resistive model

The kit's only current-density figures are the DCCURRENTDENSITY lines of the tech LEF of
sky130_fd_sc_hd (one LAYER block a metal and a via), given at Tj = 90 C. No kit document
gives them at 125 C, so they are derated to 125 C by Black's law with an activation energy
of 0.9 eV and a current exponent of 2 (a factor of 0.283). That factor is this library's
own choice, not the kit's.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN_EV = 8.617333e-5
LEF_CELSIUS = 90.0
HOT_CELSIUS = 125.0
ACTIVATION_EV = 0.9
CURRENT_EXPONENT = 2.0
STEP = 0.05           # strap widths are rounded up to this


@dataclass(frozen=True)
class Metal:
    sheet: float        # ohm per square (tech LEF RESISTANCE RPERSQ)
    density: float      # mA per um of width at 90 C (tech LEF DCCURRENTDENSITY)
    min_width: float


METALS = {
    "metal1": Metal(0.125, 2.8, 0.14),
    "metal2": Metal(0.125, 2.8, 0.14),
    "metal3": Metal(0.047, 6.8, 0.3),
    "metal4": Metal(0.047, 6.8, 0.3),
    "metal5": Metal(0.0285, 10.17, 1.6),
}

# mA per via at 90 C (tech LEF DCCURRENTDENSITY)
VIAS = {"via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}

# ohm per cut, from the contact lines of the extract section of the kit's Magic tech file
VIA_OHM = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}


class StrapError(ValueError):
    pass


def derating(celsius: float = HOT_CELSIUS) -> float:
    """Current-density factor from the LEF's 90 C to another junction temperature."""
    hot, lef = celsius + 273.15, LEF_CELSIUS + 273.15
    return math.exp(ACTIVATION_EV / (CURRENT_EXPONENT * BOLTZMANN_EV) * (1.0 / hot - 1.0 / lef))


def _metal(layer: str) -> Metal:
    if layer not in METALS:
        raise StrapError(f"unknown metal {layer!r}, known: {', '.join(METALS)}")
    return METALS[layer]


def round_up(width: float, step: float = STEP) -> float:
    return round(math.ceil(round(width / step, 6)) * step, 3)


def density_width(layers: tuple, current: float, celsius: float = HOT_CELSIUS) -> float:
    """Least width in um of a strap drawn alike on every layer of layers that carries current in A."""
    if current < 0 or not math.isfinite(current):
        raise StrapError(f"strap current must be finite and not negative, got {current!r}")
    per_um = sum(_metal(layer).density for layer in layers) * 1e-3 * derating(celsius)
    return max(max(_metal(layer).min_width for layer in layers), current / per_um)


def vias_needed(via: str, current: float, celsius: float = HOT_CELSIUS) -> int:
    """Least number of vias of one kind that carry current in A."""
    if via not in VIAS:
        raise StrapError(f"unknown via {via!r}, known: {', '.join(VIAS)}")
    if current < 0 or not math.isfinite(current):
        raise StrapError(f"via current must be finite and not negative, got {current!r}")
    return max(1, math.ceil(round(current / (VIAS[via] * 1e-3 * derating(celsius)), 9)))


def sheet(layers: tuple) -> float:
    """Sheet resistance of a strap drawn alike on every layer of layers, in parallel."""
    return 1.0 / sum(1.0 / _metal(layer).sheet for layer in layers)


def line_drops(feeds: list, taps: list, currents: list, ohm_per_um: float) -> np.ndarray:
    """Drop in V at each tap of a straight strap held at its feed points.

    feeds and taps are positions in um along the strap, currents the amperes drawn at each
    tap, and ohm_per_um the strap's resistance per um of length (sheet / width).
    """
    if not feeds:
        raise StrapError("a strap needs at least one feed point")
    if len(taps) != len(currents) or not taps:
        raise StrapError("give one current for each tap, and at least one tap")
    if not (math.isfinite(ohm_per_um) and ohm_per_um > 0):
        raise StrapError(f"resistance per um must be positive, got {ohm_per_um!r}")
    positions = sorted(set(feeds) | set(taps))
    index = {position: number for number, position in enumerate(positions)}
    count = len(positions)

    # build the conductance matrix of the segments between neighbouring points
    matrix = np.zeros((count, count))
    for number in range(count - 1):
        length = positions[number + 1] - positions[number]
        conductance = 1.0 / (ohm_per_um * length)
        matrix[number, number] += conductance
        matrix[number + 1, number + 1] += conductance
        matrix[number, number + 1] -= conductance
        matrix[number + 1, number] -= conductance
    sinks = np.zeros(count)
    for tap, current in zip(taps, currents):
        sinks[index[tap]] += current

    # hold the feeds at zero drop and solve for the rest
    held = [index[feed] for feed in set(feeds)]
    free = [number for number in range(count) if number not in held]
    drops = np.zeros(count)
    if free:
        drops[free] = np.linalg.solve(matrix[np.ix_(free, free)], sinks[free])
    return np.array([drops[index[tap]] for tap in taps])


@dataclass(frozen=True)
class Mesh:
    """VDD mesh over the array: column straps fed from a top strap that is fed at both ends.

    Positions are in um. column_layers carry every column strap alike, top_layer the top
    strap. rows are the y of each row's taps on a column strap, row_current the amperes that
    one row draws from one column strap, and column_feed the y where a column strap meets
    the top strap.
    """
    columns: tuple        # x of each column strap
    rows: tuple
    row_current: float
    column_feed: float
    top_feeds: tuple      # x of the top strap's two ends
    column_layers: tuple = ("metal3", "metal4")
    top_layer: str = "metal5"

    @property
    def column_current(self) -> float:
        return self.row_current * len(self.rows)

    @property
    def total_current(self) -> float:
        return self.column_current * len(self.columns)

    def column_drops(self, width: float) -> np.ndarray:
        """Drop at each row tap of one column strap of the given width, from its top, in V."""
        ohm_per_um = sheet(self.column_layers) / width
        return line_drops([self.column_feed], list(self.rows), [self.row_current] * len(self.rows), ohm_per_um)

    def column_drop(self, width: float) -> float:
        """Worst drop along one column strap of the given width, in V."""
        return float(self.column_drops(width).max())

    def top_drops(self, width: float) -> np.ndarray:
        """Drop at the top of each column strap, in V."""
        ohm_per_um = sheet((self.top_layer,)) / width
        return line_drops(list(self.top_feeds), list(self.columns),
                          [self.column_current] * len(self.columns), ohm_per_um)

    def drop(self, column_widths, top_width: float) -> float:
        """Worst drop from the top strap's ends to a row tap, with one width for each column strap."""
        column_widths = list(column_widths)
        if len(column_widths) != len(self.columns):
            raise StrapError(f"give {len(self.columns)} column widths, got {len(column_widths)}")
        top = self.top_drops(top_width)
        return float(max(top[number] + self.column_drop(width) for number, width in enumerate(column_widths)))

    def column_width(self, share: float) -> float:
        """Least column strap width for a drop of share in V, and for density."""
        needed = self.column_drop(1.0) / share
        return round_up(max(needed, density_width(self.column_layers, self.column_current)))

    def top_width(self, share: float) -> float:
        """Least top strap width for a drop of share in V, and for density at the ends."""
        needed = float(self.top_drops(1.0).max()) / share
        end_current = self.total_current / len(self.top_feeds)
        return round_up(max(needed, density_width((self.top_layer,), end_current)))

    def grid_drops(self, column_width: float, top_width: float, rail_width: float, stack_ohm: float,
                   join_ohm: float, feed_ohm: float, rail_layer: str = "metal1") -> np.ndarray:
        """Drop in V at every row rail under every column strap, indexed [column][row].

        Unlike drop(), this keeps the column layers apart, joined by join_ohm at every row,
        feeds the upper one from the top strap through feed_ohm, joins the lower one to each
        row's rail through stack_ohm, and lets the rails join neighbouring columns. Every
        row draws row_current from each column's rail node.
        """
        import scipy.sparse as sparse
        import scipy.sparse.linalg as linalg

        nodes = {}

        def node(key) -> int:
            return nodes.setdefault(key, len(nodes))

        edges = []
        order = sorted(range(len(self.rows)), key=lambda row: -self.rows[row])
        heights = [self.column_feed] + [self.rows[row] for row in order]
        layers = list(self.column_layers)

        # column straps, one line of segments for each layer, joined row by row
        for column in range(len(self.columns)):
            for layer in layers:
                keys = [(layer, column, "top")] + [(layer, column, row) for row in order]
                per_um = _metal(layer).sheet / column_width
                for first, second, high, low in zip(keys, keys[1:], heights, heights[1:]):
                    edges.append((node(first), node(second), per_um * (high - low)))
            edges.append((node(("top", column)), node((layers[-1], column, "top")), feed_ohm))
            for row in range(len(self.rows)):
                for lower, upper in zip(layers, layers[1:]):
                    edges.append((node((lower, column, row)), node((upper, column, row)), join_ohm))
                edges.append((node((layers[0], column, row)), node(("rail", column, row)), stack_ohm))

        # top strap between its feeds and the column straps
        places = sorted([(x, ("top", column)) for column, x in enumerate(self.columns)]
                        + [(x, ("feed", index)) for index, x in enumerate(self.top_feeds)])
        per_um = _metal(self.top_layer).sheet / top_width
        for (left, first), (right, second) in zip(places, places[1:]):
            edges.append((node(first), node(second), per_um * (right - left)))

        # rails between neighbouring columns
        per_um = _metal(rail_layer).sheet / rail_width
        for row in range(len(self.rows)):
            for column in range(len(self.columns) - 1):
                length = self.columns[column + 1] - self.columns[column]
                edges.append((node(("rail", column, row)), node(("rail", column + 1, row)), per_um * length))

        # solve with the feeds held
        if any(not (math.isfinite(ohm) and ohm > 0) for _, _, ohm in edges):
            raise StrapError("every resistance of the grid must be positive")
        count = len(nodes)
        rows, columns, values = [], [], []
        for first, second, ohm in edges:
            rows += [first, second, first, second]
            columns += [first, second, second, first]
            values += [1 / ohm, 1 / ohm, -1 / ohm, -1 / ohm]
        matrix = sparse.csr_matrix((values, (rows, columns)), shape=(count, count)).tocsc()
        sinks = np.zeros(count)
        for column in range(len(self.columns)):
            for row in range(len(self.rows)):
                sinks[nodes[("rail", column, row)]] += self.row_current
        held = {nodes[("feed", index)] for index in range(len(self.top_feeds))}
        free = [index for index in range(count) if index not in held]
        drops = np.zeros(count)
        drops[free] = linalg.spsolve(matrix[free][:, free], sinks[free])
        return np.array([[drops[nodes[("rail", column, row)]] for row in range(len(self.rows))]
                         for column in range(len(self.columns))])
