import pytest

from measure.supply import macro_figures, supply_values
from measure.waves import WaveError

CHANNEL_LOG = """Circuit: * sicchop supply current of the channel
supply_idle_a = 1.2e-08
supply_active_a = 3.4e-05
supply_vdd_v = 1.2
"""

SEQUENCER_LOG = """supply_idle_a = 1.1e-07
supply_active_a = 2.0e-07
supply_vdd_v = 1.2
"""


def test_currents_of_channel_and_sequencer_add_up():
    figures = macro_figures(supply_values(CHANNEL_LOG), supply_values(SEQUENCER_LOG))
    assert figures["pd_ua"] == pytest.approx(0.122)
    assert figures["power_uw"] == pytest.approx((34e-6 + 0.2e-6) * 1.2 * 1e6)
    assert figures["sequencer_pd_na"] == pytest.approx(110)


def test_active_and_idle_are_not_swapped():
    figures = macro_figures(supply_values(CHANNEL_LOG), supply_values(SEQUENCER_LOG))
    assert figures["pd_ua"] < 1 < figures["power_uw"]


def test_missing_value_fails():
    with pytest.raises(WaveError):
        supply_values(CHANNEL_LOG.replace("supply_active_a = 3.4e-05\n", ""))


def test_garbled_value_fails():
    with pytest.raises(WaveError):
        supply_values(CHANNEL_LOG.replace("3.4e-05", "3.4e-05x"))


def test_value_printed_twice_fails():
    with pytest.raises(WaveError):
        supply_values(CHANNEL_LOG + "supply_idle_a = 1e-08\n")
