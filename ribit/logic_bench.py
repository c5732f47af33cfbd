# ============================================================================
# logic_bench.py -- Icarus run of the conversion logic testbench
# ============================================================================

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [
    "rtl/ribit_ctrl.sv",
    "rtl/ribit_ripple_counter.sv",
    "rtl/ribit_clock_gate.sv",
    "benches/logic/tb_ribit_ctrl.sv",
]
FAILURES_LINE = re.compile(r"^\s*failures\s*=\s*(\S+)\s*$")


class LogicBenchError(RuntimeError):
    pass


def parse_failures(text):
    """Failure count from the testbench output, which must hold exactly one
    well-formed failures line."""
    values = []
    for line in text.splitlines():
        match = FAILURES_LINE.match(line)
        if match:
            values.append(match.group(1))
        elif line.strip().startswith("failures"):
            raise LogicBenchError(f"unreadable failures line: {line.strip()!r}")
    if not values:
        raise LogicBenchError("the testbench printed no failures line")
    if len(values) > 1:
        raise LogicBenchError(f"the testbench printed {len(values)} failures lines")
    if not values[0].isdigit():
        raise LogicBenchError(f"unreadable failure count {values[0]!r}")
    return int(values[0])


def compile_bench(build, extra=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")
    build.mkdir(parents=True, exist_ok=True)
    image = build / "tb_ribit_ctrl.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)]
    command += [str(ROOT / source) for source in SOURCES] + [str(source) for source in extra]
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0 or not image.exists():
        raise LogicBenchError(f"iverilog failed:\n{proc.stdout}{proc.stderr}")
    return image


def run_bench(build, timeout=600, extra=()):
    image = compile_bench(build, extra)
    try:
        proc = subprocess.run(["vvp", "-n", str(image)], cwd=build,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise LogicBenchError(f"vvp timed out after {timeout} s") from exc
    text = proc.stdout + proc.stderr
    (build / "tb_ribit_ctrl.log").write_text(text)
    if proc.returncode != 0:
        raise LogicBenchError(f"vvp exited {proc.returncode}:\n{text}")
    return parse_failures(text), text


def main():
    build = ROOT / "build" / "logic"
    try:
        failures, text = run_bench(build)
    except LogicBenchError as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if not FAILURES_LINE.match(line):
            print(line, file=sys.stderr)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
