import pytest

from measure.operating_point import OperatingPointError, check_log, main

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
