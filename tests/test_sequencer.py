from pathlib import Path

import pytest

from measure.logic import LogicBenchError, main, measure, read_counts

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
