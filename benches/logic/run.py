#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "conversion_control.sv"

# run name, top module, testbench
RUNS = [
    ("bench", "conversion_control_tb", "conversion_control_tb.sv"),
    ("reset", "reset_test", "reset_test.sv"),
]

MISMATCH = re.compile(r"mismatch in \S+ at .+")
FIGURE = re.compile(r"(checks|loads|failures) = (\d+)")
END = re.compile(r"end of (\w+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")


class BenchError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_run(folder, name, top, source):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-I", str(BENCHES), "-s", top, "-o", str(image),
               str(BENCHES / source), str(RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{name}: iverilog failed with status {result.returncode}\n"
                         f"{result.stdout}{result.stderr}")

    # icarus reports unsupported constructs as 'sorry' and may still build
    if "sorry" in result.stderr:
        raise BenchError(f"{name}: iverilog does not support the bench\n{result.stderr}")
    return image


def simulate(folder, name, image):
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True,
                            text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with status {result.returncode}")
    if result.stderr.strip():
        raise BenchError(f"{name}: vvp wrote to stderr\n{result.stderr}")
    return result.stdout.splitlines()


def parse(name, top, lines):
    mismatches = []
    figures = {}
    ended = False
    finished = False
    for line in lines:
        if finished:
            raise BenchError(f"{name}: line after $finish: {line!r}")
        if ended:
            if not FINISH.fullmatch(line):
                raise BenchError(f"{name}: unparsed line after the end marker: {line!r}")
            finished = True
            continue
        if MISMATCH.fullmatch(line):
            mismatches.append(line)
            continue
        match = FIGURE.fullmatch(line)
        if match:
            if match[1] in figures:
                raise BenchError(f"{name}: {match[1]} printed twice")
            figures[match[1]] = int(match[2])
            continue
        match = END.fullmatch(line)
        if match and match[1] == top:
            ended = True
            continue
        raise BenchError(f"{name}: unparsed line: {line!r}")

    if not ended:
        raise BenchError(f"{name}: no end marker, the simulation did not reach its end")
    missing = {"checks", "loads", "failures"} - figures.keys()
    if missing:
        raise BenchError(f"{name}: no {', '.join(sorted(missing))} printed")
    if figures["checks"] == 0:
        raise BenchError(f"{name}: no check was made")
    if len(mismatches) > figures["failures"] or bool(mismatches) != bool(figures["failures"]):
        raise BenchError(f"{name}: {len(mismatches)} mismatch lines disagree with "
                         f"failures = {figures['failures']}")
    return mismatches, figures


def main():
    folder = run_folder()
    results = []
    try:
        for name, top, source in RUNS:
            image = compile_run(folder, name, top, source)
            lines = simulate(folder, name, image)
            results.append((name, *parse(name, top, lines)))
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, mismatches, _ in results:
        for line in mismatches:
            print(f"{name}: {line}")
    for name, _, figures in results:
        print(f"{name}_checks = {figures['checks']}")
        print(f"{name}_failures = {figures['failures']}")
    print(f"failures = {sum(figures['failures'] for _, _, figures in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
