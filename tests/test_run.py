import sys
from pathlib import Path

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
