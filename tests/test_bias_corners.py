"""Bias sizing"""

import math
from dataclasses import replace

import pytest

from diomat import spice
from diomat.design import bias
from diomat.studies import bias_corners
from diomat.studies.bias_corners import Candidate, Point

TT = spice.corner("tt")


def point(tail: float, cascode: float) -> Point:
    """A point whose tail and cascode margins are the given values."""
    return Point(tail_vsd=1.0, tail_vdsat=1.0 - tail, cascode_vsd=0.7, cascode_vdsat=0.7 - cascode,
                 switch_vsd=0.5, switch_vdsat=0.3, vbp=1.4, vbc=0.6, iout=bias_corners.IDEAL_FULL_SCALE,
                 ivbc=8e-4, ireplica=2e-4)


def two(first: tuple, second: tuple) -> tuple[dict, list]:
    """Results of two candidates a and b at two corners."""
    chosen = [Candidate("a", bias.BIAS), Candidate("b", replace(bias.BIAS, triode_fingers=3))]
    results = {"tt": {"a": point(*first[0]), "b": point(*second[0])},
               "ss_hot": {"a": point(*first[1]), "b": point(*second[1])}}
    return results, chosen


def test_committed_sizes_are_a_candidate(report):
    report("checking that the search grid holds the sizes of diomat/design/bias.py")
    found = [(candidate.sizes.triode_fingers, candidate.sizes.drop_resistor_length) for candidate in bias_corners.candidates()]
    assert (bias.BIAS.triode_fingers, bias.BIAS.drop_resistor_length) in found
    assert len(set(candidate.name for candidate in bias_corners.candidates())) == len(found)


@pytest.mark.parametrize("order", ["a first", "b first"])
def test_choice_takes_the_widest_window(order, report):
    report(f"checking that the larger of the smaller margins wins, {order}")
    wide = ((0.30, 0.26), (0.25, 0.24))
    narrow = ((0.40, 0.21), (0.35, 0.22))
    results, chosen = two(wide, narrow) if order == "a first" else two(narrow, wide)
    picked = bias_corners.choose(results, chosen)
    assert picked.name == ("a" if order == "a first" else "b")


@pytest.mark.parametrize("tail, cascode, passes", [(0.2001, 0.2001, True), (0.1999, 0.3, False), (0.3, 0.1999, False)])
def test_margin_limit(tail, cascode, passes, report):
    report(f"checking tail {tail} V and cascode {cascode} V against 0.2 V")
    results, chosen = two(((tail, cascode), (0.3, 0.3)), ((0.1, 0.1), (0.1, 0.1)))
    picked = bias_corners.choose(results, chosen)
    assert (picked is not None) == passes


@pytest.mark.parametrize("values", [(0.25, 0.31), (0.31, 0.25)])
def test_least_picks_the_smaller_corner(values, report):
    report(f"checking the least margin of {values}")
    points = {"tt": point(values[0], 0.4), "ss_hot": point(values[1], 0.5)}
    assert bias_corners.least(points) == pytest.approx((0.25, 0.4))
    with pytest.raises(ValueError):
        bias_corners.least({})


def test_missing_or_bad_figure_is_refused(report):
    report("checking that a missing or infinite figure fails the parse")
    chosen = [Candidate("a", bias.BIAS)]
    figures = {f"{key}_a": 1.0 for key in bias_corners.KEYS}
    assert bias_corners.parse(figures, chosen, "tt")["a"].vbp == 1.0
    del figures["vbc_a"]
    with pytest.raises(spice.SpiceError, match="vbc_a"):
        bias_corners.parse(figures, chosen, "tt")
    figures["vbc_a"] = math.inf
    with pytest.raises(spice.SpiceError, match="vbc_a"):
        bias_corners.parse(figures, chosen, "tt")


def test_triode_drop_by_hand(report):
    report("checking the triode solution against I = beta ((VSG - VT) VSD - VSD^2 / 2)")
    beta, overdrive = 2e-3, 1.2
    conductance = beta * (overdrive - bias_corners.PROBE_VSD / 2)
    current = beta * (overdrive * 0.5 - 0.5 ** 2 / 2)
    assert bias_corners.triode_drop(current, 2.2, 1.0, conductance) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(ValueError, match="off"):
        bias_corners.triode_drop(current, 1.0, 1.0, conductance)
    with pytest.raises(ValueError, match="does not fit"):
        bias_corners.triode_drop(1.0, 2.2, 1.0, conductance)


def test_resistor_by_hand(report):
    report("checking res_high_po at W 2.85 um and L 3.5 um from its sheet and head resistance")
    expected = 325 * 3.747 / 2.85 + 345.8312 / 3.0058
    assert bias_corners.resistor_ohm(2.85, 3.5) == pytest.approx(expected)


def test_corner_header_takes_the_resistor_corner(report):
    report("checking that ss_hot loads the high resistor and capacitor files, tt the typical ones")
    slow = spice.corner_header(spice.corner("ss_hot"))
    assert "parameters_res_high.spice" in slow and "res_high__cap_high.spice" in slow and ".temp 125" in slow
    typical = spice.corner_header(TT)
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical
    with pytest.raises(spice.SpiceError, match="nom, low or high"):
        spice.corner_header(spice.Corner("odd", "tt", 3.3, 27, "huge", "high"))
    with pytest.raises(spice.SpiceError, match="both"):
        spice.corner_header(spice.Corner("odd", "tt", 3.3, 27, "high", "nom"))


@pytest.mark.spice
def test_branch_drop_matches_the_hand_calculation(tmp_path, report):
    report("running the chosen bias at tt and comparing the VBC branch with the hand calculation")
    figures = spice.run(bias_corners.check_deck(TT), tmp_path, "check")
    text = bias_corners.check_report(figures)
    report(text.splitlines()[-3])
    report(text.splitlines()[-2])
    current = figures["triode_id"]
    hand = bias_corners.triode_drop(current, figures["triode_vsg"], figures["triode_vth"],
                               figures["probe_id"] / bias_corners.PROBE_VSD)
    assert hand == pytest.approx(figures["triode_vsd"], rel=0.2)
    resistor = [part for part in bias.parts() if part.name == "RD"][0]
    assert current * bias_corners.resistor_ohm(resistor.width, resistor.length) == \
        pytest.approx(figures["resistor_drop"], rel=0.02)

    # the gate loads that the power-up budget names: about 16 pF on VBP and 75 pF on VBC
    assert 14e-12 < figures["cgg_xt"] < 18e-12
    assert 65e-12 < figures["cgg_xc"] < 85e-12


def test_cascode_copies_follow_a_cut_cascode(report):
    report("checking that the replica and diode cascodes keep the array's density when the unit cascode changes")
    cut = bias.sizes.UnitSizes(bias.sizes.UNIT.tail, bias.sizes.Device(5.0, 0.5), bias.sizes.UNIT.switch)
    assert (bias.BIAS.replica_cascode().count, bias.BIAS.replica_cascode().width) == (2, 80.0)
    assert (bias.BIAS.diode().count, bias.BIAS.diode().width) == (8, 80.0)
    assert (bias.BIAS.replica_cascode(cut).count, bias.BIAS.replica_cascode(cut).width) == (1, 40.0)
    assert (bias.BIAS.diode(cut).count, bias.BIAS.diode(cut).width) == (2, 80.0)
