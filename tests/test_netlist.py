import pytest

from kokako import netlist
from kokako.measure import MeasureError

DECK = """title
.subckt pair c1 c2 b1 b2 e vss
xq1 c1 b1 e vss npn13G2 Nx=10
xq2 c2 b2 e vss npn13G2
+ Nx=10
xm1 e g vss vss sg13_lv_nmos w=1u l=0.13u
.ends pair
.subckt top vcc vss
xa ca cb ba bb em vss pair
xq3 vcc ba out vss npn13g2
.ends
xtop vcc 0 top
xq4 vcc b e 0 npn13G2
.control
xignored a b npn13G2
.endc
"""


def test_finds_every_device_with_hierarchical_nets():
    found = dict(netlist.find(DECK, "npn13G2", known=("sg13_lv_nmos",)))
    assert sorted(found) == ["xq4", "xtop.xa.xq1", "xtop.xa.xq2", "xtop.xq3"]
    assert found["xtop.xa.xq1"] == {"c": "xtop.ca", "b": "xtop.ba", "e": "xtop.em", "bn": "0"}
    assert found["xtop.xq3"]["c"] == "vcc"
    assert found["xtop.xq3"]["e"] == "xtop.out"
    assert found["xq4"]["e"] == "e"


def test_undefined_subcircuit_fails():
    with pytest.raises(MeasureError):
        netlist.find(DECK, "npn13G2")


def test_port_count_mismatch_fails():
    with pytest.raises(MeasureError):
        netlist.find(DECK.replace("xa ca cb ba bb em vss pair", "xa ca cb ba bb vss pair"),
                     "npn13G2", known=("sg13_lv_nmos",))


def test_unterminated_subckt_fails():
    with pytest.raises(MeasureError):
        netlist.parse(".subckt a x\nxq x y z 0 npn13G2\n")
