import os

import pytest

from maisa import offset_split
from maisa.waveform import MeasureError
from tests.benchrun import case_text

CELLS = case_text("cells_fragment.spice")


def test_devices_outside_the_group_are_quietened():
    text, kept, quiet = offset_split.quieten(CELLS.replace("nf=1\n+ ad=1", "nf=1 mult=1\n+ ad=1"), "boost_n")
    lines = text.splitlines()
    assert (kept, quiet) == (1, 2)
    assert "XM1 A INP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=1e12 ad=1 as=1" in lines
    assert "XM2 B INP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 mult=1e12" in lines
    assert "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1" in lines
    assert "CW1 A VSS 10f" in lines


def test_input_pair_is_its_own_group():
    text, kept, quiet = offset_split.quieten(CELLS, "pair")
    lines = text.splitlines()
    assert (kept, quiet) == (2, 1)
    assert "XM1 A INP VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1 as=1" in lines
    assert "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=1e12" in lines


def test_capacitors_of_the_network_are_counted():
    text, kept, quiet = offset_split.quieten("xcsa SUMN BSA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1\n", "pair")
    assert (kept, quiet) == (0, 1) and text.strip().endswith("MF=1 mult=1e12")
    _, kept, _ = offset_split.quieten("xcsa SUMN BSA sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1\n", "network")
    assert kept == 1


def test_unknown_subcircuit_fails():
    with pytest.raises(MeasureError, match="belongs to no group"):
        offset_split.quieten(".subckt mystery A\nXM1 A A A A sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n", "pair")


def test_sigma_known_answer():
    assert offset_split.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    assert offset_split.sigma([2.0, -2.0, 2.0, -2.0]) == pytest.approx((16 / 3) ** 0.5)


def write_sample(folder, name, text):
    path = os.path.join(folder, "spec", "offset", name)
    os.makedirs(path)
    with open(os.path.join(path, "post.log"), "w") as handle:
        handle.write(text)


def test_sample_values_read_each_run_and_fail_on_a_garbled_one(tmp_path):
    write_sample(tmp_path, "tt_sample_1", "vos_mv = 1.5\n")
    write_sample(tmp_path, "tt_sample_2", "* note\nvos_mv = -0.5\n")
    assert offset_split.sample_values(str(tmp_path)) == [1.5, -0.5]
    write_sample(tmp_path, "tt_sample_3", "error: no sample\n")
    with pytest.raises(MeasureError, match="no single vos_mv"):
        offset_split.sample_values(str(tmp_path))
    with pytest.raises(MeasureError, match="no offset runs"):
        offset_split.sample_values(str(tmp_path / "missing"))
