"""Supply current of the macro in power-down and running: the channel, then its sequencer as kit cells.

In the channel the sequencer runs in d_cosim and draws nothing, so its routed netlist of kit cells
runs in a deck of its own on the same pin waveforms, and its currents are added to the channel's.
Together in one deck the two took 14 minutes a corner, because every edge inside the cells
stepped the whole channel as well; apart they take about 4.
"""
import argparse
import os
import sys
from pathlib import Path

from measure.noise import SPICEINIT
from measure.operating_point import run_deck
from measure.waves import WaveError
from model.decks import STDCELLS, echoed

ROOT = Path(__file__).resolve().parents[1]

PINS = """vsupply vdd 0 pwl(0 0 10u {{vdd}})
vground vss 0 0

* pins through kit buffers: PD high from the supply ramp
vclock clock_ideal 0 pulse(0 {{vdd}} 0 2n 2n 2.498u 5u)
vpowerdown pd_ideal 0 pwl(0 0 10u {{vdd}} {release} {{vdd}} {release_end} 0)
vgain gain_ideal 0 0
xclock clk clock_ideal vdd vss sg13g2_buf_2
xpowerdown pd pd_ideal vdd vss sg13g2_buf_2
xgain gain gain_ideal vdd vss sg13g2_buf_2
"""

MEASURE = """.control
save i({source}) v(vdd)
tran 20n {stop} 0 {step}
meas tran idle avg i({source}) from={idle_from} to={release}
meas tran active avg i({source}) from={active_from} to={stop}
meas tran supply avg v(vdd) from={active_from} to={stop}
echo "supply_idle_a = $&idle"
echo "supply_active_a = $&active"
echo "supply_vdd_v = $&supply"
.endc
.end
"""

CHANNEL = """* sicchop supply current of the channel, sequencer in d_cosim
.include {header}
.include {netlist}
.include {stdcells}
.include channel.spice

""" + PINS + """
* detector model at rest
vreference ref_source 0 0.6
rreference ref_source ref 1k
rdetector ref inp 200k
cdetector inp ref 1p

* channel supply apart from the pin buffers
vchannel vdd channel_vdd 0
xchannel channel_vdd vss inp ref outp outn clk pd gain ready channel
cloadp outp 0 2p
cloadn outn 0 2p

""" + MEASURE.replace("{source}", "vchannel")

SEQUENCER = """* sicchop supply current of the routed sequencer, kit cells
.include {header}
.include {stdcells}
.include {sequencer}

* Inside the kit's flip-flops a clocked stack node floats between edges, and with no conductance
* there the transient stops with 'timestep too small'. Every node gets 1 TOhm to ground, which
* adds less than 1 nA to the measured currents at tt.
.option rshunt=1e12

""" + PINS + """
vsequencer vdd sequencer_vdd 0
xsequencer sequencer_vdd vss clk pd gain en rst chop gainq ready_cells sequencer

* the inverters that EN, RST, CHOP and GAINQ drive inside the cells, READY's output buffer
cload_en en 0 10f
cload_rst rst 0 20f
cload_chop chop 0 30f
cload_gainq gainq 0 10f
cload_ready ready_cells 0 5f

* pin wiring; without it the kit buffer's output on PD stopped the run with 'timestep too small'
cwire_clk clk 0 10f
cwire_pd pd 0 10f
cwire_gain gain 0 10f

""" + MEASURE.replace("{source}", "vsequencer")

# The channel needs 100 us for its bias and VCM to settle in power-down and 100 us to run after
# release; the cells settle at once, so their deck is shorter.
CHANNEL_TIMES = dict(release="100u", release_end="100.002u", idle_from="60u", active_from="200u",
                     stop="250u", step="50n")
SEQUENCER_TIMES = dict(release="40u", release_end="40.002u", idle_from="20u", active_from="60u",
                       stop="100u", step="200n")

NAMES = ["supply_idle_a", "supply_active_a", "supply_vdd_v"]


def supply_values(text):
    """The three figures that one deck echoes, in amperes and volts."""
    found = echoed(text, NAMES)
    if found["supply_vdd_v"] <= 0:
        raise WaveError("supply voltage not positive")
    return found


def macro_figures(channel, sequencer):
    """Power-down current and active power of the channel and its sequencer together.

    The decks measure the current that each draws from VDD through a zero-volt source placed from
    VDD to the block, so a drawn current reads positive.
    """
    idle = channel["supply_idle_a"] + sequencer["supply_idle_a"]
    active = channel["supply_active_a"] + sequencer["supply_active_a"]
    return {
        "pd_ua": idle * 1e6,
        "power_uw": active * channel["supply_vdd_v"] * 1e6,
        "sequencer_pd_na": sequencer["supply_idle_a"] * 1e9,
        "sequencer_active_na": sequencer["supply_active_a"] * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--timeout", type=float, default=1500.0)
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        sequencer = ROOT / "build" / "rtl" / "sequencer.spice"
        if not sequencer.is_file():
            raise WaveError(f"{sequencer} is missing; make all builds it")
        (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
        top = (ROOT / "spice" / "channel.spice").read_text().replace("$ROOT", str(ROOT))
        (folder / "channel.spice").write_text(top)
        stdcells = STDCELLS.format(pdk=pdk)

        channel = supply_values(run_deck(folder, "channel", CHANNEL.format(
            header=header, netlist=netlist, stdcells=stdcells, **CHANNEL_TIMES), args.timeout))
        cells = supply_values(run_deck(folder, "sequencer", SEQUENCER.format(
            header=header, stdcells=stdcells, sequencer=sequencer, **SEQUENCER_TIMES), args.timeout))
        figures = macro_figures(channel, cells)
    except (KeyError, WaveError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
