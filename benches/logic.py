#!/usr/bin/env python3
"""Self-checking bench of cal_fsm in Verilator and its reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_fsm.sv"
BENCH = ROOT / "rtl" / "tb" / "cal_fsm_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "cal_fsm_reset_tb.sv"
TIMEOUT_S = 600


class LogicError(RuntimeError):
    """A build, a run or a summary that cannot give the figure."""


def summary_count(text, name, source):
    """The one line 'name = N' of a simulator's output, as a count."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if not lines:
        raise LogicError(f"{source}: no line '{name} = N'")
    if len(lines) > 1:
        raise LogicError(f"{source}: {len(lines)} lines of {name}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"{source}: unreadable line '{lines[0]}'")
    return int(match.group(1))


def run(command, folder, log):
    """Run one tool in folder, keep its output in log, and fail on a missing tool, an error or a time-out."""
    if shutil.which(command[0]) is None and not Path(command[0]).is_file():
        raise LogicError(f"{command[0]} is not installed")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {folder / log}\n{tail}")
    return result.stdout


def logic_bench(rtl, folder):
    """Failures of the self-checking bench around the behavioural channel."""
    objects = folder / "bench_obj"
    shutil.rmtree(objects, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-j", "2",
         "--top-module", "cal_fsm_tb", "--Mdir", str(objects), "-o", "cal_fsm_tb",
         str(rtl), str(BENCH)], folder, "bench_build.log")
    output = run([str(objects / "cal_fsm_tb")], folder, "bench.log")
    if summary_count(output, "calibrations", "logic bench") == 0:
        raise LogicError("logic bench: no calibration was checked")
    return summary_count(output, "failures", "logic bench")


def reset_test(rtl, folder):
    """Output bits still unknown after a reset with every other input unknown."""
    program = folder / "reset.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(program), "-s", "cal_fsm_reset_tb", str(rtl), str(RESET_BENCH)],
        folder, "reset_build.log")
    output = run(["vvp", "-n", str(program)], folder, "reset.log")
    return summary_count(output, "unknown_outputs", "reset test")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("part", nargs="?", choices=["all", "bench", "reset"], default="all")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--folder", type=Path, default=None, help="default: $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    folder = options.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print("logic: no $SIGNOFF_DIR and no --folder", file=sys.stderr)
        return 1
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = options.rtl.resolve()

    # both parts run before any figure is printed, so that a failed part voids the whole bench
    figures = {}
    try:
        if not rtl.is_file():
            raise LogicError(f"no design file {rtl}")
        if options.part in ("all", "bench"):
            figures["failures"] = logic_bench(rtl, folder)
        if options.part in ("all", "reset"):
            figures["unknown_outputs"] = reset_test(rtl, folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
