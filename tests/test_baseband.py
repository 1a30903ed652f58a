import math

import numpy as np
import pytest

from measure import baseband
from measure.waves import WaveError

CHOP = 200e3
FREQ = np.logspace(5, math.log10(4e6), 200)

# demodulated gain of a flat, real response G: G times the sum over odd k up to 15 of 8/(pi k)^2
FLAT = sum(8 / (math.pi * k) ** 2 for k in range(1, 16, 2))


def phase(response):
    return {"frequency": FREQ, "response_re": np.real(response) * np.ones_like(FREQ),
            "response_im": np.imag(response) * np.ones_like(FREQ)}


def test_chopped_gain_of_a_flat_response():
    assert baseband.chopped_gain(phase(1000.0), phase(-1000.0), CHOP) == pytest.approx(1000 * FLAT, rel=1e-6)


def test_chopped_gain_takes_the_half_difference_of_the_phases():
    # a part common to both phases is not chopped and must drop out
    assert baseband.chopped_gain(phase(1300.0), phase(-700.0), CHOP) == pytest.approx(1000 * FLAT, rel=1e-6)


def test_chopped_gain_reads_only_the_in_phase_part():
    assert baseband.chopped_gain(phase(1000j + 500), phase(-1000j - 500), CHOP) == pytest.approx(500 * FLAT, rel=1e-6)


def test_swapped_phases_fail():
    with pytest.raises(WaveError, match="not positive"):
        baseband.chopped_gain(phase(-1000.0), phase(1000.0), CHOP)


def test_phases_on_different_sweeps_fail():
    shifted = phase(-1000.0)
    shifted["frequency"] = FREQ * 1.01
    with pytest.raises(WaveError, match="different frequencies"):
        baseband.chopped_gain(phase(1000.0), shifted, CHOP)


def test_offset_is_referred_with_its_sign():
    assert baseband.input_offset_uv(-1e-3, 1000.0) == pytest.approx(-1.0)
    assert baseband.input_offset_uv(0.4e-3, 100.0) == pytest.approx(4.0)


def test_output_offset_is_read_from_the_log():
    text = "Doing analysis\noutput_offset = -1.2e-04 from= 2.5e-04 to= 3e-04\nbaseband_output_v = -0.000123\n"
    assert baseband.output_offset(text) == pytest.approx(-123e-6)


@pytest.mark.parametrize("text", [
    "no figure here\n",
    "baseband_output_v = 1e-4\nbaseband_output_v = 2e-4\n",
    "baseband_output_v = abc\n",
    "baseband_output_v = nan\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(WaveError):
        baseband.output_offset(text)


def test_nominal_header_drops_every_mismatch_section():
    header = (".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n"
              ".lib /kit/cornerDIO.lib dio_ss\n.option seed=4\n")
    text = baseband.nominal(header)
    assert "mismatch" not in text
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text


def test_header_without_models_fails():
    with pytest.raises(WaveError, match="no library"):
        baseband.nominal(".option seed=1\n")
