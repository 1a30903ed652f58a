"""Sequencer logic bench: the testbench and reset test on the RTL, the testbench on the netlist.

Anything that keeps a count from being read (a compile error, a crash, a time-out, a missing or
garbled line, a missing netlist or cell model) fails the bench.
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
NETLIST = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sequencer" / "base" / "6_final.v"
CELL_MODELS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
               / "sg13g2_stdcell" / "verilog")
TIMEOUT_S = 300
MIN_GATE_CHECKS = 100

SPECIFY = re.compile(r"^[ \t]*specify\b.*?^[ \t]*endspecify\b[^\n]*\n", re.S | re.M)
DELAYED_WIRES = re.compile(r"^([ \t]*)wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", re.M)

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


def untimed_cells(text):
    """Return the kit's cell models without their specify blocks.

    Icarus rejects the kit's edge-sensitive ifnone paths, so we drop every specify block. The
    flops and latches read delayed_* copies of their pins that only $setuphold drives, so each
    one is tied straight to its pin.
    """
    text, blocks = SPECIFY.subn("", text)
    if blocks == 0:
        raise LogicBenchError("no specify block in the cell models")
    if re.search(r"\b(end)?specify\b", text):
        raise LogicBenchError("a specify block in the cell models was not removed")

    def tie(match):
        names = [name.strip() for name in match.group(2).split(",")]
        return match.group(0) + "".join(
            f"\n{match.group(1)}assign {name} = {name[len('delayed_'):]};" for name in names)

    text = DELAYED_WIRES.sub(tie, text)
    used = set(re.findall(r"\bdelayed_\w+", text))
    tied = set(re.findall(r"\bassign (delayed_\w+) =", text))
    if used - tied:
        raise LogicBenchError("delayed pins left undriven: " + ", ".join(sorted(used - tied)))
    return text


def compile_bench(sources, target, design=RTL):
    command = ["iverilog", "-g2012", "-o", str(target), str(design)] + [str(path) for path in sources]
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


def measure_gate(folder, netlist=None, cell_models=None, plusargs=()):
    """Run the testbench on the routed netlist with the kit's cell models, without delays."""
    netlist = netlist or NETLIST
    cell_models = cell_models or CELL_MODELS
    folder.mkdir(parents=True, exist_ok=True)
    cells, primitives = cell_models / "sg13g2_stdcell.v", cell_models / "sg13g2_udp.v"
    for path, what in ((netlist, "routed netlist"), (cells, "cell models"), (primitives, "cell primitives")):
        if not path.is_file():
            raise LogicBenchError(f"no {what} at {path}")

    untimed = folder / "sg13g2_stdcell_untimed.v"
    untimed.write_text(untimed_cells(cells.read_text()))
    gate_vvp = folder / "sequencer_gate.vvp"
    compile_bench([untimed, primitives] + BENCH, gate_vvp, design=netlist)

    gate_log = run_bench(gate_vvp, plusargs)
    (folder / "sequencer_gate.log").write_text(gate_log)
    counts = read_counts(gate_log, ("checks", "failures", "ready_pulses"))
    if counts["checks"] < MIN_GATE_CHECKS:
        raise LogicBenchError(f"the netlist run made only {counts['checks']} checks")
    return counts, gate_log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    args = parser.parse_args(argv)

    try:
        counts, bench_log, reset_log = measure(args.out)
        gate, gate_log = measure_gate(args.out)
    except (LogicBenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for line in (bench_log + reset_log).splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    for line in gate_log.splitlines():
        if line.startswith(("FAIL", "PULSE")):
            print("netlist", line)
    print(f"failures = {counts['failures']}")
    print(f"checks = {counts['checks']}")
    print(f"reset_unknowns = {counts['reset_unknowns']}")
    print(f"gate_failures = {gate['failures']}")
    print(f"gate_ready_pulses = {gate['ready_pulses']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
