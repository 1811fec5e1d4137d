import importlib.util
import os
import shutil
import struct

import pytest

from maisa.waveform import MeasureError
from tests.benchrun import ROOT

CASES = os.path.join(ROOT, "tests", "cases")

specification = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def write_loop(folder, low_gain=1000.0, poles=(1e3, 1e8)):
    """A two-pole loop gain T written as the two probe runs; with no probe current,
    Tian's denominator reduces to vx of the voltage run, T / (1 + T)."""
    os.makedirs(folder, exist_ok=True)
    frequency = [10 ** (k / 20) for k in range(201)]
    voltage, current = [], []
    for f in frequency:
        gain = low_gain / ((1 + 1j * f / poles[0]) * (1 + 1j * f / poles[1]))
        ratio = gain / (1 + gain)
        voltage.append(f" {f:.10e} {ratio.real:.10e} {ratio.imag:.10e} 0 0")
        current.append(f" {f:.10e} 0 0 0 0")
    header = " frequency vx vx ix ix"
    with open(os.path.join(folder, "loop_dm_v.dat"), "w") as handle:
        handle.write("\n".join([header] + voltage) + "\n")
    with open(os.path.join(folder, "loop_dm_i.dat"), "w") as handle:
        handle.write("\n".join([header] + current) + "\n")


def noise_case(folder):
    """The noise case as a run leaves it; its density is kept as .txt, because no .dat is committed."""
    shutil.copytree(os.path.join(CASES, "plots_noise"), folder)
    os.rename(os.path.join(folder, "noise_density.txt"), os.path.join(folder, "noise_density.dat"))
    return str(folder)


MODEL_PARAMETERS = dict(gain_levels_v=[-0.8, 0.8], gain_db=[84.0, 84.0], beta=0.4, ratio=1.0, tau_s=2.6e-9,
                        slew_v_per_s=1.25e8, doublet_share=1e-4, doublet_s=1.6e-8, array_share=1.0, output_share=0.7,
                        supply_times_s=[0.0, 6e-8], supply_shift_v=[0.0, 0.0])
MODEL_STEPS = {"+FS": {"ns": [1.0, 2.0], "transistors_v": [0.5, 0.2], "model_v": [0.4, 0.1]}}
MODEL_SUPPLY = {"position_ns": [0.0, 44.0], "transistors_v": [1e-5, -3e-4], "model_v": [2e-5, -2e-4]}


def model_case(folder, steps=MODEL_STEPS, supply=MODEL_SUPPLY):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        handle.write(plots.json.dumps(MODEL_PARAMETERS))
    record = {"steps": steps}
    if supply is not None:
        record["supply"] = supply
    with open(os.path.join(folder, "comparison.json"), "w") as handle:
        handle.write(plots.json.dumps(record))


def make_run(root):
    for corner in plots.CORNERS:
        folder = os.path.join(root, "spec", "function", corner)
        os.makedirs(folder)
        shutil.copy(os.path.join(CASES, "function_quiet_post.log"), os.path.join(folder, "post.log"))
        write_loop(os.path.join(root, "spec", "loop", corner))
        model_case(os.path.join(root, "spec", "model", corner))
    for temperature in plots.TEMPERATURES:
        noise_case(os.path.join(root, "spec", "noise", f"tt_temp_{temperature}"))
    return str(root)


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_held_error_is_signed_with_the_offset_removed():
    inputs, errors = plots.held_errors(os.path.join(CASES, "function_quiet_post.log"))
    assert inputs == [-0.4, 0.0, 0.4]
    assert errors == pytest.approx([-0.8e-3, 0.0, 0.3e-3], abs=1e-9)


def test_held_error_refuses_a_garbled_or_inconsistent_line(tmp_path):
    text = open(os.path.join(CASES, "function_quiet_post.log")).read()
    path = tmp_path / "post.log"
    path.write_text(text.replace("held -0.800600 V", "held -0.8006OO V"))
    with pytest.raises(MeasureError, match="cannot read"):
        plots.held_errors(str(path))
    path.write_text(text.replace("error 0.1000 %", "error 0.0500 %"))
    with pytest.raises(MeasureError, match="prints 0.0500"):
        plots.held_errors(str(path))
    path.write_text(text.replace("vin +0.000 V: held +0.000200", "vin +0.100 V: held +0.200200"))
    with pytest.raises(MeasureError, match="no zero-input"):
        plots.held_errors(str(path))


