"""Running the model's two block benches in a folder and reading what they wrote."""
import os
from pathlib import Path

from measure.noise import SPICEINIT
from measure.operating_point import run_deck
from measure.waves import WaveError, read_table
from model import decks
from model.chain import Settings, chain_figures


def gain_pin_from_env():
    gain_pin = int(float(os.environ.get("SIGNOFF_GAIN_PIN", "0")))
    if gain_pin not in (0, 1):
        raise WaveError(f"gain_pin is {gain_pin}, not 0 or 1")
    return gain_pin


def run_back(folder, header, netlist, pdk, gain_pin, settings, timeout):
    """Run the back bench in folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    return run_deck(folder, "back", decks.deck_text(
        decks.BACK, header=header, netlist=netlist, pdk=pdk, gain_pin=gain_pin, chop_hz=settings.chop_hz,
        stop=f"{settings.back_stop_s:g}", baseband_low=settings.baseband_hz * 0.99,
        baseband_high=settings.baseband_hz * 1.01), timeout)


def run_benches(folder, header, netlist, pdk, gain_pin, settings, timeout):
    """Run both benches in folder and return their tables and the held operating point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    common = dict(header=header, netlist=netlist, pdk=pdk, gain_pin=gain_pin, chop_hz=settings.chop_hz)
    run_deck(folder, "front", decks.deck_text(
        decks.FRONT, release_s=f"{settings.release_s:g}", release_end=f"{settings.release_s + 2e-9:g}",
        step_s=f"{settings.step_s:g}", step_end=f"{settings.step_s + 2e-9:g}",
        step_v=f"{settings.step_v:g}", stop=f"{settings.front_stop_s:g}", **common), timeout)
    back_log = run_back(folder, header, netlist, pdk, gain_pin, settings, timeout)
    return read_benches(folder, back_log)


def read_front(folder):
    """The tables that the front bench wrote in folder."""
    folder = Path(folder)
    return dict(
        front_ac=read_table(folder / "front_ac.txt", ["frequency", "mod_re", "mod_im", "bq_re", "bq_im"]),
        front_noise=read_table(folder / "front_noise.txt", ["frequency", "density"]),
        front_tran=read_table(folder / "front_tran.txt", ["time", "input_v", "mod_v", "bq_v", "chop_v"]),
    )


def read_back(folder, back_log):
    """The tables that the back bench wrote in folder, and the held operating point from its log."""
    folder = Path(folder)
    return dict(
        back_ac=read_table(folder / "back_ac.txt", ["frequency", "mfb_re", "mfb_im", "load_re", "load_im",
                                                     "dem_re", "dem_im", "out_re", "out_im"]),
        back_node=read_table(folder / "back_node.txt", ["frequency", "node_re", "node_im"]),
        back_noise=read_table(folder / "back_noise.txt", ["frequency", "density"]),
        back_baseband=read_table(folder / "back_baseband.txt", ["frequency", "density"]),
        back_tran=read_table(folder / "back_tran.txt", ["time", "dem_v", "chop_v"]),
        held=decks.echoed(back_log, ["held_dem_v", "held_out_v"]),
    )


def read_benches(folder, back_log):
    """The tables that both benches wrote in folder, and the held operating point."""
    return read_front(folder) | read_back(folder, back_log)


# figures repeated for GAIN high
GAIN_HIGH_FIGURES = {"gain_db": "gain_high_db", "offset_uv": "offset_gain_high_uv",
                     "baseband_offset_uv": "baseband_offset_gain_high_uv", "noise_nv": "noise_gain_high_nv"}


def model_run(folder, header, netlist, vdd, gain_pin, settings=None, timeout=600.0, gain_high_too=False):
    """The model's figures; its baseband response goes to response.txt in folder.

    With gain_high_too at GAIN low, the back bench runs once more at GAIN high in the subfolder
    gain_high, and the figures of GAIN_HIGH_FIGURES are added from it with the same front. The
    front bench holds the MFB stage only as the biquad's load, behind its source followers.
    """
    settings = settings or Settings()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    tables = run_benches(folder, header, netlist, pdk, gain_pin, settings, timeout)
    (freq, gain_db), figures = chain_figures(vdd=vdd, settings=settings, **tables)
    with (Path(folder) / "response.txt").open("w") as out:
        out.write("frequency gain_db\n")
        for f, g in zip(freq, gain_db):
            out.write(f"{f:.6e} {g:.6f}\n")
    if gain_high_too and gain_pin == 0:
        high = Path(folder) / "gain_high"
        back_log = run_back(high, header, netlist, pdk, 1, settings, timeout)
        _, high_figures = chain_figures(vdd=vdd, settings=settings, **(tables | read_back(high, back_log)))
        figures |= {name: high_figures[key] for key, name in GAIN_HIGH_FIGURES.items()}
    return figures


