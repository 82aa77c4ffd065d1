#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/tsense_ctrl.sv"

# figure printed, testbench
BENCHES = (
    ("failures", "benches/logic/tsense_ctrl_tb.sv"),
    ("unknown_outputs", "benches/logic/tsense_ctrl_reset_tb.sv"),
)


def read_summary(text, figure):
    lines = [line.strip() for line in text.splitlines() if line.startswith("summary:")]
    if len(lines) != 1:
        raise ValueError(f"expected one summary line, found {len(lines)}")
    match = re.fullmatch(rf"summary: checks=(\d+) {figure}=(\d+)", lines[0])
    if not match:
        raise ValueError(f"garbled summary line: {lines[0]!r}")
    if int(match[1]) == 0:
        raise ValueError("the testbench made no checks")
    return int(match[2])


def run_bench(figure, bench, folder):
    image = folder / (Path(bench).stem + ".vvp")
    log = folder / (Path(bench).stem + ".log")

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), RTL, bench], cwd=ROOT, capture_output=True,
                              text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise SystemExit(f"logic: compiling {bench} failed")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr)
        raise SystemExit(f"logic: {bench} stopped with exit code {result.returncode}, log in {log}")

    try:
        value = read_summary(result.stdout, figure)
    except ValueError as error:
        raise SystemExit(f"logic: {bench}: {error}, log in {log}")

    # the first misses go to the bench's own log, the rest stay in the testbench's
    misses = [line for line in result.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in misses[:20]:
        print(line)
    if len(misses) > 20:
        print(f"{len(misses) - 20} more in {log}")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # figures are printed only once both testbenches have run and been read
    values = [(figure, run_bench(figure, bench, folder)) for figure, bench in BENCHES]
    for figure, value in values:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
