"""The model's DC gain against a transient of the whole channel core at the same corner.

The model (python3 -m model) runs in the subfolder model/ on the corner's nominal devices. The
transistor gain comes from spice/channel_core.spice at GAIN low with the detector model, EN,
RST, CHOP and GAINQ through kit buffers, +input then -input: each plateau is averaged over
whole chop periods just before the step and the end, and the gain is their difference over
twice the input. Prints gain_error_db, the model less the transistors.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

from measure.operating_point import run_deck
from measure.waves import WaveError, db, read_table, window_mean
from model.bench import SPICEINIT, model_run
from model.decks import STDCELLS

ROOT = Path(__file__).resolve().parents[1]

CHANNEL = """* sicchop agreement: channel core, GAIN low, +{input} V then -{input} V at {step}
.include {header}
.include {netlist}
.include {stdcells}
.include {core}

vsupply vdd 0 {{vdd}}
vground vss 0 0

* detector model
vreference ref_source 0 0.6
rreference ref_source ref 1k
vsignal signal ref pwl(0 {input} {step} {input} {step_end} -{input})
rdetector signal inp 200k
cdetector inp ref 1p

* digital pins through kit buffers, 2 ns edges; EN high and RST low from the operating point
vclock clock_ideal 0 pulse(0 {{vdd}} 0 2n 2n {high} {period})
venable enable_ideal 0 {{vdd}}
vreset reset_ideal 0 0
vgain gain_ideal 0 0
xclock chop clock_ideal vdd vss sg13g2_buf_2
xenable en enable_ideal vdd vss sg13g2_buf_2
xreset rst reset_ideal vdd vss sg13g2_buf_2
xgain gainq gain_ideal vdd vss sg13g2_buf_2

* DC hold on the biquad gates and the pseudo-resistor midpoints, as in the block benches
rhold_modp xcore.modp xcore.vcm 10g
rhold_modn xcore.modn xcore.vcm 10g
rhold_bp xcore.xmodulator.bp xcore.vcm 10g
rhold_bn xcore.xmodulator.bn xcore.vcm 10g

xcore vdd vss inp ref outp outn en rst chop gainq channel_core
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 20n {stop} 0 {max_step}
let out_v = v(outp) - v(outn)
wrdata channel_tran.txt out_v
.endc
.end
"""


def plateau_gain(table, input_v, step_s, stop_s, window_s):
    """Gain from the plateaus before the step and before the end, each averaged over window_s."""
    time, out = table["time"], table["out_v"]
    high = window_mean(time, out, step_s - window_s, step_s)
    low = window_mean(time, out, stop_s - window_s, stop_s)
    gain = (high - low) / (2.0 * input_v)
    if gain <= 0:
        raise WaveError(f"output polarity inverted: plateaus {high * 1e3:.3f} mV and {low * 1e3:.3f} mV")
    return gain, 0.5 * (high + low) / gain


def gain_error_db(model_db, transistor_db):
    return model_db - transistor_db


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--input-uv", type=float, default=50.0)
    parser.add_argument("--step-us", type=float, default=350.0)
    parser.add_argument("--window-us", type=float, default=50.0)
    parser.add_argument("--chop-khz", type=float, default=200.0)
    parser.add_argument("--max-step-ns", type=float, default=50.0)
    parser.add_argument("--timeout", type=float, default=1500.0)
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        period = 1e-3 / args.chop_khz
        if abs(args.window_us * 1e-6 / period - round(args.window_us * 1e-6 / period)) > 1e-6:
            raise WaveError("the averaging window must hold whole chop periods")
        model = model_run(folder / "model", header, netlist, vdd, gain_pin=0, timeout=args.timeout)

        step, stop, window = args.step_us * 1e-6, 2 * args.step_us * 1e-6, args.window_us * 1e-6
        (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
        run_deck(folder, "channel", CHANNEL.format(
            header=header, netlist=netlist, stdcells=STDCELLS.format(pdk=pdk),
            core=ROOT / "spice" / "channel_core.spice", input=f"{args.input_uv * 1e-6:g}",
            step=f"{step:g}", step_end=f"{step + 2e-9:g}", stop=f"{stop:g}",
            period=f"{period:g}", high=f"{period / 2 - 2e-9:g}",
            max_step=f"{args.max_step_ns * 1e-9:g}"), args.timeout)
        table = read_table(folder / "channel_tran.txt", ["time", "out_v"])
        gain, offset = plateau_gain(table, args.input_uv * 1e-6, step, stop, window)
        transistor_db = db(gain)
    except (WaveError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"model_gain_db = {model['gain_db']:.6g}")
    print(f"transistor_gain_db = {transistor_db:.6g}")
    print(f"transistor_offset_uv = {offset * 1e6:.6g}")
    print(f"gain_error_db = {gain_error_db(model['gain_db'], transistor_db):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
