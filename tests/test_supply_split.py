import os

import pytest

from maisa import supply_split
from maisa.waveform import MeasureError, load
from tests import synthetic
from tests.benchrun import case_text

PORTS = {"bias": ["vdd", "vss", "iref", "vbn", "vbp", "vcn", "vcp", "vrn", "vrp"],
         "ota_core": ["vdd", "vss", "inp", "inn", "outp", "outn", "vbn", "vbp", "vcn", "vcp", "vrn", "vrp", "vcmfb", "vnw"],
         "well_filter": ["vdd", "vss", "vnw"],
         "cmfb": ["vdd", "vss", "outp", "outn", "vcmo", "vbn", "vcmfb", "p1", "p2"]}


def record(path, held, last=None, way=0, sign=1, cycles=3):
    """cycles of a full-scale sample holding held, the last one holding last; a 100 mV supply
    edge of direction way (0 for none) is centred 1 ns before the last P2E."""
    last = held if last is None else last
    rows = [(0.4 * sign, held, 45e-9)] * (cycles - 1) + [(0.4 * sign, last, 45e-9)]
    p2e = (cycles - 1) * 100e-9 + 51.9e-9 + 45e-9

    def supply(time):
        share = min(max((time - (p2e - 1.5e-9)) / 1e-9, 0.0), 1.0)
        return 1.8 - 0.05 * way + 0.1 * way * share

    synthetic.write(str(path), rows, vdd=supply, cases=[False] * cycles)
    return load(str(path))


def test_shift_is_the_held_sample_moved_by_the_edge(tmp_path):
    quiet = record(tmp_path / "quiet.dat", 0.8)
    raised = record(tmp_path / "raised.dat", 0.8, 0.8 + 1.2e-3, way=1)
    lowered = record(tmp_path / "lowered.dat", 0.8, 0.8 - 0.7e-3, way=-1)
    assert supply_split.shift(quiet, raised, 1, 1, ["v(vdd)"]) == pytest.approx(1.2e-3, abs=2e-6)
    assert supply_split.shift(quiet, lowered, 1, -1, ["v(vdd)"]) == pytest.approx(-0.7e-3, abs=2e-6)


def test_negative_sample_keeps_the_sign_of_the_shift(tmp_path):
    quiet = record(tmp_path / "quiet.dat", -0.8, sign=-1)
    edged = record(tmp_path / "edge.dat", -0.8, -0.8 - 1.0e-3, way=1, sign=-1)
    assert supply_split.shift(quiet, edged, -1, 1, ["v(vdd)"]) == pytest.approx(-1.0e-3, abs=2e-6)


def test_edge_of_the_wrong_direction_or_a_still_supply_fails(tmp_path):
    quiet = record(tmp_path / "quiet.dat", 0.8)
    rising = record(tmp_path / "edge.dat", 0.8, 0.801, way=1)
    with pytest.raises(MeasureError, match="not -100 mV"):
        supply_split.shift(quiet, rising, 1, -1, ["v(vdd)"])
    with pytest.raises(MeasureError, match="not \\+100 mV"):
        supply_split.shift(quiet, quiet, 1, 1, ["v(vdd)"])
    with pytest.raises(MeasureError, match="not \\+0 mV"):
        supply_split.shift(quiet, rising, 1, 1, ["v(vdd)"], ["v(vdd)"])
    with pytest.raises(MeasureError, match="no supply column"):
        supply_split.shift(quiet, rising, 1, 1, [])


