import subprocess
import sys

import pytest

from kokako import pex
from kokako.measure import MeasureError

CASES = "tests/cases"


def cell():
    with open(f"{CASES}/pex_cell.spice") as handle:
        return handle.read()


def elements(text):
    """name: (nodes and model, {parameter: text}) of every single-line element."""
    found = {}
    for line in text.splitlines():
        if line[:1] in ("X", "C"):
            words = line.split()
            found[words[0]] = ([word for word in words[1:] if "=" not in word],
                               dict(word.split("=") for word in words if "=" in word))
    return found


# VALUES

def test_values_are_exact():
    assert pex.engineering(3 * pex.value("4u")) == "12u"
    assert pex.engineering(pex.value("1.36p") + pex.value("0.76p") * 2) == "2.88p"
    assert pex.value("1e-15") == pex.value("1f")
    assert pex.value("0.13u") == pex.value("130n")
    assert pex.engineering(pex.value("2.5meg")) == "2.5meg"
    assert pex.engineering(pex.value("1.3942e-16")) == "139.42a"


@pytest.mark.parametrize("text", ["4uu", "u", "1.2.3", "4um", ""])
def test_unreadable_value_fails(text):
    with pytest.raises(MeasureError):
        pex.value(text)


# MERGING

def test_fingers_known_answer():
    merged, counts = pex.merge(cell())
    found = elements(merged)
    nodes, parameters = found["X0"]
    assert nodes == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    # X2 is listed source first, so its ad and pd belong to s; each net keeps its total over m
    assert parameters == {"w": "4u", "l": "0.13u", "m": "3", "ad": "6p", "pd": "10u",
                          "as": "12.6666667p", "ps": "16.6666667u", "pre_layout": "0"}
    assert "X2" not in found and "X3" not in found
    assert found["X7"][1]["l"] == "0.26u"
    assert counts == {"mos": (6, 3), "mim": (4, 3)}


def test_devices_with_ng_become_copies():
    nodes, parameters = elements(pex.merge(cell())[0])["X8"]
    assert nodes == ["o", "g", "vdd", "vdd", "sg13_lv_pmos"]
    assert (parameters["w"], parameters["ng"], parameters["m"]) == ("2u", "2", "2")
    assert (parameters["ad"], parameters["as"]) == ("500f", "900f")


def test_fingers_of_other_width_stay_apart():
    text = (".subckt two d g s b\nX0 d g s b sg13_lv_nmos w=4u l=0.13u ad=1p\n"
            "X1 d g s b sg13_lv_nmos w=2u l=0.13u ad=1p\n.ends\n")
    assert pex.merge(text)[0] == text


def test_mim_units_merge_with_plates_in_order():
    found = elements(pex.merge(cell())[0])
    assert found["X1"] == (["ct", "cb", "cap_cmim"], {"l": "5u", "w": "5u", "m": "3"})
    assert found["X5"][0] == ["cb", "ct", "cap_cmim"]
    assert found["X6"][1]["w"] == "2u"
    assert "X4" not in found


def test_other_lines_kept_exactly():
    text = cell()
    merged = pex.merge(text)[0]
    gone = ("X0 ", "X1 ", "X2 ", "X3 ", "X4 ", "X8 ", "X9 ", "+ w=4u")
    assert [line for line in merged.splitlines() if not line.startswith(gone)] == \
        [line for line in text.splitlines() if not line.startswith(gone)]
    assert "XQ1 c b e vss npn13g2 nx=10" in merged.splitlines()
    assert merged.splitlines()[1:3] == [".subckt pexcell d g s vss ct cb", "+ c b e o vdd"]


def test_merging_twice_changes_nothing():
    merged = pex.merge(cell())[0]
    assert pex.merge(merged)[0] == merged


def test_single_finger_line_untouched():
    text = ".subckt one d g s b\nX0 d g s b sg13_lv_nmos w=4.000u l=0.13u  ad=1p\n.ends\n"
    assert pex.merge(text)[0] == text


# FAILURES

@pytest.mark.parametrize("old, new", [
    ("as=7p ps=8u w=4u l=0.13u pre_layout=0", "as=7p ps=8u w=4u l=0.13u pre_layout=1"),
    ("X5 cb ct", "M5 cb ct"),
    ("X5 cb ct cap_cmim l=5u w=5u", "X5 cb ct cap_cmim l=5u"),
    ("Cw3 o vdd 1e-15", "Cw3 o vdd"),
    ("Cw3 o vdd 1e-15", "Cw3 o vdd 1e-15 $ trim"),
    ("* pexcell,", "+ pexcell,"),
    ("X7 d g s vss sg13_lv_nmos ad=1p", "X7 d g s sg13_lv_nmos ad=1p"),
    ("X8 o g vdd vdd sg13_lv_pmos ad=0.5p pd=3u", "X8 o g vdd vdd sg13_lv_pmos ad=0.5p"),
])
def test_garbled_netlist_fails(old, new):
    text = cell()
    assert old in text
    with pytest.raises(MeasureError):
        pex.merge(text.replace(old, new, 1))


def test_netlist_with_no_subckt_fails():
    body = [line for line in cell().splitlines() if not line.startswith((".subckt", ".ends", "+ c b e"))]
    with pytest.raises(MeasureError):
        pex.merge("\n".join(body))


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "kokako.pex", *arguments], capture_output=True, text=True)


def test_command_writes_the_merged_netlist(tmp_path):
    out = tmp_path / "merged.spice"
    result = command(f"{CASES}/pex_cell.spice", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == pex.merge(cell())[0]


@pytest.mark.parametrize("name", ["pex_garbled.spice", "pex_missing.spice"])
def test_command_fails_on_bad_input(name, tmp_path):
    out = tmp_path / "merged.spice"
    result = command(f"{CASES}/{name}", str(out))
    assert result.returncode == 1
    assert result.stderr.startswith("pex: ")
    assert not out.exists()
