from pathlib import Path

import pytest

from measure.logic import LogicBenchError, main, measure, measure_gate, read_counts, untimed_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "rtl"


def case(name):
    return (CASES / name).read_text()


def test_passing_bench_log_is_read():
    assert read_counts(case("logic_bench_pass.log"), ("checks", "failures")) == {
        "checks": 111655, "failures": 0}


def test_failing_bench_log_gives_its_count():
    counts = read_counts(case("logic_bench_fail.log"), ("checks", "failures"))
    assert counts["failures"] == 2
    assert counts["checks"] == 111635


def test_reset_logs_are_read():
    assert read_counts(case("logic_reset_pass.log"), ("reset_unknowns",)) == {"reset_unknowns": 0}
    assert read_counts(case("logic_reset_unknown.log"), ("reset_unknowns",)) == {"reset_unknowns": 2100}


def test_garbled_count_fails():
    with pytest.raises(LogicBenchError, match="not a count"):
        read_counts(case("logic_bench_garbled.log"), ("checks", "failures"))


def test_bench_cut_short_fails():
    with pytest.raises(LogicBenchError, match="no count for failures"):
        read_counts(case("logic_bench_cut.log"), ("checks", "failures"))


def test_count_printed_twice_fails():
    with pytest.raises(LogicBenchError, match="twice"):
        read_counts(case("logic_bench_pass.log") * 2, ("checks", "failures"))


def test_empty_log_fails():
    with pytest.raises(LogicBenchError):
        read_counts("", ("reset_unknowns",))


def test_short_run_of_both_testbenches(tmp_path):
    bench, reset = BUILT / "sequencer_bench.vvp", BUILT / "sequencer_reset.vvp"
    assert bench.is_file() and reset.is_file(), "run make test, which compiles both testbenches"
    counts, bench_log, _ = measure(tmp_path, bench, reset, plusargs=("+wakeups=8",))
    assert counts["failures"] == 0, bench_log
    assert counts["checks"] >= 100
    assert counts["reset_unknowns"] == 0


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(LogicBenchError, match="exited"):
        measure(tmp_path, tmp_path / "none.vvp", tmp_path / "none.vvp")


def test_bench_exits_non_zero_when_a_source_is_missing(tmp_path, monkeypatch):
    import measure.logic as logic
    monkeypatch.setattr(logic, "RESET", [tmp_path / "missing.sv"])
    assert main(["--out", str(tmp_path)]) == 1


# netlist run
def test_cell_models_lose_their_timing_and_delayed_pins_are_tied():
    text = untimed_cells(case("cell_models_timed.v"))
    assert "specify" not in text and "$setuphold" not in text
    for pin in ("D", "RESET_B", "CLK"):
        assert f"assign delayed_{pin} = {pin};" in text
    assert "not (Y, A);" in text and "endmodule" in text


def test_cell_models_without_timing_fail():
    with pytest.raises(LogicBenchError, match="no specify"):
        untimed_cells("module sg13g2_inv_1 (Y, A);\n\tnot (Y, A);\nendmodule\n")


def test_undeclared_delayed_pin_fails():
    text = case("cell_models_timed.v").replace(
        "wire delayed_D, delayed_RESET_B, delayed_CLK;", "wire delayed_D, delayed_CLK;")
    with pytest.raises(LogicBenchError, match="delayed_RESET_B"):
        untimed_cells(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LogicBenchError, match="no routed netlist"):
        measure_gate(tmp_path, netlist=tmp_path / "6_final.v")


def test_missing_cell_models_fail(tmp_path):
    with pytest.raises(LogicBenchError, match="no cell models"):
        measure_gate(tmp_path, netlist=ROOT / "rtl" / "sequencer.sv", cell_models=tmp_path)


def test_ready_hazard_is_counted(tmp_path):
    # the case clears the count on the GAINQ edge and delays counted by two gates
    counts, log = measure_gate(tmp_path, netlist=CASES / "sequencer_glitch.sv",
                               plusargs=("+wakeups=8",))
    assert counts["ready_pulses"] == 1, log
    assert "PULSE READY high for 0.000 ns" in log
    assert counts["failures"] == 0


def test_rtl_with_cell_models_has_no_hazard(tmp_path):
    counts, log = measure_gate(tmp_path, netlist=ROOT / "rtl" / "sequencer.sv",
                               plusargs=("+wakeups=8",))
    assert counts == {"checks": counts["checks"], "failures": 0, "ready_pulses": 0}, log
    assert counts["checks"] >= 100


def test_netlist_run_with_too_few_checks_fails(tmp_path, monkeypatch):
    import measure.logic as logic
    monkeypatch.setattr(logic, "MIN_GATE_CHECKS", 10 ** 9)
    with pytest.raises(LogicBenchError, match="only"):
        measure_gate(tmp_path, netlist=ROOT / "rtl" / "sequencer.sv", plusargs=("+wakeups=1",))


def test_bench_exits_non_zero_when_the_netlist_is_missing(tmp_path, monkeypatch):
    import measure.logic as logic
    monkeypatch.setattr(logic, "NETLIST", tmp_path / "6_final.v")
    assert main(["--out", str(tmp_path)]) == 1
