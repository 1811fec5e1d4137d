import pytest

from maisa import boostbench
from maisa.waveform import MeasureError
from tests.benchrun import case_text

NETLIST = case_text("booster_fragment.spice")


def test_input_gates_move_behind_the_probe():
    text = boostbench.break_gates(NETLIST, "boost_n", ("INP", "INN"), ["vprobe INP_B INP 0"])
    lines = text.splitlines()
    assert "XM2 FA INP_B TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1" in lines
    assert any(line.startswith("XM3 FB INN_B TAIL") for line in lines)
    assert any(line.startswith("XM13 PA OUTP CA") for line in lines)
    assert "C1 OUTP INP 1f" in lines
    assert "XM1 A INP A A sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1" in lines
    assert lines.index("vprobe INP_B INP 0") < lines.index(".ends")


def test_sense_gates_move_for_the_common_mode_break():
    text = boostbench.break_gates(NETLIST, "boost_n", ("OUTP", "OUTN"), [])
    assert "XM13 PA OUTP_B CA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=3" in text.splitlines()
    assert "XM2 FA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 ad=1" in text.splitlines()


def test_missing_subcircuit_port_or_gate_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        boostbench.break_gates(NETLIST, "boost_p", ("INP", "INN"), [])
    with pytest.raises(MeasureError, match="no port"):
        boostbench.break_gates(NETLIST, "boost_n", ("INP", "VX"), [])
    with pytest.raises(MeasureError, match="no transistor gate on VCM"):
        boostbench.break_gates(NETLIST, "boost_n", ("INP", "VCM"), [])


def test_probe_polarity():
    dm = boostbench.probe_lines(("INP", "INN"), "dm", "voltage")
    assert dm[0] == "vprobea INP_B INP dc 0 ac 0.5" and dm[1].endswith("ac 0.5 180")
    cm = boostbench.probe_lines(("OUTP", "OUTN"), "cm", "current")
    assert cm[2] == "iprobea 0 OUTP_B dc 0 ac 0.5" and cm[3].endswith("ac 0.5 0")


def test_main_fails_without_its_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert boostbench.main([]) == 1
    assert "error:" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert boostbench.main([]) == 2
