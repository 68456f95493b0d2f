import csv
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def bias_rows():
    with open(ROOT / "design" / "bias.csv") as handle:
        return {row["corner"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))}


# The reset switch's own sign-off feeds its generator from corner parameters,
# which must be the bias table's, since it cannot read the table itself.
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold"])
def test_reset_switch_corner_params_follow_bias_table(corner):
    with open(ROOT / "signoff" / "reset_switch.toml", "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    row = bias_rows()[corner]
    params = corners[corner]["params"]
    assert params["irst"] == pytest.approx(float(row["irst_ua"]) * 1e-6, rel=1e-9)
    assert params["vrst"] == pytest.approx(float(row["vrst_v"]), rel=1e-9)
