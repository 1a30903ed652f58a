"""Fail a bench whose ngspice log shows an error or no true operating point.

ngspice falls back to a transient ramp when Newton, gmin and source stepping all fail, and the
point it then reaches can leave a node floating or unsettled, so such a run has no figures.
"""
import argparse
import os
import re
import sys
from pathlib import Path

from measure.waves import WaveError


def check_log(text, name):
    if not text.strip():
        raise WaveError(f"{name}: the log is empty")
    if re.search(r"^\s*(Error|ERROR|Fatal)\b|rror:", text, re.M):
        raise WaveError(f"{name}: ngspice reported an error")
    if "Transient op" in text or "source stepping failed" in text:
        raise WaveError(f"{name}: no true operating point")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    path = Path(args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    try:
        if not path.is_file():
            raise WaveError(f"{path}: no such log")
        check_log(path.read_text(errors="replace"), path.name)
    except WaveError as error:
        print(f"oplog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
