"""Strap model against closed-form calculations"""

import math

import numpy as np
import pytest

from diomat.primitives.straps import (STEP, VIA_OHM, Mesh, Room, Shares, StrapError, cut_ohms, cuts_along,
                                      density_width, derating, line_drops, via_span, vias_needed)

UNIT = 26.07e-6
HOT = 0.2825

# sheet resistance of metal3 and metal4 in parallel, and of metal5
COLUMN_SHEET = 1.0 / (1.0 / 0.047 + 1.0 / 0.047)
TOP_SHEET = 0.0285


def test_derating_closed_form(report):
    report("checking the 125 C derating against Black's law written out in the test")
    boltzmann, activation, exponent = 8.617333e-5, 0.9, 2.0
    hot, lef = 125.0 + 273.15, 90.0 + 273.15
    closed_form = math.exp(activation / (exponent * boltzmann) * (1.0 / hot - 1.0 / lef))
    assert derating(125) == pytest.approx(closed_form, rel=1e-12)
    assert derating(125) == pytest.approx(HOT, abs=5e-4)
    assert derating() == derating(125)
    assert derating(90) == 1.0


def test_msb_bus_width_closed_form(report):
    current = 32 * UNIT
    closed_form = current / (2.8e-3 * derating(125))
    report(f"checking that {current * 1e6:.2f} uA on metal1 needs {closed_form:.4f} um")
    assert closed_form == pytest.approx(1.055, abs=1e-3)
    assert density_width(("metal1",), current) == pytest.approx(closed_form, rel=1e-12)


def test_parallel_layers_share_the_current(report):
    report("checking that metal1 and metal2 together need half the width of metal1 alone")
    current = 32 * UNIT
    alone = density_width(("metal1",), current)
    assert density_width(("metal1", "metal2"), current) == pytest.approx(alone / 2, rel=1e-12)

    # a mixed pair adds its densities
    closed_form = current / ((2.8e-3 + 6.8e-3) * derating(125))
    assert density_width(("metal2", "metal3"), 3 * current) == pytest.approx(3 * closed_form, rel=1e-12)


@pytest.mark.parametrize("layers,least", [
    (("metal1",), 0.14),
    (("metal3", "metal4"), 0.3),
    (("metal1", "metal3"), 0.3),
    (("metal5",), 1.6),
])
def test_zero_current_gives_the_least_width(layers, least, report):
    report(f"checking that no current on {'+'.join(layers)} gives the least width {least} um")
    assert density_width(layers, 0.0) == least


@pytest.mark.parametrize("current", [-1e-9, -1e-3, math.inf, -math.inf, math.nan])
def test_bad_strap_current_fails(current, report):
    report(f"checking that a strap current of {current!r} A fails")
    with pytest.raises(StrapError, match="finite and not negative"):
        density_width(("metal1",), current)


@pytest.mark.parametrize("layers", [("metal6",), ("metal1", "poly"), ("Metal1",)])
def test_unknown_metal_fails(layers, report):
    report(f"checking that layers {layers} fail")
    with pytest.raises(StrapError, match="unknown metal"):
        density_width(layers, 1e-3)


@pytest.mark.parametrize("via,limit", [("via1", 0.29), ("via2", 0.48), ("via3", 0.48), ("via4", 2.49)])
def test_one_via_up_to_its_limit(via, limit, report):
    derated = limit * 1e-3 * derating(125)
    report(f"checking that {via} takes one via up to {derated * 1e6:.2f} uA and two just past it")
    assert vias_needed(via, 0.0) == 1
    assert vias_needed(via, derated * (1 - 1e-6)) == 1
    assert vias_needed(via, derated) == 1
    assert vias_needed(via, derated * (1 + 1e-6)) == 2
    assert vias_needed(via, 2 * derated * (1 + 1e-6)) == 3


@pytest.mark.parametrize("via", ["via5", "mcon", "Via1", ""])
def test_unknown_via_fails(via, report):
    report(f"checking that via {via!r} fails")
    with pytest.raises(StrapError, match="unknown via"):
        vias_needed(via, 1e-4)


