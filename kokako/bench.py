"""Command benches that run one deck at each tuning setting of a corner's band edges."""

import os
import subprocess
import sys
import tomllib

from kokako import measure, post
from kokako.measure import MeasureError

EDGES = "benches/band_edges.toml"


def band_edges(corner, path=EDGES):
    """The (label, bank, vtune) settings that put the output on the band edges at a corner."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from error
    if corner not in table:
        raise MeasureError(f"{path} has no settings for corner {corner}")
    settings = []
    for label, entry in table[corner].items():
        try:
            bank, vtune = int(entry["bank"]), float(entry["vtune"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{path}: {corner}.{label} needs a bank and a vtune") from error
        if not 0 <= bank <= 15:
            raise MeasureError(f"{path}: {corner}.{label} bank {bank} is not 0 to 15")
        settings.append((label, bank, vtune))
    if not settings:
        raise MeasureError(f"{path}: corner {corner} lists no setting")
    return settings


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def write_deck(path, template, env, params):
    root = os.getcwd()
    with open(template) as handle:
        body = handle.read()
    lines = [f"* {os.path.basename(template)} at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ".param " + " ".join(f"{name}={value}" for name, value in params.items())]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body.replace("$ROOT", root))


def run_ngspice(folder, deck, log):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {deck} (see {log})")
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    for marker in ("Error:", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            raise MeasureError(f"ngspice reported '{marker}' on {deck} (see {log})")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("chain", "system"):
        print("usage: python3 -m kokako.bench chain|system", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        env = environment()
        vdd = float(env["SIGNOFF_VDD"])
        for label, bank, vtune in band_edges(env["SIGNOFF_CORNER"]):
            folder = os.path.join(env["SIGNOFF_DIR"], label)
            os.makedirs(folder, exist_ok=True)
            write_deck(os.path.join(folder, f"{bench}.sp"), f"benches/{bench}.sp", env,
                       {"bank": bank, "vtune": vtune})
            run_ngspice(folder, f"{bench}.sp", f"{bench}.log")
            waves = measure.read_wrdata(os.path.join(folder, f"{bench}.txt"))
            if bench == "chain":
                figures = post.chain_figures(waves, vdd, t_en=post.T_EN)
            else:
                figures = post.system_figures(waves, t_done_expected=post.T_DONE_LIMIT)
            print(f"setting: {label} bank {bank} vtune {vtune:g} V")
            post.print_figures(figures)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
