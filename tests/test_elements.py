import pytest

from huixt import elements as el

CELL = """* a cell with kit devices only
.subckt inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; continuation
XMN Y A VSS VSS SG13_LV_NMOS w = 1u l = 0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1 A Y VSS rppd w=0.5u l=2u b=0
XC1 Y VSS cap_cmim w=5u l=5u
XW1 Y VSS cparasitic c=2f $ 10 um route
.ends inv
.SUBCKT buf A Y VDD VSS
X1 A m VDD VSS inv
X2 m Y VDD VSS INV
.ENDS
"""


def test_kit_only_cell_counts_zero():
    assert el.ideal_elements(CELL) == 0


def test_each_ideal_element_counts_once():
    text = CELL.replace(".ends inv", "R1 A Y 1k\nC1 Y 0\n+ 1f\nB1 Y 0 V=V(A)\nVx A 0 0\n"
                                     "M1 Y A 0 0 nmos\nE1 Y 0 A 0 2\n.ends inv")
    c = el.count(text)
    assert len(c.ideal) == 6 and c.foreign == []
    assert el.ideal_elements(text) == 6


def test_unknown_subcircuit_instance_counts():
    text = CELL + "X9 a b behav_delay td=10p\nX10 a b VDD VSS buf\n"
    c = el.count(text)
    assert [l.split()[0] for l in c.foreign] == ["x9"]
    assert el.ideal_elements(text) == 1


def test_comments_and_control_blocks_are_not_elements():
    text = CELL + "* R9 a b 1k\n.control\nset x=1\nlet v = 2\n.endc\n.param vdd=1.2\n"
    assert el.ideal_elements(text) == 0


def test_params_keyword_and_braces():
    text = CELL + ".subckt res2 a b w=1u\nXR a b VSS rppd w={w} l={2*w} b=0\n.ends\nXq a b res2 params: w=2u\n"
    assert el.ideal_elements(text) == 0


@pytest.mark.parametrize("text", ["+ w=1u\n.subckt a x\n.ends\n",
                                  ".subckt a x\nXM x x x x sg13_lv_nmos\n",
                                  ".ends\n",
                                  "XM\n",
                                  ".subckt a x\n1x y z\n.ends\n",
                                  None])
def test_garbled_netlists_fail(text):
    with pytest.raises(el.NetlistError):
        el.count(text)