@pytest.mark.parametrize("current", [-1e-4, math.inf, math.nan])
def test_bad_via_current_fails(current, report):
    report(f"checking that a via current of {current!r} A fails as a strap error")
    with pytest.raises(StrapError):
        vias_needed("via1", current)


def test_line_fed_at_one_end(report):
    report("checking five equal taps 2 um apart, fed at one end, against the arithmetic sum")
    current, ohm_per_um = 1e-3, 0.5
    segment = ohm_per_um * 2.0
    drops = line_drops([0.0], [2.0, 4.0, 6.0, 8.0, 10.0], [current] * 5, ohm_per_um)
    assert drops[-1] == pytest.approx(segment * current * (1 + 2 + 3 + 4 + 5), rel=1e-12)

    # each segment carries the taps beyond it
    assert drops == pytest.approx(segment * current * np.array([5, 9, 12, 14, 15]), rel=1e-12)

    # give taps out of order on segments of 2, 6 and 2 um
    shuffled = line_drops([0.0], [8.0, 2.0, 10.0], [current] * 3, ohm_per_um)
    near = 2.0 * 3
    middle = near + 6.0 * 2
    far = middle + 2.0 * 1
    assert shuffled == pytest.approx(ohm_per_um * current * np.array([middle, near, far]), rel=1e-12)


def test_line_fed_at_both_ends(report):
    report("checking three equal taps between two feeds for mirrored drops and the centre in closed form")
    current, ohm_per_um = 1e-3, 0.5
    segment = ohm_per_um * 2.0
    drops = line_drops([0.0, 8.0], [2.0, 4.0, 6.0], [current] * 3, ohm_per_um)
    assert drops[0] == pytest.approx(drops[2], rel=1e-12)

    # each end feeds one and a half taps, so the middle segments carry half a tap
    assert drops[0] == pytest.approx(segment * 1.5 * current, rel=1e-12)
    assert drops[1] == pytest.approx(segment * (1.5 + 0.5) * current, rel=1e-12)


def test_single_tap_sees_the_parallel_resistance(report):
    report("checking one tap 3 um from one feed and 7 um from the other")
    current, ohm_per_um = 2e-3, 0.4
    near, far = 3.0 * ohm_per_um, 7.0 * ohm_per_um
    drops = line_drops([0.0, 10.0], [3.0], [current], ohm_per_um)
    assert drops == pytest.approx([current * near * far / (near + far)], rel=1e-12)


@pytest.mark.parametrize("currents,worst", [((2e-3, 1e-3), 0), ((1e-3, 2e-3), 1)], ids=["first larger", "second larger"])
def test_worst_tap_follows_the_larger_current(currents, worst, report):
    report(f"checking taps at 3 and 7 um between feeds at 0 and 10 um drawing {currents} A")
    ohm_per_um = 0.4
    first, second = currents

    # node equations of the two taps on segments of 3, 4 and 3 um, solved in closed form
    closed_form = ohm_per_um * np.array([2.1 * first + 0.9 * second, 0.9 * first + 2.1 * second])
    drops = line_drops([0.0, 10.0], [3.0, 7.0], list(currents), ohm_per_um)
    assert drops == pytest.approx(closed_form, rel=1e-12)
    assert int(np.argmax(drops)) == worst
    assert drops[worst] == pytest.approx(5.1 * ohm_per_um * 1e-3, rel=1e-12)


@pytest.mark.parametrize("feeds,taps,currents,ohm_per_um,message", [
    ([], [1.0], [1e-3], 1.0, "feed point"),
    ([0.0], [1.0, 2.0], [1e-3], 1.0, "one current for each tap"),
    ([0.0], [1.0], [1e-3, 1e-3], 1.0, "one current for each tap"),
    ([0.0], [], [], 1.0, "at least one tap"),
    ([0.0], [1.0], [1e-3], 0.0, "must be positive"),
    ([0.0], [1.0], [1e-3], -0.5, "must be positive"),
    ([0.0], [1.0], [1e-3], math.inf, "must be positive"),
    ([0.0], [1.0], [1e-3], math.nan, "must be positive"),
], ids=["no feed", "fewer currents", "more currents", "no tap", "zero ohm", "negative ohm", "infinite ohm", "nan ohm"])
def test_bad_line_fails(feeds, taps, currents, ohm_per_um, message, report):
    report(f"checking that feeds {feeds}, taps {taps}, currents {currents} at {ohm_per_um!r} ohm/um fail")
    with pytest.raises(StrapError, match=message):
        line_drops(feeds, taps, currents, ohm_per_um)


