"""Post scripts against the testbenches they read"""

import re

import pytest

from diomat.benches import glitch, powerup, settle
from diomat.design import conditions
from diomat.schematics import testbenches

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class ConditionError(ValueError):
    pass


def spice_number(text: str) -> float:
    found = NUMBER.match(text.strip())
    if not found:
        raise ConditionError(f"{text!r} is no SPICE number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def element(lines: list[str], name: str) -> list[str]:
    """The words of the one top-level line of an element."""
    found = [line.split() for line in lines if line.split() and line.split()[0] == name]
    if len(found) != 1:
        raise ConditionError(f"the testbench holds {len(found)} lines of {name}, not one")
    return found[0]


def drawn(bench: testbenches.Bench) -> dict[str, float]:
    """IREF, its step time where it steps, and the load of IOUTP, as the testbench draws them."""
    lines = bench.lines()
    value = " ".join(element(lines, "iref")[3:])
    found = {}
    stepped = re.fullmatch(r"pwl\((.*)\)", value)
    if stepped:
        points = [spice_number(word) for word in stepped.group(1).split()]
        if len(points) != 6 or points[1] != 0 or points[3] != 0:
            raise ConditionError(f"IREF's pwl {value!r} is not one step from 0")
        found["reference"], found["step"] = points[5], points[2]
    else:
        found["reference"] = spice_number(value)
    found["load_ohm"] = spice_number(element(lines, "rlp")[3])
    if any(line.split()[0] == "clp" for line in lines if line.split()):
        found["load_farads"] = spice_number(element(lines, "clp")[3])
    return found


def disagreements(bench: testbenches.Bench, post) -> list[str]:
    """Every figure in which a post script's ideal output differs from its testbench by more than 1e-9."""
    found = drawn(bench)
    full_scale = conditions.FULL_CODE / 4 * found["reference"] * found["load_ohm"]
    wanted = {"IDEAL_FULL_SCALE": full_scale, "LSB": full_scale / conditions.FULL_CODE,
              "IREF_STEP": found.get("step")}
    problems = []
    for name, value in wanted.items():
        if hasattr(post, name):
            if value is None:
                problems.append(f"{post.__name__}.{name} has no step in its testbench")
            elif abs(getattr(post, name) / value - 1) > 1e-9:
                problems.append(f"{post.__name__}.{name} is {getattr(post, name):.9g}, its testbench gives {value:.9g}")
    if "load_farads" in found and abs(found["load_farads"] / conditions.LOAD_FARADS - 1) > 1e-9:
        problems.append(f"IOUTP carries {found['load_farads']:.6g} F, not {conditions.LOAD_FARADS:.6g} F")
    return problems


PAIRS = {"settle": (testbenches.settle_bench, settle), "powerup": (testbenches.powerup_bench, powerup),
         "glitch": (testbenches.glitch_bench, glitch)}


@pytest.mark.parametrize("name", list(PAIRS))
def test_post_script_agrees_with_its_testbench(name, report):
    make, post = PAIRS[name]
    found = drawn(make())
    report(f"{name}: the testbench draws {found}")
    assert disagreements(make(), post) == []
    assert found["reference"] == pytest.approx(104.27e-6, rel=1e-12)
    assert found["load_ohm"] == 37.5


def test_gain_bench_reads_the_ideal_full_scale(report):
    bench = testbenches.gain_bench()
    found = drawn(bench)
    ideal = conditions.FULL_CODE / 4 * found["reference"]
    report(f"gain: IREF {found['reference']:.6g} A, the ideal full scale {ideal:.9e} A in its control")
    assert any(f"{ideal:.9e}" in line for line in bench.control)


@pytest.mark.parametrize("name", list(PAIRS))
def test_post_script_off_its_testbench_fails(name, monkeypatch, report):
    make, post = PAIRS[name]
    figure = "IDEAL_FULL_SCALE" if hasattr(post, "IDEAL_FULL_SCALE") else "LSB"
    monkeypatch.setattr(post, figure, getattr(post, figure) * 1.001)
    found = disagreements(make(), post)
    report(f"{name} with {figure} 0.1 % high: {found}")
    assert len(found) == 1 and figure in found[0]


@pytest.mark.parametrize("element_name, value", [("iref", "104.28u"), ("rlp", "37.6")])
def test_testbench_off_its_post_script_fails(element_name, value, report):
    bench = testbenches.settle_bench()
    for part in bench.parts:
        if part.name == element_name:
            words = part.line.split()
            part.line = " ".join(words[:3] + [value] + words[4:])
    found = disagreements(bench, settle)
    report(f"settle bench with {element_name} at {value}: {found}")
    assert len(found) == 1 and "IDEAL_FULL_SCALE" in found[0]


def test_powerup_step_off_its_post_script_fails(monkeypatch, report):
    monkeypatch.setattr(powerup, "IREF_STEP", powerup.IREF_STEP + 10e-9)
    found = disagreements(testbenches.powerup_bench(), powerup)
    report(f"powerup with the IREF step 10 ns late in the post script: {found}")
    assert len(found) == 1 and "IREF_STEP" in found[0]


def test_wrong_output_capacitor_fails(report):
    bench = testbenches.glitch_bench()
    for part in bench.parts:
        if part.name == "clp":
            part.line = "clp ioutp 0 2e-11 m=1"
    found = disagreements(bench, glitch)
    report(f"glitch bench with 20 pF on IOUTP: {found}")
    assert found == ["IOUTP carries 2e-11 F, not 1e-11 F"]


def test_missing_or_garbled_elements_fail(report):
    bench = testbenches.settle_bench()
    bench.parts = [part for part in bench.parts if part.name != "rlp"]
    with pytest.raises(ConditionError, match="0 lines of rlp"):
        disagreements(bench, settle)
    bench = testbenches.settle_bench()
    for part in bench.parts:
        if part.name == "iref":
            part.line = "iref vdd iref ten_microamps"
    with pytest.raises(ConditionError, match="no SPICE number"):
        disagreements(bench, settle)
    report("a testbench without rlp and one with a word for IREF both fail")


@pytest.mark.parametrize("text, value", [("104.27u", 104.27e-6), ("1e-11", 1e-11), ("37.5", 37.5), ("1.1u", 1.1e-6),
                                         ("2Meg", 2e6), ("10p", 10e-12)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)
