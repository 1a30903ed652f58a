import pytest

from measure.operating_point import OperatingPointError, check_log, main, run_deck

CLEAN = """Note: No compatibility mode selected!
Circuit: * biquad
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
"""

FALLBACK = """Circuit: * biquad
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def write(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return log


def test_clean_log_passes(tmp_path):
    assert check_log(write(tmp_path, CLEAN)) == 1
    assert main(["--log", str(tmp_path / "run.log")]) == 0


def test_transient_fallback_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="Transient op"):
        check_log(write(tmp_path, FALLBACK.replace("Warning: source stepping failed\n", "")))
    assert main(["--log", str(write(tmp_path, FALLBACK))]) == 1


def test_failed_ac_point_fails(tmp_path):
    with pytest.raises(OperatingPointError):
        check_log(write(tmp_path, CLEAN + "AC operating point failed -\n"))


def test_missing_or_foreign_log_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="no simulator log"):
        check_log(tmp_path / "absent.log")
    with pytest.raises(OperatingPointError, match="not an ngspice log"):
        check_log(write(tmp_path, "garbled\x00text"))


def test_error_line_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="no such vector"):
        check_log(write(tmp_path, CLEAN + "Error: no such vector m_final\n"))


DIVIDER = """* divider
vsupply top 0 1
rupper top middle 1k
rlower middle 0 3k
.control
op
print v(middle)
.endc
.end
"""


def test_run_deck_returns_the_checked_log(tmp_path):
    log = run_deck(tmp_path, "divider", DIVIDER, timeout=60)
    assert "v(middle) = 7.500000e-01" in log


def test_run_deck_fails_on_a_broken_deck(tmp_path):
    broken = DIVIDER.replace("rlower middle 0 3k", "xabsent middle 0 absent_cell")
    with pytest.raises(OperatingPointError, match="broken.sp"):
        run_deck(tmp_path, "broken", broken, timeout=60)