def small_mesh(columns: tuple = (10.0, 20.0)) -> Mesh:
    """Columns 10 um apart fed from a top strap at y 50, with four rows 10 um apart below it."""
    return Mesh(columns, (10.0, 20.0, 30.0, 40.0), 2 * UNIT, 50.0, (0.0, columns[-1] + 10.0))


def test_mesh_drops_closed_form(report):
    report("checking the column and top strap drops of a two-column mesh in closed form")
    mesh = small_mesh()
    row_current = 2 * UNIT
    assert mesh.column_current == pytest.approx(4 * row_current)
    assert mesh.total_current == pytest.approx(8 * row_current)

    # the far row sees every row through the first segment
    segment = COLUMN_SHEET * 10.0 / 1.5
    assert mesh.column_drops(1.5) == pytest.approx(segment * row_current * np.array([10, 9, 7, 4]), rel=1e-12)
    assert mesh.column_drop(1.5) == pytest.approx(segment * row_current * 10, rel=1e-12)

    # each end feeds the column nearest to it alone
    top = TOP_SHEET * 10.0 / 2.0 * mesh.column_current
    assert mesh.top_drops(2.0) == pytest.approx([top, top], rel=1e-12)
    assert mesh.drop((1.5, 1.5), 2.0) == pytest.approx(top + segment * row_current * 10, rel=1e-12)


@pytest.mark.parametrize("share", [20e-6, 33.3e-6, 61.25e-6, None])
def test_column_width_meets_its_share(share, report):
    mesh = small_mesh()
    if share is None:
        share = mesh.column_drop(6.0)
    width = mesh.column_width(share)
    narrower = round(width - 0.05, 3)
    report(f"checking that a {width:.2f} um column strap meets {share * 1e6:.3f} uV and {narrower:.2f} um does not")
    assert narrower > density_width(mesh.column_layers, mesh.column_current)
    assert mesh.column_drop(width) <= share
    assert mesh.column_drop(narrower) > share


@pytest.mark.parametrize("share", [20e-6, 27.7e-6, 35e-6, None])
def test_top_width_meets_its_share(share, report):
    mesh = small_mesh()
    if share is None:
        share = float(mesh.top_drops(3.0).max())
    width = mesh.top_width(share)
    narrower = round(width - 0.05, 3)
    report(f"checking that a {width:.2f} um top strap meets {share * 1e6:.3f} uV and {narrower:.2f} um does not")
    assert narrower > density_width((mesh.top_layer,), mesh.total_current / 2)
    assert float(mesh.top_drops(width).max()) <= share
    assert float(mesh.top_drops(narrower).max()) > share


def test_widths_fall_back_to_density(report):
    report("checking that a generous share leaves the least width of each strap")
    mesh = small_mesh()
    assert mesh.column_width(1.0) == 0.3
    assert mesh.top_width(1.0) == 1.6


@pytest.mark.parametrize("widths,worst", [
    ((1.0, 2.0, 2.0), 0),
    ((2.0, 2.0, 1.0), 2),
    ((2.0, 1.0, 2.0), 1),
    ((1.9, 2.0, 2.0), 1),
    ((2.0, 2.0, 1.9), 1),
], ids=["narrow first", "narrow last", "narrow middle", "slightly narrow first", "slightly narrow last"])
def test_mesh_drop_takes_the_worst_column(widths, worst, report):
    report(f"checking that column widths {widths} put the worst drop on column {worst}")
    mesh = small_mesh((10.0, 20.0, 30.0))

    # the ends feed one and a half columns each, so the middle segments carry half a column
    segment = TOP_SHEET * 10.0 / 1.0 * mesh.column_current
    top = [1.5 * segment, 2.0 * segment, 1.5 * segment]
    column = [COLUMN_SHEET * 10.0 / width * 2 * UNIT * 10 for width in widths]
    assert mesh.top_drops(1.0) == pytest.approx(top, rel=1e-12)
    closed_form = [top[number] + column[number] for number in range(3)]
    assert int(np.argmax(closed_form)) == worst
    assert mesh.drop(widths, 1.0) == pytest.approx(closed_form[worst], rel=1e-12)


