#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from kokako import post  # noqa: E402
from kokako.measure import MeasureError  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "cal_sar.sv")
MODEL = os.path.join(ROOT, "model", "lo_model.sv")
BENCH_TB = os.path.join(ROOT, "benches", "logic_bench_tb.sv")
RESET_TB = os.path.join(ROOT, "benches", "logic_reset_tb.sv")


class LogicError(Exception):
    pass


def read_count(text, name):
    """The count that a testbench prints as 'name = N', exactly once and on its last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    mentions = [line for line in lines if re.match(rf"{name}\s*=", line)]
    if not mentions:
        raise LogicError(f"no '{name} = N' line")
    if len(mentions) > 1:
        raise LogicError(f"'{name} =' printed {len(mentions)} times")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", mentions[0])
    if not match:
        raise LogicError(f"unreadable line {mentions[0]!r}")
    ending = [line for line in lines if "$finish called" not in line]
    if ending[-1] != mentions[0]:
        raise LogicError(f"'{name} =' is not the testbench's last line")
    return int(match.group(1))


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise LogicError(f"{os.path.basename(command[0])} failed ({result.returncode}); see {log}")
    return result.stdout


def simulate(work, label, sources, plusargs=()):
    image = os.path.join(work, f"{label}.vvp")
    if os.path.exists(image):
        os.remove(image)
    run(["iverilog", "-g2012", "-Wall", "-o", image, *sources], os.path.join(work, f"{label}.compile.log"))
    return run(["vvp", "-n", image, *plusargs], os.path.join(work, f"{label}.log"))


def synthesise(work):
    """Yosys's generic netlist of cal_sar, as the Makefile builds it, with a timescale for Icarus."""
    netlist = os.path.join(work, "cal_sar.synth.v")
    raw = os.path.join(work, "cal_sar.synth.raw.v")
    run(["yosys", "-q", "-p", f"read_slang {RTL}; synth -top cal_sar; check -assert; write_verilog -noattr {raw}"],
        os.path.join(work, "synth.log"))
    with open(raw) as source, open(netlist, "w") as target:
        target.write("`timescale 1ns / 1ps\n")
        target.write(source.read())
    return netlist


def bench(work):
    constants = post.logic_constants(RTL)
    plusargs = [f"+sync={constants['sync']}", f"+wait={constants['wait']}",
                f"+trial={constants['trial']}", f"+bits={constants['bits']}"]
    output = simulate(work, "logic_bench", [RTL, MODEL, BENCH_TB], plusargs)
    failures = read_count(output, "failures")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"failures = {failures}")


def reset(work):
    total = 0
    for label, design in (("rtl", RTL), ("netlist", synthesise(work))):
        output = simulate(work, f"logic_reset_{label}", [design, RESET_TB])
        count = read_count(output, "unknown_outputs")
        for line in output.splitlines():
            if re.match(r"unknown (gain|done)", line):
                print(f"{label}: {line}")
        print(f"{label}: {count} unknown outputs")
        total += count
    print(f"unknown_outputs = {total}")


def main(argv):
    parser = argparse.ArgumentParser(description="Icarus benches of cal_sar")
    parser.add_argument("bench", choices=("bench", "reset"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.work:
        print("logic: no work folder (SIGNOFF_DIR or --work)", file=sys.stderr)
        return 1
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    try:
        if args.bench == "bench":
            bench(work)
        else:
            reset(work)
    except (LogicError, MeasureError) as error:
        print(f"logic {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
