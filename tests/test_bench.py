import os
import re

import pytest

from kokako import bench
from kokako.measure import MeasureError

CASES = "tests/cases"
CELLS = f"{CASES}/probe_cells.spice"
ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": CELLS}


def deck_body():
    with open(f"{CASES}/probe_deck.sp") as handle:
        return handle.read().replace("$ROOT", os.getcwd())


# HBT PROBES

def test_netlist_follows_nested_includes():
    text = bench.deck_netlist(deck_body(), CELLS)
    for name in (".subckt pair", ".subckt top", ".subckt load", "xtop vcc 0 top"):
        assert name in text.lower()


def test_probes_known_answer():
    probes = bench.vce_probes(bench.deck_netlist(deck_body(), CELLS))
    devices = ["xtop_xa_xq1", "xtop_xa_xq2", "xtop_xm_xqd", "xload_xql"]
    assert probes["$VCE_NAMES"].split() == [f"{kind}_{name}" for name in devices for kind in ("vce", "ic")]
    lets = probes["$VCE_LETS"].splitlines()
    assert "let vce_xtop_xa_xq1 = v(xtop.ca) - v(xtop.em)" in lets
    assert "let vce_xtop_xm_xqd = v(vcc) - v(xtop.em)" in lets
    assert "let vce_xload_xql = v(lo) - 0" in lets
    assert "let ic_xtop_xa_xq2 = @q.xtop.xa.xq2.qnpn13g2[ic]" in lets
    assert "let ic_xload_xql = @q.xload.xql.qnpn13g2[ic]" in lets
    saved = probes["$VCE_NODES"].split()
    assert saved[:5] == sorted(["v(xtop.ca)", "v(xtop.cb)", "v(xtop.em)", "v(vcc)", "v(lo)"])
    assert saved[5:] == [f"@q.{name.replace('_', '.')}.qnpn13g2[ic]" for name in devices]


def test_probes_need_an_hbt():
    with pytest.raises(MeasureError):
        bench.vce_probes("xr a 0 0 rppd w=1u l=1u\n")


def test_probes_refuse_unknown_cell():
    with pytest.raises(MeasureError):
        bench.vce_probes("xq c b e 0 npn13G2\nxk a b mystery\n")


@pytest.mark.parametrize("device", ["npn13G2v", "npn13G2_5t", "pnpMPA"])
def test_probes_refuse_other_bipolar_devices(device):
    with pytest.raises(MeasureError):
        bench.vce_probes(f"xq c b e 0 npn13G2\nxo c b e 0 {device}\n")


def test_probes_refuse_clashing_names():
    text = """.subckt inner c
xq c b 0 0 npn13G2
.ends
.subckt outer c
xb c inner
.ends
xa_xb c1 inner
xa c2 outer
"""
    with pytest.raises(MeasureError):
        bench.vce_probes(text)


def test_missing_include_fails():
    with pytest.raises(MeasureError):
        bench.deck_netlist(".include /no/such/file.spice\n", CELLS)


def test_template_without_marker_fails():
    text = bench.deck_netlist(deck_body(), CELLS)
    with pytest.raises(MeasureError):
        bench.fill_probes(deck_body().replace("$VCE_LETS", ""), text)


def test_write_deck(tmp_path):
    path = tmp_path / "probe.sp"
    bench.write_deck(path, f"{CASES}/probe_deck.sp", ENV, {"bank": 8, "vtune": 0.6}, probes=True)
    lines = path.read_text().splitlines()
    assert lines[:4] == ["* probe_deck.sp at tt", ".include /kit/header.spice", f".include {CELLS}",
                         ".param bank=8 vtune=0.6"]
    text = "\n".join(lines)
    assert "$" not in text.replace("$ROOT", "")
    assert ("wrdata probe.txt lo vce_xtop_xa_xq1 ic_xtop_xa_xq1 vce_xtop_xa_xq2 ic_xtop_xa_xq2"
            " vce_xtop_xm_xqd ic_xtop_xm_xqd vce_xload_xql ic_xload_xql") in lines
    assert f".include {os.getcwd()}/tests/cases/probe_load.spice" in lines


def test_write_deck_without_probes_keeps_markers(tmp_path):
    path = tmp_path / "plain.sp"
    bench.write_deck(path, f"{CASES}/probe_deck.sp", ENV, {"bank": 0, "vtune": 0})
    assert "$VCE_NAMES" in path.read_text()


