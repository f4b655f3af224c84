"""Long Monte Carlo summary"""

import pytest
from scipy import stats

from diomat import cli
from diomat.benches import montecarlo
from diomat.benches.montecarlo import MonteCarloError, Sample

FIGURES = {"dnl_ok": 1, "inl_ok": 1, "dnl_max_lsb": 0.2, "inl_max_lsb": 0.3, "dnl_worst_code": 512,
           "inl_worst_code": 511, "sfdr_db": 75.0}


def write_sample(runs, index, seed, **changed):
    """One sample folder as signoff sim leaves it: the deck with its seed and the post script's log."""
    folder = runs / f"tt_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt\n.param MC_MM_SWITCH=1\n.option seed={seed} \n.temp 27\n")
    lines = ["read 40 points from linearity.txt"]
    lines += [f"{name} = {value:g}" for name, value in {**FIGURES, **changed}.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def samples(*figures):
    return [Sample(seed, {**FIGURES, **changed}) for seed, changed in enumerate(figures, start=1)]


# check the lower bound against closed forms
@pytest.mark.parametrize("count", [40, 300])
def test_lower_bound_all_pass(count, report):
    bound = montecarlo.lower_bound(count, count)
    report(f"{count} of {count}: lower bound {100 * bound:.3f} %")
    assert bound == pytest.approx(0.05 ** (1 / count), rel=1e-9)


@pytest.mark.parametrize("passed", [1, 37, 38, 299])
def test_lower_bound_leaves_five_percent(passed, report):
    count = 300 if passed > 40 else 40
    bound = montecarlo.lower_bound(passed, count)
    tail = stats.binom.sf(passed - 1, count, bound)
    report(f"{passed} of {count}: bound {bound:.5f}, chance of {passed} or more there {tail:.6f}")
    assert tail == pytest.approx(0.05, rel=1e-6)


def test_lower_bound_none_pass():
    assert montecarlo.lower_bound(0, 40) == 0.0


@pytest.mark.parametrize("passed, count", [(41, 40), (-1, 40), (0, 0)])
def test_lower_bound_refuses(passed, count):
    with pytest.raises(MonteCarloError):
        montecarlo.lower_bound(passed, count)


# check the yields and the worst samples
def test_yield_just_past(report):
    found = samples(*([{}] * 19 + [{"dnl_ok": 0, "dnl_max_lsb": 0.5001}]))
    lines = montecarlo.summary(found)
    report(lines[0])
    assert lines[0].startswith("dnl_yield: 19 of 20 samples") and "yield 95.00 %" in lines[0]
    assert lines[1].startswith("inl_yield: 20 of 20 samples")


@pytest.mark.parametrize("first, second, seed", [(0.31, 0.27, 1), (0.27, 0.31, 2)])
def test_worst_in_both_orders(first, second, seed):
    found = samples({"dnl_max_lsb": first, "dnl_worst_code": 64}, {"dnl_max_lsb": second, "dnl_worst_code": 96})
    assert montecarlo.worst(found, "dnl_max_lsb").seed == seed
    line = montecarlo.summary(found)[2]
    assert line == f"worst dnl_max_lsb: 0.3100 LSB at code {64 if seed == 1 else 96}, seed {seed}"


@pytest.mark.parametrize("first, second, seed", [(71.0, 68.5, 2), (68.5, 71.0, 1)])
def test_least_sfdr_in_both_orders(first, second, seed):
    found = samples({"sfdr_db": first}, {"sfdr_db": second})
    assert montecarlo.summary(found)[4] == f"least sfdr_db: 68.50 dB, seed {seed}"


# read the run folders
def test_reads_run_folders(tmp_path, report):
    runs = tmp_path / "linearity"
    for index in range(1, 4):
        write_sample(runs, index, index, inl_max_lsb=0.1 * index)
    found = montecarlo.read_samples(runs, 3)
    report(f"read seeds {[sample.seed for sample in found]}")
    assert [sample.seed for sample in found] == [1, 2, 3]
    assert montecarlo.worst(found, "inl_max_lsb").seed == 3
    assert montecarlo.summary(found)[5] == "median of the worst |DNL| 0.2000 LSB and of the worst |INL| 0.2000 LSB"
    assert montecarlo.summary(found)[-1] == "seeds: 1 to 3"


def test_main_writes_plot(tmp_path, capsys):
    runs = tmp_path / "linearity"
    for index in range(1, 3):
        write_sample(runs, index, index)
    plot = tmp_path / "mc.png"
    assert cli.run(montecarlo.main, ["--samples", "2", "--runs", str(runs), "--plot", str(plot)]) == 0
    assert plot.stat().st_size > 1000
    assert "dnl_yield: 2 of 2 samples" in capsys.readouterr().out


@pytest.mark.parametrize("damage, match", [
    ("count", "holds 2 samples at tt, not 3"),
    ("no log", "post.log is missing"),
    ("no deck", "run.sp is missing"),
    ("no seed", "names 0 seeds"),
    ("same seed", "ran the same seed"),
    ("no figure", "prints no sfdr_db"),
    ("twice", "prints dnl_ok twice"),
    ("not a flag", "dnl_ok = 0.5, not 0 or 1"),
    ("nan", "not a finite number"),
])
def test_refuses_damaged_runs(tmp_path, damage, match):
    runs = tmp_path / "linearity"
    first = write_sample(runs, 1, 1)
    second = write_sample(runs, 2, 1 if damage == "same seed" else 2)
    expected = 3 if damage == "count" else 2
    log = second / "post.log"
    if damage == "no log":
        log.unlink()
    elif damage == "no deck":
        (first / "run.sp").unlink()
    elif damage == "no seed":
        (second / "run.sp").write_text("* run at tt\n")
    elif damage == "no figure":
        log.write_text(log.read_text().replace("sfdr_db = 75\n", ""))
    elif damage == "twice":
        log.write_text(log.read_text() + "dnl_ok = 1\n")
    elif damage == "not a flag":
        log.write_text(log.read_text().replace("dnl_ok = 1", "dnl_ok = 0.5"))
    elif damage == "nan":
        log.write_text(log.read_text().replace("inl_max_lsb = 0.3", "inl_max_lsb = nan"))
    with pytest.raises(MonteCarloError, match=match):
        montecarlo.read_samples(runs, expected)


def test_refuses_too_few_samples(capsys):
    assert cli.run(montecarlo.main, ["--samples", "1"]) == 1
    assert "--samples takes 2 or more" in capsys.readouterr().err


def test_view_follows_the_layout(tmp_path):
    config = tmp_path / "dac10.toml"
    config.write_text('[[cell]]\nname = "dac10"\nlayout = ""\n')
    assert montecarlo.view_flags(config) == ["--schematic"]
    config.write_text('[[cell]]\nname = "dac10"\nlayout = "build/gds/dac10.gds"\n')
    assert montecarlo.view_flags(config) == []
    config.write_text('[[cell]]\nname = "tail_array"\n')
    with pytest.raises(MonteCarloError, match="0 \\[\\[cell\\]\\] entries named dac10"):
        montecarlo.view_flags(config)
