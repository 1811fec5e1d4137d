import os

import pytest

from maisa import kit, oplist, switch_sweep
from maisa.waveform import MeasureError
from tests.benchrun import ROOT, case_text

NETLIST = case_text("cells_fragment.spice")


def test_transistors_of_one_subcircuit():
    assert oplist.transistors(NETLIST, "ota_main") == [("xm1", "sky130_fd_pr__nfet_01v8"), ("xm2", "sky130_fd_pr__pfet_01v8_lvt")]
    with pytest.raises(MeasureError, match="no transistor"):
        oplist.transistors(NETLIST, "boost_p")


def test_margins_use_magnitudes_and_skip_off_devices():
    values = {"n": (0.30, 0.20, 1e-4), "p": (-0.30, -0.28, -1e-4), "off": (0.01, 0.2, 1e-12)}
    result = oplist.margins(values)
    assert result["n"] == pytest.approx(0.10)
    assert result["p"] == pytest.approx(0.02)
    assert result["off"] is None


def test_parse_needs_every_device():
    listed = [("a", "m.a"), ("b", "m.b")]
    log = "device a 0.5 0.2 1e-5\ndevice b -0.4 -0.1 -2e-5\n"
    assert oplist.parse(log, listed)["b"] == (-0.4, -0.1, -2e-5)
    with pytest.raises(MeasureError, match="no operating point"):
        oplist.parse("device a 0.5 0.2 1e-5\n", listed)
    with pytest.raises(MeasureError, match="cannot read"):
        oplist.parse("device a 0.5 nothing 1e-5\ndevice b 1 1 1\n", listed)


def sweep_log(ohms):
    levels = [0.4 + 0.01 * index for index in range(91)]
    return f'"levels {" ".join(f"{v:g}" for v in levels)}"\n"ohms {" ".join(f"{v:g}" for v in ohms)}"\n'


def test_switch_sweep_picks_the_worst_in_either_order():
    rising = [100 + index for index in range(91)]
    assert switch_sweep.worst(switch_sweep.parse(sweep_log(rising))) == pytest.approx((1.3, 190))
    falling = list(reversed(rising))
    assert switch_sweep.worst(switch_sweep.parse(sweep_log(falling))) == pytest.approx((0.4, 190))


def test_switch_sweep_refuses_reversed_or_short_sweeps():
    with pytest.raises(MeasureError, match="not positive"):
        switch_sweep.parse(sweep_log([-100.0] * 91))
    with pytest.raises(MeasureError, match="incomplete"):
        switch_sweep.parse('"levels 0.4 0.5"\n"ohms 1 2"\n')
    with pytest.raises(MeasureError, match="no levels"):
        switch_sweep.parse("nothing here\n")


