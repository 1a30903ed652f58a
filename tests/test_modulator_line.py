"""Known-answer cases for the 400 kHz line that benches/modulator.sp reads at the biquad input."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "modulator.sp"


def line_lines():
    text = BENCH.read_text()
    start = text.index("let window_held")
    end = text.index("\n", text.index("let line_uv"))
    return "\n".join(line for line in text[start:end].splitlines()
                     if not line.startswith(("meas tran source_charge", "let offset_uv", "meas tran input_mean",
                                             "let input_difference", "let mean_uv")))


def measure(sources, stop="130u", tmp_path=None):
    """The bench's own line measurement on modp and modn driven by the given sources."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    deck = f"""* line measurement on known waves
{sources}
rp modp 0 1meg
rn modn 0 1meg
.control
tran 10n {stop} 0 20n
{line_lines()}
print line_uv
.endc
.end
"""
    path = tmp_path / "line.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    match = re.search(r"^line_uv = (\S+)", result.stdout, re.M)
    return float(match.group(1)) if match else None


# a 400 kHz line beside a larger 200 kHz signal, odd harmonics and DC, split over both outputs
def waves(line_uv, phase_deg=40):
    return (f"vp modp 0 sin(2u {line_uv / 2}u 400k 0 0 {phase_deg}) \n"
            f"vn modn 0 sin(0 {-line_uv / 2}u 400k 0 0 {phase_deg})")


def test_known_line_reads_its_amplitude(tmp_path):
    assert measure(waves(3.0), tmp_path=tmp_path) == pytest.approx(3.0, rel=0.01)


def test_twice_the_line_reads_twice(tmp_path):
    assert measure(waves(6.0, phase_deg=-70), tmp_path=tmp_path) == pytest.approx(6.0, rel=0.01)


def test_the_signal_at_200_khz_and_its_odd_harmonics_read_nothing(tmp_path):
    sources = ("vp modp 0 sin(0 20u 200k)\n"
               "vn modn 0 sin(0 5u 600k)")
    assert measure(sources, tmp_path=tmp_path) == pytest.approx(0.0, abs=0.02)


def test_a_run_that_stops_short_of_the_window_reads_no_line(tmp_path):
    assert measure(waves(3.0), stop="100u", tmp_path=tmp_path) is None
