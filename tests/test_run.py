import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import decks  # noqa: E402
import noise_estimate  # noqa: E402
import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_read_bias_known_table():
    ss_hot = decks.read_bias("ss_hot", CASES / "bias_table.csv")
    assert (ss_hot.irst, ss_hot.vrst) == (pytest.approx(2.80e-6), pytest.approx(0.585))
    tt = decks.read_bias("tt", CASES / "bias_table.csv")
    assert (tt.irst, tt.vrst) == (pytest.approx(2.44e-6), pytest.approx(0.706))
    assert tt.values() == {"irst_level": "2.440000e-06"}


def test_read_bias_negative_current_fails(tmp_path):
    table = tmp_path / "bias.csv"
    table.write_text("corner,irst_ua,vrst_v\ntt,-2.44,0.706\n")
    with pytest.raises(decks.BenchError):
        decks.read_bias("tt", table)


def test_read_bias_unknown_corner_fails():
    with pytest.raises(decks.BenchError):
        decks.read_bias("nokit_corner", CASES / "bias_table.csv")


def test_read_bias_garbled_value_fails():
    with pytest.raises(decks.BenchError):
        decks.read_bias("tt", CASES / "bias_table_garbled.csv")


def test_read_bias_missing_table_fails(tmp_path):
    with pytest.raises(decks.BenchError):
        decks.read_bias("tt", tmp_path / "absent.csv")


def test_set_params_replaces_defaults_only():
    deck = ".param vrst=0.69 trim0=0\n.param other={2*vrst}\nV1 a 0 {vrst}\n"
    out = decks.set_params(deck, {"vrst": 0.5, "trim0": 1})
    assert ".param vrst=0.5 trim0=1" in out
    assert ".param other={2*vrst}" in out


def test_set_params_unknown_name_fails():
    with pytest.raises(decks.BenchError):
        decks.set_params(".param vrst=0.69\n", {"vref": 0.5})


@pytest.mark.parametrize("code, bits", [(0, [0] * 6), (1, [1, 0, 0, 0, 0, 0]), (38, [0, 1, 1, 0, 0, 1]), (63, [1] * 6)])
def test_trim_values_bit_order(code, bits):
    assert [decks.trim_values(code)[f"trim{bit}"] for bit in range(6)] == bits


@pytest.mark.parametrize("code", [-1, 64])
def test_trim_values_out_of_range_fails(code):
    with pytest.raises(decks.BenchError):
        decks.trim_values(code)


def test_printed_values_in_order():
    text = "i(vforce) = 1.5e-06\nnoise\n i(vforce) = -2.0e-07 \n"
    assert decks.printed(text, "i(vforce)") == [1.5e-06, -2.0e-07]


def test_printed_missing_fails():
    with pytest.raises(decks.BenchError):
        decks.printed("nothing here\n", "i(vforce)")


def test_context_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(decks.BenchError):
        decks.Context()


def test_switch_drives_missing_table_fails(tmp_path):
    with pytest.raises(run.measure.MeasureError):
        run.switch_drives(tmp_path / "absent.txt")


def test_switch_drives_short_row_fails(tmp_path):
    table = tmp_path / "switches.txt"
    table.write_text("0 " + " ".join(["0.1"] * 17) + "\n")
    with pytest.raises(run.measure.MeasureError):
        run.switch_drives(table)


def test_switch_drives_group_columns_by_switch(tmp_path):
    table = tmp_path / "switches.txt"
    row = [0.0] + [-0.5] * 18
    row[1 + 2 + 3] = 0.3  # last device of phi_a
    row[1 + 18 - 1] = 0.2  # sample PMOS
    table.write_text(" ".join(map(str, row)) + "\n" + " ".join(map(str, [1.0] + row[1:])) + "\n")
    _, drives = run.switch_drives(table)
    assert drives["phi_a"][0] == pytest.approx(0.3)
    assert drives["sample"][0] == pytest.approx(0.2)
    assert drives["unity"][0] == pytest.approx(-0.5)
    assert drives["phi_b"][0] == pytest.approx(-0.5)


# five synthetic frames of switch drives, in ns
TFIRST_NS = 93.1
FRAME_NS = 222.0
DRIVE_GRID = np.arange(0, 1210, 0.01) * 1e-9


def drive(spans, swing=0.6):
    """Overdrive positive exactly inside each (on, off) span in ns, with 0.1 ns ramps."""
    points_t, points_v = [0.0], [-swing]
    for on, off in spans:
        points_t += [(on - 0.05) * 1e-9, (on + 0.05) * 1e-9, (off - 0.05) * 1e-9, (off + 0.05) * 1e-9]
        points_v += [-swing, swing, swing, -swing]
    points_t.append(DRIVE_GRID[-1])
    points_v.append(-swing)
    return np.interp(DRIVE_GRID, points_t, points_v)


