"""Kit files"""

import pytest

from diomat.kit import KitError, kit_file


def test_kit_file_found():
    print("finding the kit's Magic setup")
    assert kit_file("magic", "sky130A.magicrc").is_file()


def test_unknown_kit_fails():
    print("checking that a kit that is not installed fails")
    with pytest.raises(KitError):
        kit_file("magic", "sky130A.magicrc", kit="nokit")


def test_missing_pdk_root_fails(monkeypatch):
    print("checking that an unset PDK_ROOT fails")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError):
        kit_file("combined", "sky130.lib.spice")