@pytest.mark.parametrize("widths", [(), (1.0,), (1.0, 1.0, 1.0)])
def test_wrong_number_of_widths_fails(widths, report):
    report(f"checking that {len(widths)} widths for two columns fail")
    with pytest.raises(StrapError, match="give 2 column widths"):
        small_mesh().drop(widths, 2.0)


def test_grid_without_rails_or_vias_is_the_strap_model(report):
    report("checking that the grid with one layer, no rails and near-zero vias gives the strap model's drops")
    mesh = Mesh((10.0, 20.0, 30.0), (5.0, 11.0, 17.0), 5e-5, 25.0, (0.0, 40.0), column_layers=("metal3",))
    grid = mesh.grid_drops(2.0, 3.0, 1e-9, 1e-9, 1e-9, 1e-9)
    top = mesh.top_drops(3.0)
    column = mesh.column_drops(2.0)
    expected = np.array([[top[index] + drop for drop in column] for index in range(3)])
    assert grid == pytest.approx(expected, rel=1e-6)


def test_grid_of_one_slot_in_closed_form(report):
    report("checking one column and one row: top strap, feed via, column strap and via stack in series")
    current = 1e-3
    mesh = Mesh((5.0,), (2.0,), current, 12.0, (0.0,), column_layers=("metal4",))
    grid = mesh.grid_drops(1.0, 2.0, 0.8, 3.0, 1.0, 0.5)
    closed_form = current * (0.0285 * 5.0 / 2.0 + 0.5 + 0.047 * 10.0 / 1.0 + 3.0)
    assert grid[0][0] == pytest.approx(closed_form, rel=1e-12)


@pytest.mark.parametrize("rail_width,spread_less", [(1e-6, False), (0.8, True)], ids=["no rails", "rails"])
def test_rails_even_out_the_columns(rail_width, spread_less, report):
    report(f"checking the column spread with rails {rail_width} um wide against the strap model's")
    mesh = Mesh((10.0, 20.0, 30.0), (5.0, 11.0, 17.0), 5e-5, 25.0, (0.0, 40.0), column_layers=("metal3",))
    grid = mesh.grid_drops(2.0, 3.0, rail_width, 1e-9, 1e-9, 1e-9)
    alone = mesh.top_drops(3.0)[:, None] + mesh.column_drops(2.0)[None, :]
    spread, alone_spread = grid.max() - grid.min(), alone.max() - alone.min()
    assert (spread < 0.99 * alone_spread) == spread_less


def test_grid_refuses_a_resistance_that_is_not_positive(report):
    report("checking that a zero via resistance is refused")
    mesh = Mesh((10.0,), (5.0,), 5e-5, 25.0, (0.0, 40.0))
    with pytest.raises(StrapError, match="positive"):
        mesh.grid_drops(2.0, 3.0, 0.8, 0.0, 1.0, 1.0)


@pytest.mark.parametrize("via,length,count", [
    ("via1", 0.25, 0), ("via1", 0.26, 1), ("via1", 0.57, 1), ("via1", 0.58, 2), ("via1", 0.8, 2),
    ("via2", 0.28, 1), ("via2", 0.68, 2), ("via2", 0.71, 2), ("via3", 0.32, 1), ("via3", 0.72, 2),
    ("via4", 1.18, 1), ("via4", 4.38, 3), ("via4", 5.95, 3),
])
def test_cuts_in_a_drawn_via_area(via, length, count, report):
    report(f"checking that a {via} area {length} um long holds {count} cuts in a line")
    assert cuts_along(via, length) == count
    if count:
        assert via_span(via, count) <= length
        assert cuts_along(via, via_span(via, count)) == count
        assert cuts_along(via, via_span(via, count) - 0.005) == count - 1