def test_judge_lists_misses_and_refuses_stale_rows(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("check:oplist:c/a margin 20 mV at the swing end\nmaisa:spec:model not built\n")
    assert kit.judge("oplist", {"c/a": "20 mV"}, {"c/b"}, str(pending)) == 0
    assert kit.judge("oplist", {"c/a": "20 mV", "c/b": "10 mV"}, set(), str(pending)) == 1
    assert kit.judge("oplist", {}, {"c/a", "c/b"}, str(pending)) == 1
    assert kit.judge("oplist", {}, {"c/b"}, str(pending)) == 1
    assert "UNKNOWN" in capsys.readouterr().out


def test_judge_needs_the_pending_list(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        kit.judge("oplist", {}, set(), str(tmp_path / "pending"))


def test_header_refuses_an_unknown_corner():
    with pytest.raises(MeasureError, match="unknown corner"):
        kit.header("nokit_corner")


def test_switch_sweep_holds_the_levels_of_a_known_cell(tmp_path):
    netlist = os.path.join(ROOT, "tests", "cases", "resistor_switch.spice")
    levels, points = switch_sweep.measure(str(tmp_path), "tt", "resistor_switch", netlist)
    assert levels["gate_n"] == pytest.approx(0.9 * 1.8, rel=1e-3)
    assert levels["gate_p"] == pytest.approx(0, abs=1e-3)
    assert levels["vnw"] == pytest.approx(1.8, abs=2e-3)
    assert min(ohms for _, ohms in points) == pytest.approx(470, rel=1e-3)
    assert max(ohms for _, ohms in points) == pytest.approx(470, rel=1e-3)
    assert points[0][0] == pytest.approx(0.4) and points[-1][0] == pytest.approx(1.3)


def test_switch_sweep_fails_a_cell_over_its_budget(tmp_path):
    netlists = {"resistor_switch": os.path.join(ROOT, "tests", "cases", "resistor_switch.spice")}
    failures, passes, _ = switch_sweep.collect({"resistor_switch": 460.0}, ("tt",), netlists, str(tmp_path))
    assert list(failures) == ["tt/resistor_switch"] and not passes
    failures, passes, _ = switch_sweep.collect({"resistor_switch": 480.0}, ("tt",), netlists, str(tmp_path))
    assert passes == {"tt/resistor_switch"} and not failures


def levels_log(gate_n="1.62 1.62", gate_p="0 0", vnw="1.8 1.8", vdd="1.8 1.8"):
    return "".join(f'"held {name} {value}"\n' for name, value in
                   (("gate_n", gate_n), ("gate_p", gate_p), ("vnw", vnw), ("vdd", vdd)) if value is not None)


def test_switch_levels_are_read_and_refused_when_missing_or_garbled():
    assert switch_sweep.parse_levels(levels_log())["gate_n"] == pytest.approx(1.62)
    with pytest.raises(MeasureError, match="no gate_n"):
        switch_sweep.parse_levels(levels_log(gate_n=None))
    with pytest.raises(MeasureError, match="cannot read the vnw"):
        switch_sweep.parse_levels(levels_log(vnw="1.8 &early_vnw"))
    with pytest.raises(MeasureError, match="over the last cycle"):
        switch_sweep.parse_levels(levels_log(gate_n="1.62 1.64"))


def test_switch_levels_refuse_an_off_phase_reading():
    with pytest.raises(MeasureError, match="not in the on-phase"):
        switch_sweep.parse_levels(levels_log(gate_n="0 0", gate_p="1.8 1.8"))


def test_judge_counts_off_devices_apart_and_refuses_listed_ones(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("check:oplist:c/a margin 20 mV\n")
    assert kit.judge("oplist", {"c/a": "20 mV"}, {"c/b"}, str(pending), unjudged={"c/off"}) == 0
    assert "1 within limits, 1 not judged, 1 misses" in capsys.readouterr().out
    pending.write_text("check:oplist:c/off margin 20 mV\n")
    assert kit.judge("oplist", {}, {"c/b"}, str(pending), unjudged={"c/off"}) == 1


def test_a_check_that_cannot_collect_fails(tmp_path, capsys):
    def broken():
        raise MeasureError("no operating point")
    assert kit.run_check("oplist", broken) == 1
    assert "error: no operating point" in capsys.readouterr().err


def test_supply_nodes_moves_against_the_quiet_run():
    from maisa import supply_nodes
    time = [0.0, 1e-9, 2e-9, 3e-9]
    quiet = {"time": time, "v(xdut.xota.fp1)": [1.0, 1.0, 1.001, 1.001], "v(xdut.xota.fp2)": [1.0, 1.0, 1.0, 1.0]}
    edge = {"time": time, "v(xdut.xota.fp1)": [1.0, 1.0, 1.091, 1.091], "v(xdut.xota.fp2)": [1.0, 1.0, 1.06, 1.06]}
    moved = supply_nodes.moves(quiet, edge, 0.5e-9, 2.5e-9)
    assert moved["fp1"] == pytest.approx(0.090)
    assert moved["fp2"] == pytest.approx(0.060)
    reverse = supply_nodes.moves(edge, quiet, 0.5e-9, 2.5e-9)
    assert reverse["fp1"] == pytest.approx(-0.090)
    with pytest.raises(MeasureError, match="no inner node"):
        supply_nodes.moves({"time": time}, {"time": time}, 0.5e-9, 2.5e-9)
    with pytest.raises(MeasureError):
        supply_nodes.moves(quiet, edge, 0.5e-9, 5e-9)


def test_supply_nodes_deck_names_the_corner_supply():
    from maisa import supply_nodes
    text = supply_nodes.deck("ff_hot")
    assert "vsup vdd 0 pwl(0 1.7 1 1.7)" in text
    assert "[ 0 1.65 " in text and " 1.75 ]" in text
    with pytest.raises(MeasureError, match="unknown corner"):
        supply_nodes.deck("ff_warm")


def test_supply_nodes_report_needs_both_runs(tmp_path):
    from maisa import supply_nodes
    with pytest.raises(MeasureError, match="cannot read"):
        supply_nodes.report(str(tmp_path), "ss_hot")
    (tmp_path / "quiet.dat").write_text("time v(vdd)\n0 1.7\n1e-9 oops\n")
    (tmp_path / "edge.dat").write_text("time v(vdd)\n0 1.7\n1e-9 1.7\n")
    with pytest.raises(MeasureError, match="not a number"):
        supply_nodes.report(str(tmp_path), "ss_hot")


def test_swing_ends_take_the_side_held_at_each_end():
    margin = {label: 0.2 for labels in oplist.ENDS.values() for label in labels}
    margin["high/ota_main/xm6"] = 0.03
    margin["low/ota_main/xm4"] = 0.06
    margin["low/ota_main/xm12"] = 0.08
    margin["high/ota_main/xm5"] = 0.01
    ends = oplist.swing_ends(margin)
    assert ends["1.25 V end, PMOS cascode"] == pytest.approx(0.03)
    assert ends["0.45 V end, NMOS cascode"] == pytest.approx(0.06)
    assert ends["0.45 V end, NMOS sinks"] == pytest.approx(0.08)
    assert ends["1.25 V end, PMOS source"] == pytest.approx(0.2)
    margin["high/ota_main/xm6"], margin["low/ota_main/xm5"] = 0.2, 0.03
    assert oplist.swing_ends(margin)["1.25 V end, PMOS cascode"] == pytest.approx(0.03)


def test_swing_ends_need_every_device():
    margin = {label: 0.2 for labels in oplist.ENDS.values() for label in labels}
    margin["high/ota_main/xm3"] = None
    with pytest.raises(MeasureError, match="NMOS cascode"):
        oplist.swing_ends(margin)
    del margin["high/ota_main/xm3"]
    with pytest.raises(MeasureError, match="NMOS cascode"):
        oplist.swing_ends(margin)
