"""Sequencer logic bench: the self-checking testbench and the reset test, run once in Icarus.

Anything that keeps a count from being read (a compile error, a crash, a time-out, a missing or
garbled line) fails the bench.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = [ROOT / "tests" / "rtl" / "sequencer_model.sv", ROOT / "tests" / "rtl" / "sequencer_bench.sv"]
RESET = [ROOT / "tests" / "rtl" / "sequencer_reset.sv"]
TIMEOUT_S = 300

COUNT_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class LogicBenchError(RuntimeError):
    pass


def read_counts(text, names):
    """Return the integer after each 'name = ' line; each name must appear exactly once."""
    counts = {}
    for line in text.splitlines():
        match = COUNT_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in counts:
            raise LogicBenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicBenchError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicBenchError("no count for " + ", ".join(missing))
    return counts


def compile_bench(sources, target):
    command = ["iverilog", "-g2012", "-o", str(target), str(RTL)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or not target.is_file():
        raise LogicBenchError(f"iverilog failed on {target.name}:\n{result.stdout}{result.stderr}")


def run_bench(vvp, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise LogicBenchError(f"vvp {vvp.name} exited with {result.returncode}:\n"
                              f"{result.stdout}{result.stderr}")
    return result.stdout


def measure(folder, bench_vvp=None, reset_vvp=None, plusargs=()):
    """Compile both testbenches into folder unless given, run them and return the counts."""
    folder.mkdir(parents=True, exist_ok=True)
    if bench_vvp is None:
        bench_vvp = folder / "sequencer_bench.vvp"
        compile_bench(BENCH, bench_vvp)
    if reset_vvp is None:
        reset_vvp = folder / "sequencer_reset.vvp"
        compile_bench(RESET, reset_vvp)

    bench_log = run_bench(bench_vvp, plusargs)
    (folder / "sequencer_bench.log").write_text(bench_log)
    reset_log = run_bench(reset_vvp)
    (folder / "sequencer_reset.log").write_text(reset_log)

    counts = read_counts(bench_log, ("checks", "failures"))
    counts.update(read_counts(reset_log, ("reset_unknowns",)))
    return counts, bench_log, reset_log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    args = parser.parse_args(argv)

    try:
        counts, bench_log, reset_log = measure(args.out)
    except (LogicBenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for line in (bench_log + reset_log).splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    print(f"failures = {counts['failures']}")
    print(f"checks = {counts['checks']}")
    print(f"reset_unknowns = {counts['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