def test_unknown_via_area_fails(report):
    report("checking that a via area of an unknown via or of no cut fails")
    with pytest.raises(StrapError, match="unknown via"):
        cuts_along("via5", 1.0)
    with pytest.raises(StrapError, match="at least one cut"):
        via_span("via1", 0)


def test_cut_ohms_closed_form(report):
    report("checking the stack, join and feed resistances of cut counts, one count and an array")
    stack, join, feed = cut_ohms(2, 1, 4, 3)
    assert stack == pytest.approx(4.5 / 2 + 3.41, rel=1e-12)
    assert join == pytest.approx(3.41 / 4, rel=1e-12)
    assert feed == pytest.approx(0.38 / 3, rel=1e-12)
    stack, _, _ = cut_ohms(np.array([[1, 2], [2, 2]]), 2, 1, 3)
    assert stack == pytest.approx(np.array([[4.5 + 1.705, 2.25 + 1.705], [2.25 + 1.705, 2.25 + 1.705]]), rel=1e-12)
    with pytest.raises(StrapError, match="every via2 needs at least one cut"):
        cut_ohms(2, np.array([1, 0]), 1, 3)


@pytest.mark.parametrize("stacks,worst", [((3.0, 6.0), 1), ((6.0, 3.0), 0)], ids=["larger later", "larger first"])
def test_grid_of_two_stacks_in_closed_form(stacks, worst, report):
    report(f"checking two columns of one row with stacks of {stacks} ohm joined by their rails")
    current = 1e-3
    mesh = Mesh((0.0, 10.0), (2.0,), current, 12.0, (-5.0, 15.0))
    feeds, joins = (0.5, 0.25), ((1.0,), (2.0,))
    grid = mesh.grid_drops((1.0, 1.0), 1e6, 0.8, [[stacks[0]], [stacks[1]]], joins, feeds)

    # each rail reaches the held top strap through its feed, 10 um of met4, its join and its stack
    paths = [feeds[column] + 0.047 * 10.0 / 1.0 + joins[column][0] + stacks[column] for column in range(2)]
    rail = 0.125 * 10.0 / 0.8

    # node equations of the two rails, solved by Cramer's rule
    own = [1 / paths[0] + 1 / rail, 1 / paths[1] + 1 / rail]
    determinant = own[0] * own[1] - 1 / rail ** 2
    closed_form = current * np.array([(own[1] + 1 / rail) / determinant, (own[0] + 1 / rail) / determinant])
    assert grid[:, 0] == pytest.approx(closed_form, rel=1e-6)
    assert int(np.argmax(grid[:, 0])) == worst

    # the same from cut counts
    cuts = {"via1": 1, "via2": 1, "via3": 1, "via4": 1}
    stack, join, feed = cut_ohms(1, 1, 1, 1)
    assert mesh.drawn_drops(1.0, 1e6, 0.8, cuts) == pytest.approx(mesh.grid_drops(1.0, 1e6, 0.8, stack, join, feed))


def test_grid_refuses_an_array_of_the_wrong_shape(report):
    report("checking that stack resistances for two rows of a one-row mesh are refused")
    mesh = Mesh((0.0, 10.0), (2.0,), 1e-3, 12.0, (-5.0, 15.0))
    with pytest.raises(StrapError, match="shape"):
        mesh.grid_drops(1.0, 2.0, 0.8, np.ones((2, 2)), 1.0, 1.0)
    with pytest.raises(StrapError, match="column widths"):
        mesh.grid_drops((1.0, 1.0, 1.0), 2.0, 0.8, 1.0, 1.0, 1.0)


def sizing_mesh() -> Mesh:
    """Three columns 10 um apart fed from a top strap at y 50, four rows of 0.1 mA each below it."""
    return Mesh((10.0, 20.0, 30.0), (10.0, 20.0, 30.0, 40.0), 1e-4, 50.0, (0.0, 40.0))


ROOM_CUTS = {via: [1, 2, 3, 4] for via in ("via1", "via2", "via3", "via4")}
CURRENTS = {"via1": 1e-4, "via2": 1e-4, "via3": 1e-4, "via4": 4e-4}


def series(cuts: dict) -> float:
    return sum(VIA_OHM[via] / cuts[via] * CURRENTS[via] for via in cuts)


