#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "ingmir_decoder.sv", ROOT / "tests" / "logic" / "ingmir_decoder_tb.sv"]
TIME_LIMIT_S = 120

FAILURES_LINE = re.compile(r"failures = (\d+)")


class BenchError(Exception):
    pass


def read_failures(text):
    """Failed checks from a log that holds exactly one well-formed failures line."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("failures")]
    if not lines:
        raise BenchError("the bench printed no failures line")
    if len(lines) > 1:
        raise BenchError(f"the bench printed {len(lines)} failures lines")
    match = FAILURES_LINE.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled failures line: {lines[0]!r}")
    return int(match.group(1))


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {TIME_LIMIT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"missing source: {source}")

    # a stale image must not run if compilation fails
    image = folder / "ingmir_decoder_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
        folder, folder / "iverilog.log")
    output = run(["vvp", "-n", str(image)], folder, folder / "vvp.log")

    print(f"failures = {read_failures(output)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
