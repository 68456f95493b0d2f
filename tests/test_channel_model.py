import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "record.sv", ROOT / "model" / "channel.sv", ROOT / "rtl" / "sequencer.sv"]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    path = tmp_path_factory.mktemp("model") / "record.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, SOURCES)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


def record(image, tmp_path, photons, parameters, noise=False):
    photon_file = tmp_path / "photons.txt"
    photon_file.write_text("\n".join(str(count) for count in photons) + "\n")
    output = tmp_path / "frames.csv"
    arguments = ["vvp", "-n", str(image), f"+photons={photon_file}", f"+output={output}",
                 f"+model_parameters={parameters}"] + ([] if noise else ["+noiseless"])
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=tmp_path)
    return result, output


def test_one_photon_by_hand(image, tmp_path):
    # 3000 e on 0.5 pF is 0.9613 mV at the gate, 0.3845 uA from a 0.4 mS stage,
    # 18.457 fC in the 48 ns second window, 4.6143 mV on 4 pF, 4.1528 mV after a
    # follower gain of 0.9
    result, output = record(image, tmp_path, [0, 1, 10, 0], CASES / "channel_model_linear.par")
    assert result.returncode == 0, result.stdout + result.stderr
    frames = np.genfromtxt(output, delimiter=",", names=True)
    signal = (frames["out_v"][0] - frames["out_v"]) * 1e3
    assert signal[1] == pytest.approx(4.15284, abs=1e-4)
    assert signal[2] == pytest.approx(41.5284, abs=1e-3)
    assert signal[3] == pytest.approx(0.0, abs=1e-9)


def test_noise_follows_the_enc(image, tmp_path):
    # 300 e of ENC at 4.1528 mV per 3000 e is 0.4153 mV rms on the held output.
    # 2000 frames know their sigma to about 1.6 %, so 6 % is four of those.
    result, output = record(image, tmp_path, [0] * 2000, CASES / "channel_model_linear.par", noise=True)
    assert result.returncode == 0, result.stdout + result.stderr
    frames = np.genfromtxt(output, delimiter=",", names=True)
    assert np.std(frames["out_v"]) * 1e3 == pytest.approx(0.41528, rel=0.06)


@pytest.mark.parametrize("cut", [3, 9, 14])
def test_truncated_parameters_fail(image, tmp_path, cut):
    lines = (CASES / "channel_model_linear.par").read_text().splitlines()
    truncated = tmp_path / "truncated.par"
    truncated.write_text("\n".join(lines[:cut]) + "\n")
    result, _ = record(image, tmp_path, [0, 1], truncated)
    assert result.returncode != 0


def test_missing_parameters_fail(image, tmp_path):
    result, _ = record(image, tmp_path, [0, 1], tmp_path / "absent.par")
    assert result.returncode != 0