def test_loop_gain_of_a_known_loop(tmp_path):
    write_loop(str(tmp_path), low_gain=1000.0, poles=(1e3, 1e7))
    frequency, gains, margin, crossing = plots.loop_gain(str(tmp_path))
    assert abs(gains[0]) == pytest.approx(1000.0, rel=1e-3)
    assert crossing == pytest.approx(0.995e6, rel=0.02)
    assert margin == pytest.approx(84.3, abs=0.3)


def test_noise_density_reads_its_totals(tmp_path):
    frequency, density, amplify, total = plots.noise_density(noise_case(tmp_path / "noise"))
    assert frequency[0] == 1e3 and density[0] == 4e-7
    assert amplify == pytest.approx(110.227e-6)
    assert total == pytest.approx(179.413e-6)


def test_noise_density_from_another_run_is_refused(tmp_path):
    folder = tmp_path / "noise"
    noise_case(folder)
    (folder / "noise_totals.txt").write_text("onoise_total = 2.2045400000e-04\n")
    with pytest.raises(MeasureError, match="integrates to 110.2 uV"):
        plots.noise_density(str(folder))


def test_missing_column_fails(tmp_path):
    folder = tmp_path / "noise"
    noise_case(folder)
    density = folder / "noise_density.dat"
    density.write_text(density.read_text().replace("onoise_spectrum", "inoise_spectrum"))
    with pytest.raises(MeasureError, match="noise_density.dat: no column onoise_spectrum"):
        plots.noise_density(str(folder))

    write_loop(str(tmp_path / "loop"))
    current = tmp_path / "loop" / "loop_dm_i.dat"
    current.write_text(current.read_text().replace(" frequency vx vx ix ix", " frequency vx vx iy iy"))
    with pytest.raises(MeasureError, match="loop_dm_i.dat: no column ix"):
        plots.loop_gain(str(tmp_path / "loop"))


def test_run_writes_six_small_curves(tmp_path):
    run = make_run(tmp_path / "run")
    out = tmp_path / "out"
    assert plots.main([run, str(out)]) == 0
    for name in ("held_error.png", "loop_gain.png", "noise_density.png", "settling.png", "supply_position.png",
                 "model_spectrum.png"):
        assert png_size(out / name) == (640, 400)
        assert os.path.getsize(out / name) < 100e3


def test_missing_file_fails_before_any_curve_is_written(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    os.remove(os.path.join(run, "spec", "noise", "tt_temp_125", "noise_density.dat"))
    out = tmp_path / "out"
    assert plots.main([run, str(out)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not out.exists()

    os.remove(os.path.join(run, "spec", "loop", "ss_hot", "loop_dm_i.dat"))
    assert plots.main([run, str(out)]) == 1
    assert "loop/ss_hot/loop_dm_i.dat" in capsys.readouterr().err


def test_noise_run_can_be_another_folder(tmp_path):
    run = make_run(tmp_path / "run")
    other = tmp_path / "other"
    os.makedirs(other / "spec")
    shutil.move(os.path.join(run, "spec", "noise"), other / "spec" / "noise")
    assert plots.main([run, str(tmp_path / "out")]) == 1
    assert plots.main([run, str(tmp_path / "out"), "--noise-run", str(other)]) == 0


def test_model_record_needs_both_files_whole(tmp_path):
    folder = str(tmp_path / "tt")
    os.makedirs(folder)
    with pytest.raises(MeasureError, match="missing"):
        plots.model_record(folder)
    model_case(folder)
    curves, edges, loaded = plots.model_record(folder)
    assert list(curves[1]) == [0.5, 0.2] and list(edges[0]) == [0.0, 44.0] and loaded["beta"] == 0.4
    model_case(folder, supply=None)
    with pytest.raises(MeasureError, match="incomplete"):
        plots.model_record(folder)
    model_case(folder, steps={"+FS": dict(MODEL_STEPS["+FS"], model_v=[0.4])})
    with pytest.raises(MeasureError, match="length"):
        plots.model_record(folder)
