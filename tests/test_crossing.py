import tomllib

import pytest

from maisa import crossing
from maisa.waveform import MeasureError

STAGE = """include = "signoff/maisa.limits.toml"

[library]
cells = ["ota_core"]

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[fault]]
patch = "tests/faults/x.patch"
fails = "spec:gain"
"""

LIMITS = """kind = "models"
kit = "sky130"

[[spec]]
name = "gain"
figure = "gain.dc_db"
min = 80

[[spec]]
name = "gain_typical"
figure = "gain.dc_db"
min = 95
stretch = true

[[spec]]
name = "phase_margin"
figure = "loop.pm_dm_deg"
min = 60

[[spec]]
name = "boost"
figure = "boost.pm_n_dm_deg"
min = 45

[[spec]]
name = "settle"
figure = "settle.error_pct"
max = 0.1

[[spec]]
name = "startup"
figure = "startup.time_us"
max = 3

[[spec]]
name = "power"
figure = "power.total_mw"
max = 3.2
corners = ["tt"]
"""


def test_crossing_corners_replace_the_table_and_rows_keep_their_limits():
    text = crossing.configuration(STAGE, LIMITS)
    parsed = tomllib.loads(text)
    assert [corner["name"] for corner in parsed["corner"]] == list(crossing.CROSSINGS)
    assert parsed["corner"][0]["vdd"] == 1.9 and parsed["corner"][0]["temp"] == -40
    assert parsed["corner"][1]["res"] == "low" and parsed["corner"][2]["cap"] == "high"
    rows = {row["name"]: row for row in parsed["spec"]}
    assert sorted(rows) == ["boost", "gain", "phase_margin", "settle", "startup"]
    assert rows["gain"]["min"] == 80 and rows["settle"]["max"] == 0.1
    assert "include" not in parsed and "fault" not in parsed and parsed["bench"][0]["name"] == "gain"


def test_missing_row_or_include_fails():
    with pytest.raises(MeasureError, match="lacks a row"):
        crossing.configuration(STAGE, LIMITS.replace("settle.error_pct", "other.error_pct"))
    with pytest.raises(MeasureError, match="include line"):
        crossing.configuration(STAGE.split("\n", 1)[1], LIMITS)
