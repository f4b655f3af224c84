"""Testbench consistency"""

import re
from pathlib import Path

from diomat import sizes

ROOT = Path(__file__).resolve().parent.parent
REPLICA = re.compile(r"^(x\w+) \S+ \S+ \S+ vdd (\S+) w=([\d.]+) l=([\d.]+) m=(\d+)$", re.M)


def replicas(text: str) -> dict:
    return {name: (model, float(width), float(length), int(count))
            for name, model, width, length, count in REPLICA.findall(text)}


def test_unit_zout_replica_follows_the_unit():
    print("checking the replica stack of benches/unit_zout.sp against diomat/sizes.py")
    found = replicas((ROOT / "benches" / "unit_zout.sp").read_text())
    unit = sizes.UNIT
    wanted = {"xrt": unit.tail, "xrc": unit.cascode, "xrs": unit.switch}
    assert set(wanted) <= set(found)
    for name, device in wanted.items():
        model, width, length, count = found[name]
        assert model == sizes.MODEL
        assert (width, length, count) == (device.width, device.length, 4), name


def test_replica_parser_misses_a_garbled_line():
    print("checking that a garbled replica line is not read as a device")
    text = "xrt rt vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=two m=4\n"
    assert replicas(text) == {}