def frame_drives(phi_a_open, sample_open, unity_open=(0.2, 0.2), skip_unity_opening=None):
    """Drives of five frames. phi_a and sample open this far (ns) after the
    ends of cycles 7 and 23, one entry a frame; unity opens unity_open after
    the ends of cycles 36 and 15. Closings come 0.3 ns after the partner opens."""
    spans = {name: [] for name in ("unity", "phi_a", "phi_b", "pre", "rst", "sample")}
    unity_from = 1.0
    for frame in range(5):
        start = TFIRST_NS + frame * FRAME_NS
        spans["unity"].append((unity_from, start + unity_open[0]))
        spans["phi_a"].append((start + unity_open[0] + 0.3, start + 48 + phi_a_open[frame]))
        spans["unity"].append((start + 48 + phi_a_open[frame] + 0.3, start + 96 + unity_open[1]))
        spans["phi_b"].append((start + 96 + unity_open[1] + 0.3, start + 150.2))
        spans["sample"].append((start + 96 + unity_open[1] + 0.3, start + 144 + sample_open[frame]))
        unity_from = start + 150.5
        spans["pre"].append((start + 150.5, start + 210.2))
        spans["rst"].append((start + 150.4, start + 210.2))
    spans["unity"].append((unity_from, TFIRST_NS + 5 * FRAME_NS + 0.2))
    if skip_unity_opening is not None:
        index = 2 * skip_unity_opening + 1
        spans["unity"][index:index + 2] = [(spans["unity"][index][0], spans["unity"][index + 1][1])]
    return {name: drive(value) for name, value in spans.items()}


def test_switch_timing_windows_start_at_unity_opening():
    drives = frame_drives(phi_a_open=[0.3] * 5, sample_open=[0.35] * 5, unity_open=(0.2, 0.25))
    figures, opens = run.switch_timing(DRIVE_GRID, drives, TFIRST_NS * 1e-9, frames=5)
    # window 1: 48.3 - 0.2, window 2: 144.35 - 96.25
    assert figures["window_a_ns"] == pytest.approx(48.1, abs=0.002)
    assert figures["window_b_ns"] == pytest.approx(48.1, abs=0.002)
    assert figures["window_mismatch_ns"] == pytest.approx(0.0, abs=0.002)
    assert opens[0] == pytest.approx((TFIRST_NS + FRAME_NS + 144.35) * 1e-9, abs=2e-12)
    assert figures["gap_unity_phi_a_ns"] == pytest.approx(0.3, abs=0.002)
    assert figures["gap_pre_phi_b_ns"] == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("phi_a_open, sample_open", [
    ([0.3, 0.3, 0.3, 0.3, 0.3], [0.35, 0.35, 0.35, 0.22, 0.35]),
    ([0.35, 0.35, 0.35, 0.22, 0.35], [0.3, 0.3, 0.3, 0.3, 0.3]),
])
def test_switch_timing_mismatch_is_the_worst_frame_either_way(phi_a_open, sample_open):
    figures, _ = run.switch_timing(DRIVE_GRID, frame_drives(phi_a_open, sample_open), TFIRST_NS * 1e-9, frames=5)
    # frame 1 differs by 0.05 ns one way, frame 3 by 0.08 ns the other
    assert figures["window_mismatch_ns"] == pytest.approx(0.08, abs=0.002)
    assert figures["window_a_ns"] == pytest.approx(48 + phi_a_open[1] - 0.2, abs=0.002)
    assert figures["window_b_ns"] == pytest.approx(48 + sample_open[1] - 0.2, abs=0.002)


def test_switch_timing_without_unity_opening_fails():
    drives = frame_drives([0.3] * 5, [0.3] * 5, skip_unity_opening=2)
    with pytest.raises(run.measure.MeasureError):
        run.switch_timing(DRIVE_GRID, drives, TFIRST_NS * 1e-9, frames=5)


def test_switch_timing_without_a_switch_fails():
    drives = frame_drives([0.3] * 5, [0.3] * 5)
    del drives["sample"]
    with pytest.raises(decks.BenchError):
        run.switch_timing(DRIVE_GRID, drives, TFIRST_NS * 1e-9, frames=5)


CHANNEL = """* top
.subckt channel in out vref
+ vdd vss
xota vref sum ota_out ota_bias vdd vss ota
xfollower ota_out out sample_d sample_b fol_bias vdd vss follower
.ends channel
"""


def test_loop_channel_opens_the_ota_output_only():
    text = run.loop_channel(CHANNEL)
    assert ".subckt channel_loop ota_amp ota_out in out vref" in text
    assert "xota vref sum ota_amp ota_bias vdd vss ota" in text
    assert "xfollower ota_out out" in text


def test_loop_channel_without_ota_fails():
    with pytest.raises(decks.BenchError):
        run.loop_channel(CHANNEL.replace("xota", "xamp"))


