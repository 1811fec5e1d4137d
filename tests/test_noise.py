import math

import pytest

from maisa import noise
from maisa.waveform import MeasureError


def write_case(folder, total, beta=0.44, extra=""):
    (folder / "noise_totals.txt").write_text(
        f"inoise_total = 1e-3\nonoise_total = {total}\nonoise_total_m.x1.m1 = 1e-4\n"
        f"onoise_total_m.x1.m1_thermal = 1e-4\nonoise_total_r5 = 2e-4\n{extra}")
    (folder / "noise_beta.txt").write_text(f"beta {beta}\n")


def test_known_total_at_both_temperatures(tmp_path):
    write_case(tmp_path, 150e-6)
    for temperature in (27, 125):
        sampled = math.sqrt(2 * 1.380649e-23 * (temperature + 273.15) / (0.44 * 0.999e-12))
        expected = math.sqrt(150e-6 ** 2 + sampled ** 2) * 1e6
        assert noise.output_noise(str(tmp_path), temperature) == pytest.approx(expected, rel=1e-6)


def test_kt_over_c_scales_with_temperature_not_its_inverse(tmp_path):
    write_case(tmp_path, 0.0)
    cold = noise.output_noise(str(tmp_path), -40)
    hot = noise.output_noise(str(tmp_path), 125)
    assert hot / cold == pytest.approx(math.sqrt(398.15 / 233.15), rel=1e-6)
    assert cold == pytest.approx(math.sqrt(2 * 1.380649e-23 * 233.15 / (0.44 * 0.999e-12)) * 1e6, rel=1e-6)


def test_contributions_are_largest_first_and_skip_parts(tmp_path):
    totals = {"onoise_total": 1, "onoise_total_a": 1e-5, "onoise_total_b": 3e-5, "onoise_total_b_thermal": 3e-5}
    assert noise.contributions(totals) == [("b", 3e-5), ("a", 1e-5)]
    totals = {"onoise_total": 1, "onoise_total_b": 3e-5, "onoise_total_a": 1e-5}
    assert noise.contributions(totals) == [("b", 3e-5), ("a", 1e-5)]
    totals = {"onoise_total": 1, "onoise_total.m.x1.m1.msky130_fd_pr__nfet_01v8": 2e-5,
              "onoise_total.m.x1.m1.msky130_fd_pr__nfet_01v8.id": 1.9e-5,
              "onoise_total.m.x1.m1.msky130_fd_pr__nfet_01v8.1overf": 0.5e-5, "onoise_total.m.x1.m2.msky130_fd_pr__nfet_01v8": 4e-5}
    assert noise.contributions(totals) == [("m.x1.m2.msky130_fd_pr__nfet_01v8", 4e-5), ("m.x1.m1.msky130_fd_pr__nfet_01v8", 2e-5)]


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise.output_noise(str(tmp_path), 27)
    write_case(tmp_path, 1e-4, extra="garbage line\n")
    with pytest.raises(MeasureError, match="cannot read"):
        noise.output_noise(str(tmp_path), 27)
    write_case(tmp_path, 1e-4, beta=7)
    with pytest.raises(MeasureError, match="not plausible"):
        noise.output_noise(str(tmp_path), 27)


def test_main_fails_on_a_missing_record_or_a_garbled_temperature(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main([str(tmp_path)]) == 1
    write_case(tmp_path, 1e-4)
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert noise.main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
