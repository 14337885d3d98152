"""Logic testbench in Verilator and reset test in Icarus, built and run in the run folder."""

import os
import pathlib
import re
import subprocess

from mislope import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
SOURCES = [LOGIC / name for name in
           ("mislope_logic.sv", "mislope_sequencer.sv", "mislope_counter.sv", "mislope_sync.sv")]
BENCH = LOGIC / "tb" / "mislope_logic_tb.sv"
RESET_TEST = LOGIC / "tb" / "mislope_reset_tb.sv"
TIMEOUT_S = 600

_COUNT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_counts(text, names):
    """Return {name: count} for lines 'name = N'; each name must appear once, as a whole number."""
    seen = {name: [] for name in names}
    for line in text.splitlines():
        match = _COUNT.match(line)
        if match and match.group(1) in seen:
            seen[match.group(1)].append(match.group(2))
    counts = {}
    for name, values in seen.items():
        if not values:
            raise measure.MeasureError(f"missing figure: {name}")
        if len(values) > 1:
            raise measure.MeasureError(f"{name} is printed {len(values)} times")
        if not values[0].isdigit():
            raise measure.MeasureError(f"{name} is not a whole number: {values[0]}")
        counts[name] = int(values[0])
    return counts


def run(command, log, cwd):
    """Run one tool with its output in a log; a failure or a time-out raises."""
    print("running " + " ".join(str(part) for part in command[:2]) + " ...", flush=True)
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise measure.MeasureError(f"{command[0]} did not finish within {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise measure.MeasureError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def run_bench(workdir):
    build = workdir / "verilator"
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-ZERODLY",
         "--top-module", "mislope_logic_tb", "-Mdir", build, BENCH, *SOURCES],
        workdir / "verilator_build.log", workdir)
    output = run([build / "Vmislope_logic_tb"], workdir / "logic_bench.log", workdir)
    return read_counts(output, ["failures", "checks"])


def run_reset_test(workdir):
    image = workdir / "reset_test.vvp"
    run(["iverilog", "-g2012", "-o", image, "-s", "mislope_reset_tb", RESET_TEST, *SOURCES],
        workdir / "iverilog.log", workdir)
    output = run(["vvp", "-n", image], workdir / "reset_test.log", workdir)
    return read_counts(output, ["unknown_outputs"])


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    print("logic testbench", flush=True)
    bench = run_bench(workdir)
    print("reset test", flush=True)
    reset = run_reset_test(workdir)

    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    measure.run_command(main, "logic")
