import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import linearity  # noqa: E402


def test_codes_count_down_from_the_top_and_clip():
    # LSB 0.48828 mV: 1 mV below the top is code 2, 1 V below is past the range
    held = np.array([1.0, 0.999, 0.0, 1.2])
    assert linearity.codes(held, 1.0).tolist() == [0, 2, 1023, 0]


def test_estimate_reads_the_middle_of_each_code():
    # counts 0 and 1 give code 5, 2 to 4 give code 6, 5 gives code 9
    curve_photons = np.arange(0, 6)
    curve_codes = np.array([5, 5, 6, 6, 6, 9])
    read = linearity.estimate(np.array([5, 6, 9]), curve_photons, curve_codes)
    assert read.tolist() == pytest.approx([0.5, 3.0, 5.0])


def test_band_targets():
    assert linearity.band_target(0, 4) == 0.5
    assert linearity.band_target(201, 500) == pytest.approx(np.sqrt(201) / 4)


def test_photon_counts_cover_the_range_and_repeat():
    first = linearity.photon_counts(20000, 7)
    assert first.min() == 0 and first.max() == 1000
    # uniform in sqrt(n): a quarter of the frames fall below 62.5 photons
    assert np.mean(first < 62.5) == pytest.approx(0.25, abs=0.02)
    assert np.array_equal(first, linearity.photon_counts(20000, 7))


def test_report_names_its_run_and_lists_a_missed_band():
    # one corner, two bands: 0 to 4 photons met (0.2 against 0.5), 201 to 500 missed (4.0 against 3.545)
    rows = [{"band": "0 to 4", "frames": 10, "bias": 0.01, "rms": 0.2, "target": 0.5, "met": True},
            {"band": "201 to 500", "frames": 10, "bias": -1.0, "rms": 4.0, "target": np.sqrt(201) / 4,
             "met": False}]
    text = linearity.report({"ss_hot": {"codes": 700, "missing": 0, "rows": rows}}, "CI run of commit x")
    assert "channel sign-off CI run of commit x" in text
    failures = text.split("Failures\n--------\n")[1]
    assert failures.strip() == "- ss_hot, 201 to 500 photons: rms error 4.000 against 3.544 allowed"
