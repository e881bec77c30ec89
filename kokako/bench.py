"""Command benches that run one deck at one band edge of a corner, and the ngspice runner they share."""

import os
import re
import resource
import subprocess
import sys
import tomllib

from kokako import measure, netlist, post
from kokako.measure import MeasureError

EDGES = "benches/band_edges.toml"

# Kit subcircuits taken as leaves when a deck is searched for npn13G2. The kit's other
# bipolar devices are left out, so a deck that uses one fails instead of going unprobed.
KIT_CELLS = (
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh", "rparasitic", "cparasitic",
    "dantenna", "dpantenna", "ddnwpsub", "dpwdnw", "schottky_nbl1", "isolbox",
    "ntap1", "ptap1", "nmoscl_2", "nmoscl_4", "bondpad",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
)
PROBE_MARKERS = ("$VCE_NODES", "$VCE_LETS", "$VCE_NAMES")

# ngspice can exit 0 after a failed run, so its log decides too. A d_cosim model whose
# logic did not load only warns, and the run goes on with the logic dead.
FAILURE = re.compile(r"^\s*error|error:|simulation interrupted|simulation\(s\) aborted|timestep too small"
                     r"|unable to open input file|mismatched xspice/co-simulator \w+ counts",
                     re.IGNORECASE | re.MULTILINE)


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


def write_deck(path, template, env, params, probes=False, markers=None):
    """Write a deck from a template; with probes, vce_ and ic_ vectors for every npn13G2 in it."""
    root = os.getcwd()
    with open(template) as handle:
        body = handle.read().replace("$ROOT", root)
    body = fill_markers(body, markers or {}, template)
    if probes:
        body = fill_probes(body, deck_netlist(body, env["SIGNOFF_NETLIST"]))
    lines = [f"* {os.path.basename(template)} at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ".param " + " ".join(f"{name}={value}" for name, value in params.items())]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)


# HBT PROBES

def deck_netlist(body, cells):
    """The circuit a deck simulates: the cell netlist, every file the body includes, then the body."""
    texts, seen = [], set()

    def read(path):
        path = os.path.abspath(path)
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from error
        for name in included(text, os.path.dirname(path)):
            read(name)
        texts.append(text)

    read(cells)
    for name in included(body, os.getcwd()):
        read(name)
    return "\n".join(texts + [body])


def included(text, folder):
    names = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1).strip("'\"")
            names.append(name if os.path.isabs(name) else os.path.join(folder, name))
    return names


def vce_probes(text):
    """Saved vectors, let lines and vector names that give Vce and Ic of every npn13G2 in a deck.

    The kit's npn13G2 is a subcircuit around the VBIC instance Qnpn13G2, which ngspice
    names q.<path>.qnpn13g2 once flattened.
    """
    found = netlist.find(text, "npn13G2", known=KIT_CELLS)
    if not found:
        raise MeasureError("the deck holds no npn13G2")
    nodes, currents, lets, names = set(), [], [], []
    for path, ports in found:
        suffix = path.replace(".", "_")
        if "vce_" + suffix in names:
            raise MeasureError(f"two HBTs both map to the vector vce_{suffix}")
        terms = []
        for port in ("c", "e"):
            net = ports[port]
            if net == "0":
                terms.append("0")
            else:
                nodes.add(f"v({net})")
                terms.append(f"v({net})")
        current = f"@q.{path}.qnpn13g2[ic]"
        currents.append(current)
        names += ["vce_" + suffix, "ic_" + suffix]
        lets.append(f"let vce_{suffix} = {terms[0]} - {terms[1]}")
        lets.append(f"let ic_{suffix} = {current}")
    return {"$VCE_NODES": " ".join(sorted(nodes) + currents),
            "$VCE_LETS": "\n".join(lets),
            "$VCE_NAMES": " ".join(names)}


def fill_probes(body, text):
    missing = [marker for marker in PROBE_MARKERS if marker not in body]
    if missing:
        raise MeasureError(f"the template has no {', '.join(missing)}")
    return fill_markers(body, vce_probes(text), "the template")


