import pytest

from tests.benchrun import run_deck, figures


@pytest.mark.parametrize("resistance, expected", [("31.62278meg", 90.0), ("1meg", 60.0)])
def test_gain_bench_reads_single_pole_standins(resistance, expected):
    log, _ = run_deck("benches/gain.sp", ["tests/cases/gain_standin.spice"], extra=f".param r_standin = {resistance}")
    assert figures(log)["dc_db"] == pytest.approx(expected, abs=0.1), log[-2000:]


def test_gain_bench_fails_without_core():
    log, _ = run_deck("benches/gain.sp", [])
    assert "dc_db" not in figures(log) or "rror" in log


def test_gain_bench_prints_no_figure_without_an_operating_point():
    log, _ = run_deck("benches/gain.sp", ["tests/cases/gain_standin.spice", "tests/cases/gain_no_op.spice"],
                      extra="xbroken vdd 0 no_op_diode")
    assert "dc_db" not in figures(log), log[-2000:]
    assert "a gain was not computed" in log