def test_stage_m1_fingers_by_nets():
    assert noise_estimate.stage_m1_fingers(CASES / "extracted_stage.spice") == ["x0", "x8"]


def test_stage_m1_fingers_missing_fails(tmp_path):
    netlist = tmp_path / "stage.spice"
    netlist.write_text(".subckt input_stage in sum vbn vdd vss\nX1 d1 vbn sum vss sky130_fd_pr__nfet_01v8 w=4.5 l=1\n.ends\n")
    with pytest.raises(decks.BenchError):
        noise_estimate.stage_m1_fingers(netlist)


# skew bench

@pytest.mark.parametrize("selection, names", [
    ("", run.SKEW_CI_CASES),
    ("all", list(run.SKEW_CASES)),
    ("unity_late, none", ["unity_late", "none"]),
])
def test_skew_cases_selection(selection, names):
    assert run.skew_cases(selection) == names


@pytest.mark.parametrize("selection", ["unity_early", ", ,", "none,phi_c_late"])
def test_skew_cases_unknown_fail(selection):
    with pytest.raises(decks.BenchError):
        run.skew_cases(selection)


def skew_result(one_photon, gap=0.3, recovery=0.05):
    return {"gap_unity_phi_a_ns": gap, "gap_min_ns": gap, "gap_unity_max_ns": 1.3, "window_a_ns": 48.0,
            "window_b_ns": 48.0, "window_mismatch_ns": 0.01, "one_photon_mv": one_photon, "recovery_mv": recovery}


def test_skew_summary_gain_slopes_known_answer():
    results = {"none": skew_result(3.0), "sample_late": skew_result(3.06), "unity_phi_a_late": skew_result(2.94),
               "phi_a_late": skew_result(3.015), "unity_sample_late": skew_result(2.985)}
    figures = run.skew_summary(results)
    # 60 uV more for sample 1 ns later on 3 mV is 2 %, and over the 2 ns between
    # the leading and lagging case each 0.1 ns is a twentieth of the change
    assert figures["sample_late_gain_change_pct"] == pytest.approx(2.0)
    assert figures["unity_phi_a_late_gain_change_pct"] == pytest.approx(-2.0)
    assert figures["gain_per_100ps_unity_sample_pct"] == pytest.approx(0.2)
    assert figures["gain_per_100ps_unity_phi_a_pct"] == pytest.approx(0.05)
    assert figures["gain_per_100ps_phi_a_sample_pct"] == pytest.approx(0.075)
    assert figures["phi_a_late_gap_unity_phi_a_ns"] == pytest.approx(0.3)
    assert "phi_a_late_gap_unity_max_ns" not in figures


@pytest.mark.parametrize("order", [("unity_late", "phi_b_late"), ("phi_b_late", "unity_late")])
def test_skew_summary_rows_take_the_worst_case_either_way(order):
    cases = {"unity_late": skew_result(2.9, gap=0.35, recovery=0.02), "phi_b_late": skew_result(3.1, gap=0.2, recovery=0.4)}
    figures = run.skew_summary({name: cases[name] for name in order})
    assert figures["gap_min_ns"] == pytest.approx(0.2)
    assert figures["one_photon_mv"] == pytest.approx(2.9)
    assert figures["recovery_mv"] == pytest.approx(0.4)
    assert not any(name.endswith("_gain_change_pct") for name in figures)


def test_skew_summary_without_gain_reference_fails():
    with pytest.raises(decks.BenchError):
        run.skew_summary({"none": skew_result(0.0), "unity_late": skew_result(3.0)})


def test_wave_table_counts_its_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.0 0 0.5\n1e-9 1.1 1e-9 0.6\n")
    table = run.wave_table(path)
    assert table.shape == (2, 4)
    assert table[1, 3] == pytest.approx(0.6)


@pytest.mark.parametrize("text", ["0 1.0 0\n1e-9 1.1 1e-9\n", "0 1.0\n", ""])
def test_wave_table_garbled_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(run.measure.MeasureError):
        run.wave_table(path)


def test_wave_table_missing_fails(tmp_path):
    with pytest.raises(run.measure.MeasureError):
        run.wave_table(tmp_path / "absent.txt")


class Folder:
    def __init__(self, folder):
        self.folder = folder


def finish_with_log(tmp_path, text):
    import subprocess

    (tmp_path / "deck.log").write_text(text)
    return decks.finish_ngspice(Folder(tmp_path), (subprocess.Popen(["true"]), tmp_path / "deck.sp"))


def test_finish_rejects_failed_stepping_without_recovery(tmp_path):
    text = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\n"
    with pytest.raises(decks.BenchError):
        finish_with_log(tmp_path, text)


def test_finish_rejects_timestep_too_small_after_fallback(tmp_path):
    text = "Note: Transient op finished successfully\nError: timestep too small\n"
    with pytest.raises(decks.BenchError):
        finish_with_log(tmp_path, text)
