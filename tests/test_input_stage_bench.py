import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import input_stage  # noqa: E402
import measure  # noqa: E402


def photon_table(current_step, gate_step, stop=200e-9):
    """A wrdata-shaped record: ramps from 100 to 114 ns, flat elsewhere."""
    time = np.linspace(0.0, stop, 401)
    ramp = np.clip((time - 100e-9) / 14e-9, 0.0, 1.0)
    gate = 0.7 + gate_step * ramp
    vbn = np.full_like(time, 1.3)
    current = 40e-6 + current_step * ramp
    return np.column_stack([time, gate, time, vbn, time, current])


def test_rising_current_gives_its_step():
    figures = input_stage.photon_figures(photon_table(300e-9, -0.8e-3))
    assert figures["photon_current_na"] == pytest.approx(300, rel=1e-6)
    assert figures["gate_step_mv"] == pytest.approx(0.8, rel=1e-6)
    assert figures["rest_current_ua"] == pytest.approx(40, rel=1e-6)
    assert figures["vbn_v"] == pytest.approx(1.3)


def test_falling_current_prints_negative():
    figures = input_stage.photon_figures(photon_table(-300e-9, 0.8e-3))
    assert figures["photon_current_na"] == pytest.approx(-300, rel=1e-6)
    assert figures["gate_step_mv"] == pytest.approx(-0.8, rel=1e-6)


def test_record_ending_before_the_reading_fails():
    with pytest.raises(measure.MeasureError):
        input_stage.photon_figures(photon_table(300e-9, -0.8e-3, stop=150e-9))


def test_wave_file_read_back(tmp_path):
    np.savetxt(tmp_path / "stage_wave.txt", photon_table(300e-9, -0.8e-3))
    assert input_stage.read_figures(tmp_path)["photon_current_na"] == pytest.approx(300, rel=1e-6)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        input_stage.read_figures(tmp_path)


def test_garbled_wave_file_fails(tmp_path):
    (tmp_path / "stage_wave.txt").write_text("0 0.7 0 1.3 0 4e-05\n1e-09 0.7 0 1.3 0\n")
    with pytest.raises(measure.MeasureError):
        input_stage.read_figures(tmp_path)


def test_bench_outside_signoff_exits_nonzero(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert input_stage.main() == 1
    assert "not started by signoff" in capsys.readouterr().err
