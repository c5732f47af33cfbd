# ============================================================================
# flow_bench.py -- OpenROAD flow of the conversion logic and its figures
# ============================================================================

import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DESIGN_DIR = ROOT / "flow" / "ribit_ctrl"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "ribit_ctrl"
CORES = 2
TIMEOUT_S = 900

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(RuntimeError):
    pass


# ============================================================================
# Report parsing
# ============================================================================

def parse_worst_slack(text):
    """Worst setup and hold slack in ns from one corner's timing report."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unreadable slack line {line!r}")
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"two worst {kind} slack lines")
        try:
            found[kind] = float(value)
        except ValueError as exc:
            raise FlowError(f"unreadable slack {value!r}") from exc
        if not math.isfinite(found[kind]):
            raise FlowError(f"no finite worst {kind} slack: {value!r}")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack in the report")
    return found["max"], found["min"]


def parse_constraint_warnings(text):
    """Lines that check_setup printed between its two markers: unclocked
    pins, unconstrained endpoints, loops and clock faults."""
    lines = text.splitlines()
    if lines.count("check_setup begin") != 1 or lines.count("check_setup end") != 1:
        raise FlowError("the report holds no single check_setup section")
    begin, end = lines.index("check_setup begin"), lines.index("check_setup end")
    if end < begin:
        raise FlowError("the check_setup section ends before it begins")
    return [line.strip() for line in lines[begin + 1:end] if line.strip()]


def parse_route_violations(text):
    """Violations left by the detailed router, from its log. The count is the
    last one that the router printed, and the router must have finished."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS_LINE.search(line)
        if not match or not re.fullmatch(r"\d+\.", match.group(1)):
            raise FlowError(f"unreadable violations line {line.strip()!r}")
        counts.append(int(match.group(1)[:-1]))
    if not counts:
        raise FlowError("the route log holds no violation count")
    if ROUTE_DONE not in text:
        raise FlowError("the detailed router did not finish")
    return counts[-1]


def worst_over_corners(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if set(slacks) != set(LIBERTY):
        raise FlowError(f"slack for corners {sorted(slacks)}, expected {sorted(LIBERTY)}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


# ============================================================================
# Flow
# ============================================================================

def folders(work):
    return {kind: work / kind / PLATFORM / DESIGN / "base" for kind in ("logs", "objects", "reports", "results")}


def run(command, log, env=None):
    with open(log, "w") as stream:
        try:
            proc = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                  env=env, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            raise FlowError(f"{command[0]} timed out after {TIMEOUT_S} s, see {log}") from exc
    if proc.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited {proc.returncode}, see {log}")


def run_flow(work):
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not (FLOW_HOME / "Makefile").exists():
        raise FlowError(f"no OpenROAD-flow-scripts at {FLOW_HOME}")

    for folder in folders(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"FLOW_HOME={FLOW_HOME}",
         f"DESIGN_CONFIG={DESIGN_DIR / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "finish"], work / "flow.log")

    paths = folders(work)
    slacks = {}
    for corner, liberty in LIBERTY.items():
        report = paths["reports"] / f"{DESIGN}_{corner}.rpt"
        env = dict(os.environ,
                   RIBIT_CORNER=corner,
                   RIBIT_LIB=str(FLOW_HOME / "platforms" / PLATFORM / "lib" / liberty),
                   RIBIT_RESULTS=str(paths["results"]))
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
             str(DESIGN_DIR / "corner_timing.tcl")], report, env)
        text = report.read_text()
        warnings = parse_constraint_warnings(text)
        if warnings:
            raise FlowError(f"constraint holes at {corner}: {' '.join(warnings)}")
        slacks[corner] = parse_worst_slack(text)

    route_log = paths["logs"] / "5_2_route.log"
    if not route_log.exists():
        raise FlowError(f"no route log at {route_log}")
    return slacks, parse_route_violations(route_log.read_text())


def main():
    start = time.monotonic()
    try:
        slacks, violations = run_flow(WORK)
        setup, hold = worst_over_corners(slacks)
    except (OSError, FlowError) as exc:
        print(f"flow bench: {exc}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"flow took {time.monotonic() - start:.0f} s of wall time and "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
