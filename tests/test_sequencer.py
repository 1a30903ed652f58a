import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_directed_cases_pass():
    vvp = ROOT / "build" / "rtl" / "directed.vvp"
    assert vvp.is_file(), "run make test, which compiles the directed bench"
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert any(line.endswith("0 failed") for line in lines), result.stdout
    assert not any(line.startswith("FAIL") for line in lines), result.stdout
