"""Strap generator: widths and cuts of the VDD mesh for current density and drop, and its resistive models"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN_EV = 8.617333e-5
LEF_CELSIUS = 90.0
HOT_CELSIUS = 125.0
ACTIVATION_EV = 0.9
CURRENT_EXPONENT = 2.0
STEP = 0.05           # strap widths are rounded up to this

# Every strap, bus and via must carry its current at 125 C: a strap is at least density_width
# wide and a via level has at least vias_needed cuts. The kit gives current densities only in
# the DCCURRENTDENSITY lines of the tech LEF of sky130_fd_sc_hd, at Tj = 90 C, so they are
# derated to 125 C by Black's law with an activation energy of 0.9 eV and a current exponent
# of 2 (a factor of 0.283). That derating is this library's own choice, not the kit's.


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

# border, cut and space in um of the cuts that Magic puts in a drawn via area (squares-grid
# lines of the cifoutput section of the kit's Magic tech file)
CUT_ARRAYS = {"via1": (0.055, 0.15, 0.17), "via2": (0.04, 0.2, 0.2), "via3": (0.06, 0.2, 0.2),
              "via4": (0.19, 0.8, 0.8)}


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


def _spread(value, shape: tuple, what: str) -> np.ndarray:
    """One value for every place of shape, or one value a place."""
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise StrapError(f"{what} must be numbers, not {value!r}") from error
    if array.ndim == 0:
        return np.full(shape, float(array))
    if array.shape != shape:
        raise StrapError(f"give the {what} as one value or as an array of shape {shape}, not {array.shape}")
    return array


def _cut_array(via: str) -> tuple:
    if via not in CUT_ARRAYS:
        raise StrapError(f"unknown via {via!r}, known: {', '.join(CUT_ARRAYS)}")
    return CUT_ARRAYS[via]


def via_span(via: str, count: int) -> float:
    """Length in um of a drawn via area that holds count cuts in a line."""
    border, cut, space = _cut_array(via)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise StrapError(f"a via area holds at least one cut, not {count!r}")
    return round(2 * border + count * cut + (count - 1) * space, 3)


def cuts_along(via: str, length: float) -> int:
    """Cuts that Magic puts in a line along a drawn via area of length um."""
    border, cut, space = _cut_array(via)
    return max(0, math.floor(round((length - 2 * border + space) / (cut + space), 6)))


def cut_ohms(via1, via2, via3, via4) -> tuple:
    """Stack, join and feed resistances of the grid model from cut counts, each one count or an array.

    The stack is via2 and via1 from the lower column layer down to the rail, the join is via3
    between the column layers, and the feed is via4 from the top strap.
    """
    counts = []
    for via, count in zip(("via1", "via2", "via3", "via4"), (via1, via2, via3, via4)):
        count = np.asarray(count, dtype=float)
        if not np.all(np.isfinite(count)) or np.any(count < 1):
            raise StrapError(f"every {via} needs at least one cut")
        counts.append(count)
    first, second, third, fourth = counts
    return (VIA_OHM["via1"] / first + VIA_OHM["via2"] / second, VIA_OHM["via3"] / third,
            VIA_OHM["via4"] / fourth)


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
class Shares:
    """Drop in V given to the column straps, to the top strap, and to the via stacks and rails."""
    columns: float
    top: float
    stacks: float


@dataclass(frozen=True)
class Room:
    """What the layout leaves the mesh: the widest column strap, and the cut counts each via can be drawn with.

    cuts maps via1 to via3 (each row's stack) and via4 (each column's feed) to their
    drawable counts in rising order.
    """
    column_width: float
    cuts: dict


@dataclass(frozen=True)
class Sizing:
    column_width: float
    top_width: float
    cuts: dict            # via1 to via3 in every stack, via4 in every column's feed
    strap_drop: float     # worst of the strap model, in V
    grid_drop: float      # worst of the grid model, in V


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

    def grid_drops(self, column_widths, top_width: float, rail_width: float, stack_ohm, join_ohm, feed_ohm,
                   rail_layer: str = "metal1") -> np.ndarray:
        """Drop in V at every row rail under every column strap, indexed [column][row].

        Unlike drop(), this keeps the column layers apart, joined by join_ohm at every row,
        feeds the upper one from the top strap through feed_ohm, joins the lower one to each
        row's rail through stack_ohm, and lets the rails join neighbouring columns. Every
        row draws row_current from each column's rail node. column_widths and feed_ohm are
        one value or one a column, stack_ohm and join_ohm one value or one a column and row.
        """
        import scipy.sparse as sparse
        import scipy.sparse.linalg as linalg

        columns, rows = len(self.columns), len(self.rows)
        widths = _spread(column_widths, (columns,), "column widths")
        feeds = _spread(feed_ohm, (columns,), "feed resistances")
        stacks = _spread(stack_ohm, (columns, rows), "stack resistances")
        joins = _spread(join_ohm, (columns, rows), "join resistances")
        nodes = {}

        def node(key) -> int:
            return nodes.setdefault(key, len(nodes))

        edges = []
        order = sorted(range(rows), key=lambda row: -self.rows[row])
        heights = [self.column_feed] + [self.rows[row] for row in order]
        layers = list(self.column_layers)

        # column straps, one line of segments for each layer, joined row by row
        for column in range(columns):
            for layer in layers:
                keys = [(layer, column, "top")] + [(layer, column, row) for row in order]
                per_um = _metal(layer).sheet / widths[column]
                for first, second, high, low in zip(keys, keys[1:], heights, heights[1:]):
                    edges.append((node(first), node(second), per_um * (high - low)))
            edges.append((node(("top", column)), node((layers[-1], column, "top")), feeds[column]))
            for row in range(rows):
                for lower, upper in zip(layers, layers[1:]):
                    edges.append((node((lower, column, row)), node((upper, column, row)), joins[column, row]))
                edges.append((node((layers[0], column, row)), node(("rail", column, row)), stacks[column, row]))

        # top strap between its feeds and the column straps
        places = sorted([(x, ("top", column)) for column, x in enumerate(self.columns)]
                        + [(x, ("feed", index)) for index, x in enumerate(self.top_feeds)])
        per_um = _metal(self.top_layer).sheet / top_width
        for (left, first), (right, second) in zip(places, places[1:]):
            edges.append((node(first), node(second), per_um * (right - left)))

        # rails between neighbouring columns
        per_um = _metal(rail_layer).sheet / rail_width
        for row in range(rows):
            for column in range(columns - 1):
                length = self.columns[column + 1] - self.columns[column]
                edges.append((node(("rail", column, row)), node(("rail", column + 1, row)), per_um * length))

        # solve with the feeds held
        if any(not (math.isfinite(ohm) and ohm > 0) for _, _, ohm in edges):
            raise StrapError("every resistance of the grid must be positive")
        count = len(nodes)
        first, second, ohm = (np.array(items) for items in zip(*edges))
        conductance = 1.0 / ohm
        matrix = sparse.csr_matrix((np.concatenate([conductance, conductance, -conductance, -conductance]),
                                    (np.concatenate([first, second, first, second]),
                                     np.concatenate([first, second, second, first]))),
                                   shape=(count, count)).tocsc()
        sinks = np.zeros(count)
        for column in range(columns):
            for row in range(rows):
                sinks[nodes[("rail", column, row)]] += self.row_current
        held = {nodes[("feed", index)] for index in range(len(self.top_feeds))}
        free = [index for index in range(count) if index not in held]
        drops = np.zeros(count)
        drops[free] = linalg.spsolve(matrix[free][:, free], sinks[free])
        return np.array([[drops[nodes[("rail", column, row)]] for row in range(rows)]
                         for column in range(columns)])

    def drawn_drops(self, column_widths, top_width: float, rail_width: float, cuts: dict,
                    rail_layer: str = "metal1") -> np.ndarray:
        """grid_drops with the resistances of cut counts: via1 to via3 of each stack, via4 of each feed.

        Each count is one number, via1 to via3 may be arrays indexed [column][row] and via4
        one count a column.
        """
        stack, join, feed = cut_ohms(cuts["via1"], cuts["via2"], cuts["via3"], cuts["via4"])
        return self.grid_drops(column_widths, top_width, rail_width, stack, join, feed, rail_layer)

    def size(self, shares: Shares, limit: float, room: Room, rail_width: float) -> Sizing:
        """Widths and cuts for each part's share of the drop, grown until the grid model holds the limit.

        A column strap is sized for its share but drawn no wider than its room. Each via starts
        from the cuts that its current needs, and the via whose next count saves the most grows
        until the series drop of a stack (the feed at the column current, via1 to via3 at the
        row current) keeps to the stacks' share. While the grid model of the result reads over
        the limit, the column straps widen up to their room, which costs no area, and then
        the top strap.
        """
        column = min(self.column_width(shares.columns), room.column_width)
        least = density_width(self.column_layers, self.column_current)
        if column < least:
            raise StrapError(f"a column strap needs {least:.3f} um for its current, and its room is {column:.3f} um")
        top = self.top_width(shares.top)

        # start every via from the cuts that its current needs
        currents = {"via1": self.row_current, "via2": self.row_current, "via3": self.row_current,
                    "via4": self.column_current}
        cuts = {}
        for via, current in currents.items():
            needed = vias_needed(via, current)
            drawable = [count for count in room.cuts[via] if count >= needed]
            if not drawable:
                raise StrapError(f"{via} needs {needed} cuts for its current, and the layout holds at most "
                                 f"{max(room.cuts[via])}")
            cuts[via] = drawable[0]

        # add cuts where they save the most until the stacks keep to their share
        def series(counts: dict) -> float:
            return sum(VIA_OHM[via] / counts[via] * currents[via] for via in counts)

        while series(cuts) > shares.stacks:
            options = []
            for via in cuts:
                more = [count for count in room.cuts[via] if count > cuts[via]]
                if more:
                    options.append((series(cuts) - series({**cuts, via: more[0]}), via, more[0]))
            if not options:
                break
            _, via, count = max(options)
            cuts[via] = count

        # widen the column straps, then the top strap, until the grid model holds
        def holds(column_width: float, top_width: float) -> bool:
            return float(self.drawn_drops(column_width, top_width, rail_width, cuts).max()) <= limit

        most = math.floor(round((room.column_width - column) / STEP, 6))
        steps = _least_steps(lambda count: holds(round(column + count * STEP, 3), top), most)
        column = round(column + (most if steps is None else steps) * STEP, 3)
        if steps is None:
            if not holds(column, 1e9):
                floor = float(self.drawn_drops(column, 1e9, rail_width, cuts).max())
                raise StrapError(f"the grid model reads {floor * 1e3:.3f} mV however wide the top strap, "
                                 f"over the limit of {limit * 1e3:.3f} mV")
            top = round(top + _least_steps(lambda count: holds(column, round(top + count * STEP, 3))) * STEP, 3)
        figure = float(self.drawn_drops(column, top, rail_width, cuts).max())
        return Sizing(column, top, cuts, self.drop([column] * len(self.columns), top), figure)


def _least_steps(holds, most: int | None = None) -> int | None:
    """Least count from 0 up, and up to most, for which holds(count) is true; None if none is.

    holds must be monotonic, as the drop of a resistor network is in each width.
    """
    if holds(0):
        return 0
    low, high = 0, 1 if most is None else min(1, most)
    while not holds(high):
        if most is not None and high >= most:
            return None
        low, high = high, 2 * high if most is None else min(2 * high, most)
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high
