import pytest

from maisa import boostbench
from maisa.waveform import MeasureError
from tests.benchrun import case_text

HIERARCHICAL = case_text("core_fragment.spice")
FLAT = case_text("core_flat_fragment.spice")
DM = boostbench.BREAKS["pm_n_dm_deg"]
CM = boostbench.BREAKS["pm_n_cm_deg"]


def core_lines(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt ota_core"))
    end = lines.index(".ends", start)
    return lines[start:end + 1]


def moved(text):
    """Device name and gate net of every device whose gate was moved to a _B net."""
    found = []
    for line in core_lines(text):
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 2 and fields[2].endswith("_B"):
            found.append((fields[0], fields[2]))
    return sorted(found)


def test_flatten_names_inner_nets_and_devices_by_instance():
    ports, body = boostbench.flatten(HIERARCHICAL)
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VRN"]
    assert "Xxboostn_M2 xboostn_FA FN1 xboostn_TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2" in body
    assert "Xxmain_M3 OUTN GN1 FN1 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=24 nf=4 ad=1" in body
    assert "Xxboostn_M13 xboostn_PA GN2 xboostn_CA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=3" in body
    assert "Cxmain_W1 OUTP VSS 20f m=1" in body
    assert len(body) == 11


def test_differential_break_moves_only_the_booster_input_gates():
    text = boostbench.break_gates(HIERARCHICAL, DM[0], DM[1], ["vprobea FN1_B FN1 0"])
    assert moved(text) == [("Xxboostn_M2", "FN1_B"), ("Xxboostn_M3", "FN2_B")]
    lines = core_lines(text)
    assert lines.index("vprobea FN1_B FN1 0") == len(lines) - 2
    assert "XM1 A FN1 A A sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1" in text.splitlines()
    assert ".subckt ota_main" in text and ".subckt boost_n" in text


def test_common_mode_break_leaves_the_main_cascodes():
    text = boostbench.break_gates(HIERARCHICAL, CM[0], CM[1], [])
    assert moved(text) == [("Xxboostn_M13", "GN2_B"), ("Xxboostn_M14", "GN1_B")]
    assert "Xxmain_M3 OUTN GN1 FN1 VSS" in text and "Xxmain_M4 OUTP GN2 FN2 VSS" in text


def test_flat_extracted_core_breaks_alike():
    dm = boostbench.break_gates(FLAT, DM[0], DM[1], [])
    assert moved(dm) == [("X4", "FN1_B"), ("X5", "FN1_B"), ("X6", "FN2_B")]
    cm = boostbench.break_gates(FLAT, CM[0], CM[1], [])
    assert moved(cm) == [("X7", "GN2_B"), ("X8", "GN1_B")]
    assert "X2 FN1 GN1 OUTN VSS" in cm and "C1 GN1 FN1 0.4f" in cm


def test_missing_core_gate_or_garbled_line_fails():
    with pytest.raises(MeasureError, match="no subcircuit ota_core"):
        boostbench.break_gates(case_text("cells_fragment.spice"), DM[0], DM[1], [])
    with pytest.raises(MeasureError, match="no transistor gate on FP1"):
        boostbench.break_gates(FLAT, ("FP1", "FP2"), (), [])
    with pytest.raises(MeasureError, match="no subcircuit named"):
        boostbench.break_gates(FLAT.replace("sky130_fd_pr__nfet_01v8 w=24", "nfet w=24"), DM[0], DM[1], [])
    with pytest.raises(MeasureError, match="has no .ends"):
        boostbench.break_gates(FLAT.replace(".ends", ""), DM[0], DM[1], [])
    with pytest.raises(MeasureError, match="6 nodes for the 8 ports of boost_n"):
        boostbench.break_gates(HIERARCHICAL.replace("VDD VSS FN1 FN2 GN2 GN1 VRN boost_n", "VDD VSS FN1 FN2 GN2 GN1 boost_n")
                               .replace(".subckt boost_n VDD VSS INP INN OUTP OUTN VCM", ".subckt boost_n VDD VSS INP INN OUTP OUTN VCM X"),
                               DM[0], DM[1], [])


def test_probe_polarity():
    dm = boostbench.probe_lines(("FN1", "FN2"), "dm", "voltage")
    assert dm[0] == "vprobea FN1_B FN1 dc 0 ac 0.5" and dm[1].endswith("ac 0.5 180")
    cm = boostbench.probe_lines(("GN1", "GN2"), "cm", "current")
    assert cm[2] == "iprobea 0 GN1_B dc 0 ac 0.5" and cm[3].endswith("ac 0.5 0")


def test_main_fails_without_its_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert boostbench.main([]) == 1
    assert "error:" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert boostbench.main([]) == 2
