"""Known-answer cases for the two Tian probe forms used in benches/stability.sp."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"


def analytic_margin(second_pole_c):
    freq = np.logspace(1, 8, 400000)
    s = 2j * math.pi * freq
    pole1 = 1 / (2 * math.pi * 1e6 * 159.155e-12)
    pole2 = 1 / (2 * math.pi * 1e3 * second_pole_c)
    loop = 1000 / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[index]))


def run(deck, name, second_pole_c, tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    text = (CASES / deck).read_text().replace(".param c_second=159.155p", f".param c_second={second_pole_c}")
    path = tmp_path / deck
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    match = re.search(rf"^{name} = (\S+)", result.stdout, re.M)
    assert match, result.stdout[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("deck, name", [("tian_loop.sp", "pm_into_network"),
                                        ("tian_loop_driver.sp", "pm_driver")])
@pytest.mark.parametrize("second_pole_c", [159.155e-12, 15.9155e-12])
def test_probe_reads_the_known_margin(deck, name, second_pole_c, tmp_path):
    assert run(deck, name, second_pole_c, tmp_path) == pytest.approx(analytic_margin(second_pole_c), abs=0.5)


def test_margins_of_the_two_loops_differ():
    assert analytic_margin(15.9155e-12) - analytic_margin(159.155e-12) > 20
