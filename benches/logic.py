#!/usr/bin/env python3
"""Runs the calibration logic's testbench and reset test in Icarus and prints their figures."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SECONDS = 600


class BenchError(Exception):
    pass


# A failed run's log is quoted without its figure lines, so that nothing reads a figure from it.
def quote(log, lines=20):
    kept = [line for line in log.splitlines() if not re.match(r"\s*\w+\s*=", line)]
    return "\n".join(kept[-lines:])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run_bench(rtl, bench, figure, work):
    for path in (rtl, bench):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")

    # the top module is named after its file
    top = bench.stem
    image = work / f"{top}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), str(rtl), str(bench)],
                              capture_output=True, text=True)
    (work / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{bench.name} does not compile:\n{quote(compiled.stdout + compiled.stderr)}")

    try:
        result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench.name} ran longer than {RUN_SECONDS} s")
    log = result.stdout + result.stderr
    (work / f"{top}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{bench.name} ended with status {result.returncode}:\n{quote(log)}")

    lines = re.findall(rf"^{figure}\b.*$", log, re.M)
    if len(lines) != 1:
        raise BenchError(f"{bench.name} printed {len(lines)} lines for {figure}, not one")
    value = re.fullmatch(rf"{figure} = (\d+)", lines[0].strip())
    if value is None:
        raise BenchError(f"{bench.name} printed an unreadable figure line: {lines[0]!r}")
    return int(value.group(1))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "huncasc_ctrl.sv")
    parser.add_argument("--bench", type=Path, default=ROOT / "benches" / "logic" / "huncasc_ctrl_tb.sv")
    parser.add_argument("--reset-bench", type=Path, default=ROOT / "benches" / "logic" / "huncasc_ctrl_reset_tb.sv")
    parser.add_argument("--work", type=Path, help="folder for the compiled benches and their logs")
    args = parser.parse_args(argv[1:])

    work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    with tempfile.TemporaryDirectory() as scratch:
        work = work or Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        try:
            failures = run_bench(args.rtl, args.bench, "failures", work)
            unknowns = run_bench(args.rtl, args.reset_bench, "reset_unknowns", work)
        except BenchError as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