def test_sample_of_the_other_sign_fails(tmp_path):
    quiet = record(tmp_path / "quiet.dat", 0.8)
    with pytest.raises(MeasureError, match="-FS"):
        supply_split.shift(quiet, quiet, -1, 1, ["v(vdd)"])


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        load(str(tmp_path / "none.dat"))
    record(tmp_path / "quiet.dat", 0.8)
    lines = (tmp_path / "quiet.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "bad.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        load(str(tmp_path / "bad.dat"))


def shifts(drivers, wells, cmfb, ota, whole):
    return dict(drivers=drivers, wells=wells, cmfb=cmfb, ota=ota, whole=whole)


def test_sum_of_magnitudes_and_worst_in_both_orders():
    first = {("tt", 1, 1): shifts(-2e-3, 2e-3, 0.1e-3, -1e-3, -0.9e-3),
             ("tt", -1, 1): shifts(1e-3, -1e-3, 0, 0.5e-3, 0.5e-3)}
    for results in (first, dict(reversed(list(first.items())))):
        rows, worst = supply_split.corner_rows(results)
        totals = {(row[1], row[2]): row[4] for row in rows}
        assert totals[(1, 1)] == pytest.approx(5.1e-3)
        assert totals[(-1, 1)] == pytest.approx(2.5e-3)
        assert worst["tt"] == (pytest.approx(5.1e-3), 1, 1)


def test_missing_path_fails():
    with pytest.raises(MeasureError, match="no shift for cmfb"):
        supply_split.corner_rows({("tt", 1, 1): dict(drivers=0, wells=0, ota=0, whole=0)})


def test_fixture_puts_each_path_on_its_own_supply():
    ports = dict(PORTS)
    stage, switches = supply_split.stage_fixture(case_text("split_stage.spice"), case_text("split_network.spice"),
                                                 {"switch_sample": case_text("split_switch.spice")}, ports)
    lines = stage.splitlines()
    assert "xbias vdd_ota VSS IREF VBN VBP VBS VCN VCP VRN VRP bias" in lines
    assert "xwello vdd_ota VSS VNWO well_filter" in lines
    assert "xcmfb vdd_cmfb VSS OTP OTN VCMO VBN VCMFB P1 P2 cmfb" in lines
    assert lines[-2].startswith("xnet vdd_drivers VSS INP")
    switch = switches["switch_sample"]
    assert "XM5 B gate_p A vdd_wells sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4" in switch
    assert "XM1 gate_p CLK VDD VDD" in switch


def test_fixture_takes_the_switch_well_filter_when_there_is_one():
    stage, switches = supply_split.stage_fixture(case_text("split_stage_wells.spice"),
                                                 case_text("split_network_wells.spice"),
                                                 {"switch_sample": case_text("split_switch_wells.spice")}, PORTS)
    lines = stage.splitlines()
    assert "xwells vdd_wells VSS VNWS well_filter" in lines
    assert "xwello vdd_ota VSS VNWO well_filter" in lines
    assert "vdd_wells" not in switches["switch_sample"]


def test_switch_well_left_on_vdd_beside_a_filter_fails():
    with pytest.raises(MeasureError, match="still has its body on VDD"):
        supply_split.stage_fixture(case_text("split_stage_wells.spice"), case_text("split_network_wells.spice"),
                                   {"switch_sample": case_text("split_switch.spice")}, PORTS)


def test_no_switch_well_to_move_fails():
    with pytest.raises(MeasureError, match="no switch PMOS body"):
        supply_split.stage_fixture(case_text("split_stage.spice"), case_text("split_network.spice"),
                                   {"switch_sample": case_text("split_switch_wells.spice")}, PORTS)


def test_split_device_gets_its_own_supply_and_tracking_bias():
    ports, devices = supply_split.flat_devices(case_text("split_core.spice"))
    text = supply_split.split_core(ports, devices, {"x0", "c2"})
    lines = text.splitlines()
    assert "x0 vdd_split vbp_split xmain_tail vdd_split sky130_fd_pr__pfet_01v8 ad=146.16 as=125.28 w=864 l=1 nf=108" in lines
    assert "x4 fp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=528 l=1 nf=66" in lines
    assert "c2 vbp_split vdd_split 4.1644e-13" in lines
    assert "evbp_split vbp_split vbp vdd_split vdd 1" in lines
    assert "evnw_split vnw_split vnw vnw_moved vnw_still 1" in lines


def test_extracted_devices_take_schematic_names_and_groups():
    _, schematic = supply_split.flatten(case_text("split_core_schematic.spice"))
    _, devices = supply_split.flat_devices(case_text("split_core.spice"))
    names = supply_split.schematic_names(devices, schematic)
    assert names["x0"] == "xmain.xmt" and names["x4"] == "xmain.xm7"
    groups = {name: supply_split.group_of(name, nets, names.get(name)) for name, nets, _ in devices}
    assert groups == {"x0": "tail", "x3": "cascodes", "x4": "sources", "x9": "other", "c1": "parasitics",
                      "c2": "parasitics"}
    assert [device[1] for device in schematic if device[0] == "xmain.xmt"] == [["xmain_tail", "vbp", "vdd", "vdd"]]


def test_bias_alone_is_moved_with_its_outputs_corrected():
    stage, _ = supply_split.stage_fixture(case_text("split_stage.spice"), case_text("split_network.spice"),
                                          {"switch_sample": case_text("split_switch.spice")}, PORTS)
    lines = supply_split.bias_split(stage).splitlines()
    assert "xbias vdd_split VSS IREF VBN VBP_bias VBS_bias VCN VCP_bias VRN VRP_bias bias" in lines
    assert "eVBP_bias VBP VBP_bias vdd_split vdd_ota -1" in lines
    assert "eVBS_bias VBS VBS_bias vdd_split vdd_ota -1" in lines
    assert not any(line.startswith(("eVCN", "eVRN", "eVBN")) for line in lines)


def test_device_without_junctions_and_fixture_capacitor():
    ports, devices = supply_split.flat_devices(case_text("split_core.spice"))
    lines = supply_split.split_core(ports, devices, {"x0"}, bare={"x0"}, added=[("fp1", 1e-13)]).splitlines()
    assert "x0 vdd_split vbp_split xmain_tail vdd_split sky130_fd_pr__pfet_01v8 ad=0 as=0 w=864 l=1 nf=108" in lines
    assert "cadded0 fp1 vdd_split 1e-13" in lines


def test_split_labels():
    _, devices = supply_split.flat_devices(case_text("split_core.spice"))
    supplied = {name for name, nets, _ in devices if supply_split.on_supply(nets)}
    groups = {"x0": "tail", "x3": "cascodes", "x4": "sources", "c1": "parasitics", "c2": "parasitics"}
    assert supply_split.chosen_by("sources", supplied, groups, devices) == ("sources", {"x4"})
    assert supply_split.chosen_by("x0/junctions", supplied, groups, devices) == ("x0/junctions", {"x0"})
    assert supply_split.chosen_by("cap:fp1:1e-13", supplied, groups, devices) == ("cap:fp1:1e-13", set())
    for label in ("x9", "x0/gate", "cap:nowhere:1e-13", "cap:fp1"):
        with pytest.raises(MeasureError):
            supply_split.chosen_by(label, supplied, groups, devices)
