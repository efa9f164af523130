import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice  # noqa: E402


def test_crossing_changes_only_what_it_names():
    slow = spice.corner("slow")
    cold = spice.corner("slow-cold")
    assert cold["temp"] == -40 and slow["temp"] == 105
    assert cold["process"] == slow["process"] == "ss"
    assert cold["vdd"] == slow["vdd"] and cold["res"] == slow["res"]


def test_fast_hot_low_supply():
    found = spice.corner("fast-hot-low")
    assert (found["process"], found["temp"], found["vdd"], found["vcc"]) == ("ff", 105, 1.14, 2.375)


def test_passives_against_transistors_in_header():
    text = spice.header("fast-passives-slow")
    assert "mos_ff" in text and "res_wcs" in text and "cap_wcs" in text and "hbt_bcs" in text
    assert ".temp -40" in text


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner("nokit")


def test_prepare_keeps_a_whole_spiceinit(tmp_path):
    spice.prepare(tmp_path)
    first = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in first and len(first) > 100
    stamp = (tmp_path / ".spiceinit").stat().st_mtime_ns
    spice.prepare(tmp_path)
    assert (tmp_path / ".spiceinit").stat().st_mtime_ns == stamp
    assert not list(tmp_path.glob(".spiceinit.*"))