# NGSPICE LOG

@pytest.mark.parametrize("line", [
    "Error: no such vector vb",
    "ERROR: unknown subckt: x1 a b inductor",
    "error on line 12",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "simulation interrupted",
    "ngspice.c: simulation(s) aborted",
    "build/cal_sar.vvp: Unable to open input file.",
    "Instance: acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
])
def test_log_failure_finds_each_kind(line):
    text = f"Circuit: deck\nDoing analysis at TEMP = 27\n{line}\nTotal analysis time = 3\n"
    assert bench.log_failure(text)


def test_log_failure_passes_a_clean_log():
    text = ("Circuit: deck\nDoing analysis at TEMP = 27\nReducing trtol to 1 for xspice 'A' devices\n"
            "Total analysis time (seconds) = 59.2\nNo. of Data Rows : 5034\n")
    assert bench.log_failure(text) is None


def test_write_deck_fills_markers(tmp_path):
    path = tmp_path / "marked.sp"
    bench.write_deck(path, f"{CASES}/probe_deck.sp", ENV, {"bank": 0, "vtune": 0},
                     markers={"tran 1p 1n": "tran 1p 7n"})
    assert "tran 1p 7n" in path.read_text().splitlines()


def test_write_deck_refuses_a_missing_marker(tmp_path):
    with pytest.raises(MeasureError):
        bench.write_deck(tmp_path / "marked.sp", f"{CASES}/probe_deck.sp", ENV, {"bank": 0, "vtune": 0},
                         markers={"$TSTOP": "32n"})


def test_log_failure_finds_lost_logic():
    with open(f"{CASES}/cosim_missing_vvp.log") as handle:
        assert bench.log_failure(handle.read()) == "Unable to open input file"


# CO-SIMULATION INPUTS

def cosim_deck(folder, logic):
    with open(f"{CASES}/cosim_deck.sp") as handle:
        text = handle.read().replace("$LOGIC", logic)
    (folder / "logic.sp").write_text(text)
    return "logic.sp"


def test_cosim_files_known_answer():
    with open("benches/system.sp") as handle:
        text = handle.read().replace("$ROOT", "/project")
    assert bench.cosim_files(text) == ["/project/build/cal_sar.vvp"]


def test_cosim_files_join_continuations_and_skip_comments(tmp_path):
    deck = cosim_deck(tmp_path, "build/cal_sar.vvp")
    assert bench.cosim_files((tmp_path / deck).read_text()) == ["build/cal_sar.vvp"]


@pytest.mark.parametrize("model", [
    '.model cal_sar d_cosim simulation="ivlng" delay=50p',
    '.model cal_sar d_cosim simulation="ivlng" sim_args=[] delay=50p',
    '.model cal_sar d_cosim simulation="ivlng" sim_args=[""] delay=50p',
])
def test_cosim_files_refuse_garbled_sim_args(model):
    with pytest.raises(MeasureError):
        bench.cosim_files(f"title\n{model}\n.end\n")


def test_missing_logic_fails_before_ngspice(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: started.append(args))
    deck = cosim_deck(tmp_path, "build/cal_sar.vvp")
    with pytest.raises(MeasureError, match="build/cal_sar.vvp"):
        bench.run_ngspice(str(tmp_path), deck, "logic.log")
    assert not started


def test_present_logic_passes(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "cal_sar.vvp").write_text("#! vvp\n")
    bench.check_cosim_files(str(tmp_path), cosim_deck(tmp_path, "build/cal_sar.vvp"))
    bench.check_cosim_files(str(tmp_path), cosim_deck(tmp_path, str(tmp_path / "build" / "cal_sar.vvp")))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.check_cosim_files(str(tmp_path), "none.sp")


# KICKS

def kick_currents(deck):
    with open(deck) as handle:
        text = handle.read()
    found = re.findall(r"^Ik[pn]\s+\S+\s+\S+\s+pulse\(0\s+(\S+)\s+\S+\s+1p\s+1p\s+(\S+)\s+1\)", text, re.MULTILINE)
    assert len(found) == 2, deck
    return found


def test_chain_kicks_like_the_startup_and_system_benches():
    kicks = {deck: kick_currents(f"benches/{deck}.sp") for deck in ("startup", "chain", "system")}
    assert kicks["chain"] == kicks["startup"] == kicks["system"] == [("16u", "10p")] * 2
