#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STAGES = "ihp-sg13g2/cal_sar/base"

# A slack this large is OpenSTA's infinity: nothing constrained the check.
UNCONSTRAINED_NS = 1e3


class FlowError(Exception):
    pass


# REPORT READERS

def read_slacks(path):
    """{corner: {check: slack in ns}} from the timing script's report."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error
    if not lines or lines[-1] != "end":
        raise FlowError(f"{path}: report is incomplete (no end line)")
    slacks = {}
    for line in lines[:-1]:
        match = re.fullmatch(r"slack\s+(\w+)\s+(\w+)\s+(\S+)", line)
        if not match:
            raise FlowError(f"{path}: unreadable line {line!r}")
        corner, check, text = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"{path}: unknown corner or check in {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: unreadable slack in {line!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{path}: {corner} {check} slack {text} is unconstrained or not finite")
        if check in slacks.get(corner, {}):
            raise FlowError(f"{path}: {corner} {check} slack given twice")
        slacks.setdefault(corner, {})[check] = value
    for corner in CORNERS:
        for check in CHECKS:
            if check not in slacks.get(corner, {}):
                raise FlowError(f"{path}: no {check} slack at the {corner} corner")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners."""
    return {check: min(slacks[corner][check] for corner in CORNERS) for check in CHECKS}


def route_violations(report_path, log_path):
    """Violations in the detailed router's report, checked against its log's last count.

    The router leaves an empty report when it ends clean, so the log's last count must
    agree before an empty report is read as zero.
    """
    try:
        with open(report_path) as handle:
            report = handle.read()
        with open(log_path) as handle:
            log = handle.read()
    except OSError as error:
        raise FlowError(f"{error.filename}: {error.strerror}") from error

    count = 0
    for line in report.splitlines():
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|bbox\s*=)", text):
            raise FlowError(f"{report_path}: unreadable line {text!r}")

    totals = re.findall(r"DRT-0199\]\s+Number of violations\s*=\s*(\d+)", log)
    if "DRT-0198] Complete detail routing" not in log or not totals:
        raise FlowError(f"{log_path}: the detailed router did not report its end")
    if int(totals[-1]) != count:
        raise FlowError(f"{report_path}: {count} violations listed, the router's log ends with {totals[-1]}")
    return count


# FLOW

def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        with open(log) as handle:
            tail = handle.readlines()[-20:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{command[0]} failed ({result.returncode}); see {log}")


def flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME does not name the flow's folder")
    orfs = os.path.join(work, "orfs")
    shutil.rmtree(orfs, ignore_errors=True)
    os.makedirs(orfs)

    start = time.time()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={orfs}",
         f"NUM_CORES={cores}", "finish"], os.path.join(work, "flow.log"))
    flow_seconds = time.time() - start

    results = os.path.join(orfs, "results", STAGES)
    library = os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib")
    timing = os.path.join(work, "timing.rpt")
    env = dict(os.environ, FLOW_RESULTS=results, FLOW_WORK=work, FLOW_SDC=os.path.join(FLOW, "constraint.sdc"),
               FLOW_TIMING=timing, FLOW_SLOW_LIB=os.path.join(library, LIBERTY["slow"]),
               FLOW_FAST_LIB=os.path.join(library, LIBERTY["fast"]),
               FLOW_RCX_RULES=os.path.join(flow_home, "platforms", "ihp-sg13g2", "rcx_patterns.rules"))
    if os.path.exists(timing):
        os.remove(timing)
    run(["openroad", "-no_init", "-exit", os.path.join(FLOW, "timing.tcl")],
        os.path.join(work, "timing.log"), env=env)

    slacks = read_slacks(timing)
    violations = route_violations(os.path.join(orfs, "reports", STAGES, "5_route_drc.rpt"),
                                  os.path.join(orfs, "logs", STAGES, "5_2_route.log"))
    return slacks, violations, flow_seconds


def main(argv):
    parser = argparse.ArgumentParser(description="cal_sar through the stock flow, timed at slow and fast")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    try:
        slacks, violations, seconds = flow(work, args.cores)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup slack {slacks[corner]['setup']:.4f} ns, hold slack {slacks[corner]['hold']:.4f} ns")
    print(f"flow run time: {seconds:.0f} s")
    worst = worst_slacks(slacks)
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
