"""Fail a run whose DC operating point did not come from Newton or gmin stepping.

When Newton, gmin stepping and source stepping all fail, ngspice quietly takes a transient
operating point, which leaves high-impedance nodes and latches wherever the ramp left them, so
the small-signal figures that follow describe another circuit.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waves import WaveError

FALLBACKS = ("Transient op started", "source stepping failed", "DC solution failed",
             "AC operating point failed", "operating point could not be simulated")


class OperatingPointError(WaveError):
    pass


def check_log(path):
    """Number of operating points solved in the log; raises on any fallback or failure."""
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"{path}: no simulator log")
    text = path.read_text(errors="replace")
    if "Circuit:" not in text:
        raise OperatingPointError(f"{path}: not an ngspice log")
    error = re.search(r"^.*(rror|ERROR|Fatal).*$", text, re.M)
    if error:
        raise OperatingPointError(f"{path}: ngspice reported '{error.group(0).strip()}'")
    for marker in FALLBACKS:
        if marker in text:
            raise OperatingPointError(f"{path}: '{marker}': no true operating point")
    return text.count("Starting dynamic gmin stepping") + text.count("Initial Transient Solution")


def run_deck(folder, stem, text, timeout):
    """Write stem.sp into folder, run it in ngspice and return its log, checked as above."""
    deck = Path(folder) / f"{stem}.sp"
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise OperatingPointError(f"ngspice exited with {result.returncode} on {deck.name}; see {log}")
    check_log(log)
    return log.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", default=None, help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        check_log(log)
    except OperatingPointError as error:
        print(f"operating point: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
