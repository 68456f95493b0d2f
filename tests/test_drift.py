import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import decks  # noqa: E402
import drift  # noqa: E402

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.temp 27\n.param vdd=1.8\n"


class Point:
    def __init__(self, corner):
        self.corner = corner


def test_moved_header_replaces_supply_and_temperature():
    moved = drift.moved_header(HEADER, 1.62, -20)
    assert ".temp -20\n" in moved and ".param vdd=1.62\n" in moved
    assert ".temp 27" not in moved and "vdd=1.8" not in moved
    assert ".param MC_MM_SWITCH=0" in moved


def test_moved_header_without_temperature_fails():
    with pytest.raises(decks.BenchError):
        drift.moved_header("* tt\n.param vdd=1.8\n", 1.62, -20)


def test_moved_header_with_two_supplies_fails():
    with pytest.raises(decks.BenchError):
        drift.moved_header(HEADER + ".param vdd=1.9\n", 1.62, -20)


def test_setting_from_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SET_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_SET_TEMP", "-20")
    assert drift.setting(Point("ss_cold__0c")) == ("ss_cold", 1.62, -20.0)


def test_setting_unnamed_point_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SET_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_SET_TEMP", "-20")
    with pytest.raises(decks.BenchError):
        drift.setting(Point("ss_cold"))


def test_setting_garbled_parameter_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SET_VDD", "1.6x")
    monkeypatch.setenv("SIGNOFF_SET_TEMP", "-20")
    with pytest.raises(decks.BenchError):
        drift.setting(Point("ss_cold__0c"))
    monkeypatch.delenv("SIGNOFF_SET_VDD")
    with pytest.raises(decks.BenchError):
        drift.setting(Point("ss_cold__0c"))