def fill_markers(body, values, source):
    """Replace each marker by its value; every marker must stand in the body."""
    missing = [marker for marker in values if marker not in body]
    if missing:
        raise MeasureError(f"{source} has no {', '.join(missing)}")
    for marker, value in values.items():
        body = body.replace(marker, value)
    return body


# CO-SIMULATION INPUTS

def cosim_files(text):
    """Every file named in the sim_args of a d_cosim model in a deck."""
    files = []
    for line in netlist.logical_lines(text, lower=False):
        if not re.match(r"\s*\.model\s+\S+\s+d_cosim\b", line, re.IGNORECASE):
            continue
        match = re.search(r"\bsim_args\s*=\s*(\[[^\]]*\]|\S+)", line, re.IGNORECASE)
        if not match:
            raise MeasureError(f"d_cosim model without sim_args: {line.strip()}")
        names = re.findall(r'"([^"]*)"|([^\s"\[\]]+)', match.group(1))
        names = [quoted or bare for quoted, bare in names]
        if not names or not all(names):
            raise MeasureError(f"d_cosim model with unreadable sim_args: {line.strip()}")
        files += names
    return files


def check_cosim_files(folder, deck):
    """Fail before ngspice starts if a d_cosim model names a file that is not there."""
    try:
        with open(os.path.join(folder, deck)) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{deck}: {error.strerror}") from error
    missing = [name for name in cosim_files(text) if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise MeasureError(f"{deck}: no such d_cosim input: {', '.join(missing)}")


# NGSPICE

def run_ngspice(folder, deck, log):
    check_cosim_files(folder, deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{deck} in {folder}: ngspice CPU {cpu:.0f} s", file=sys.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {deck} (see {log})")
    with open(os.path.join(folder, log)) as handle:
        failure = log_failure(handle.read())
    if failure:
        raise MeasureError(f"ngspice reported '{failure}' on {deck} (see {log})")


def log_failure(text):
    """The first sign of a failed simulation in an ngspice log, or None."""
    match = FAILURE.search(text)
    return match.group(0).strip() if match else None


def main(argv):
    if len(argv) != 3 or argv[1] not in ("chain", "system"):
        print("usage: python3 -m kokako.bench chain|system EDGE", file=sys.stderr)
        return 2
    bench, edge = argv[1], argv[2]
    try:
        env = environment()
        vdd = float(env["SIGNOFF_VDD"])
        settings = {label: (bank, vtune) for label, bank, vtune in band_edges(env["SIGNOFF_CORNER"])}
        if edge not in settings:
            raise MeasureError(f"{EDGES} has no setting {edge} at {env['SIGNOFF_CORNER']}")
        bank, vtune = settings[edge]
        folder = os.path.join(env["SIGNOFF_DIR"], edge)
        os.makedirs(folder, exist_ok=True)
        params, markers = {"bank": bank, "vtune": vtune}, {}
        if bench == "system":
            timing = post.system_timing(post.logic_constants())
            params.update(t_en=post.SYSTEM_EN, t_clock=post.CLOCK_DELAY, period=post.CLOCK_PERIOD,
                          edge=post.EDGE)
            markers["$TSTOP"] = f"{timing['t_stop'] / 1e-9:.6g}n"
            print(f"calibration done by {timing['t_done'] / 1e-9:.4g} ns from the logic's constants,"
                  f" decision on clock {timing['decision_clock']} of each trial", file=sys.stderr)
        write_deck(os.path.join(folder, f"{bench}.sp"), f"benches/{bench}.sp", env, params,
                   probes=bench == "chain", markers=markers)
        run_ngspice(folder, f"{bench}.sp", f"{bench}.log")
        waves = measure.read_wrdata(os.path.join(folder, f"{bench}.txt"))
        print(f"{bench} at the {edge} band edge: bank {bank}, vtune {vtune:g} V", file=sys.stderr)
        if bench == "chain":
            figures = post.chain_figures(waves, vdd, t_en=post.T_EN)
        else:
            figures = post.system_figures(waves, vdd, t_done_expected=timing["t_done_limit"],
                                          decision_clock=timing["decision_clock"])
        post.print_figures(figures)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