def test_size_gives_each_part_its_share(report):
    mesh = sizing_mesh()
    shares = Shares(20e-6, 30e-6, 0.6e-3)
    sizing = mesh.size(shares, 1.0, Room(20.0, ROOM_CUTS), 0.8)
    report(f"checking widths {sizing.column_width} and {sizing.top_width} um and cuts {sizing.cuts} against the shares")
    assert sizing.column_width == mesh.column_width(shares.columns)
    assert sizing.top_width == mesh.top_width(shares.top)

    # via1 needs two cuts for its current, the rest one; then the cut that saves most goes first
    assert vias_needed("via1", 1e-4) == 2
    assert sizing.cuts == {"via1": 3, "via2": 2, "via3": 2, "via4": 2}
    assert series(sizing.cuts) <= shares.stacks < series({**sizing.cuts, "via1": 2})
    assert sizing.grid_drop == pytest.approx(float(mesh.drawn_drops(sizing.column_width, sizing.top_width, 0.8,
                                                                    sizing.cuts).max()), rel=1e-12)


def grid_worst(mesh: Mesh, column: float, top: float, cuts: dict) -> float:
    return float(mesh.drawn_drops(column, top, 0.8, cuts).max())


def test_size_widens_the_columns_before_the_top_strap(report):
    mesh = sizing_mesh()
    shares = Shares(20e-6, 30e-6, 0.6e-3)
    free = mesh.size(shares, 1.0, Room(20.0, ROOM_CUTS), 0.8)
    limit = free.grid_drop - 3e-6
    sizing = mesh.size(shares, limit, Room(20.0, ROOM_CUTS), 0.8)
    report(f"checking that a limit 3 uV under {free.grid_drop * 1e6:.2f} uV widens the columns to "
           f"{sizing.column_width} um and leaves the top strap at {sizing.top_width} um")
    assert sizing.top_width == free.top_width and sizing.cuts == free.cuts
    assert sizing.column_width > free.column_width
    assert grid_worst(mesh, sizing.column_width, sizing.top_width, sizing.cuts) <= limit
    assert grid_worst(mesh, round(sizing.column_width - STEP, 3), sizing.top_width, sizing.cuts) > limit


def test_size_grows_the_top_strap_when_the_columns_have_no_room(report):
    mesh = sizing_mesh()
    shares = Shares(20e-6, 30e-6, 0.6e-3)
    free = mesh.size(shares, 1.0, Room(20.0, ROOM_CUTS), 0.8)
    room = round(free.column_width - 0.2, 3)
    limit = free.grid_drop
    sizing = mesh.size(shares, limit, Room(room, ROOM_CUTS), 0.8)
    report(f"checking that columns held to {room} um grow the top strap from {free.top_width} to "
           f"{sizing.top_width} um, and not one step further than the limit needs")
    assert sizing.column_width == room
    assert sizing.top_width > free.top_width
    assert sizing.grid_drop <= limit
    assert grid_worst(mesh, room, round(sizing.top_width - STEP, 3), sizing.cuts) > limit
    assert sizing.strap_drop == pytest.approx(mesh.drop([room] * 3, sizing.top_width), rel=1e-12)


def test_size_refuses_a_limit_that_no_top_strap_holds(report):
    report("checking that a limit under what the stacks alone drop is refused")
    with pytest.raises(StrapError, match="however wide the top strap"):
        sizing_mesh().size(Shares(20e-6, 30e-6, 0.6e-3), 0.1e-3, Room(20.0, ROOM_CUTS), 0.8)


def test_size_refuses_too_little_room_for_the_current(report):
    report("checking that room for one via1 where the current needs two is refused")
    with pytest.raises(StrapError, match="via1 needs 2 cuts"):
        sizing_mesh().size(Shares(20e-6, 30e-6, 0.6e-3), 1.0, Room(20.0, {**ROOM_CUTS, "via1": [1]}), 0.8)
    with pytest.raises(StrapError, match="for its current"):
        sizing_mesh().size(Shares(20e-6, 30e-6, 0.6e-3), 1.0, Room(0.2, ROOM_CUTS), 0.8)

