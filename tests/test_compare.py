# ==========================================================================
# test_compare.py  netlist equivalence cases
# ==========================================================================

import pytest

from slicebias import blocks, prim
from slicebias.netlist.compare import NetlistError, compare, main

MIRROR = """\
.subckt cell d0 d1 g s b
XA d0 g s b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1
XB d1 g s b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1
XC inner g s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
XD inner d1 b b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
.ends cell
"""


def test_same_netlist_agrees():
    assert compare(MIRROR, MIRROR, "cell") == []


def test_renamed_inner_nets_and_reordered_instances_agree():
    lines = MIRROR.replace("inner", "n7").splitlines()
    other = "\n".join([lines[0], lines[4], lines[3], lines[2], lines[1], lines[5]]) + "\n"
    assert compare(MIRROR, other, "cell") == []


def test_continuation_lines_and_suffix_free_sizes_agree():
    other = MIRROR.replace("XA d0 g s b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 nf=1",
                           "XA d0 g s b sky130_fd_pr__pfet_g5v0d10v5\n+ w=4.0 l=8")
    assert compare(MIRROR, other, "cell") == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_width_just_over_one_percent_off_fails(order):
    other = MIRROR.replace("XA d0 g s b sky130_fd_pr__pfet_g5v0d10v5 w=4 ",
                           "XA d0 g s b sky130_fd_pr__pfet_g5v0d10v5 w=4.041 ")
    texts = [(MIRROR, other)[index] for index in order]
    assert compare(*texts, "cell")


def test_sizes_with_unit_suffixes_fail():
    other = MIRROR.replace("w=4 l=8", "w='4u' l='8u'")
    assert compare(MIRROR, other, "cell")


def test_two_swapped_terminals_fail():
    other = MIRROR.replace("XB d1 g s b", "XB g d1 s b")
    assert compare(MIRROR, other, "cell") == ["the devices are connected differently"]


def test_a_missing_device_fails():
    other = "\n".join(line for line in MIRROR.splitlines() if not line.startswith("XD")) + "\n"
    assert compare(MIRROR, other, "cell")


def test_a_moved_connection_fails():
    other = MIRROR.replace("XD inner d1 b b", "XD inner d0 b b")
    assert compare(MIRROR, other, "cell") == ["the devices are connected differently"]


def test_port_order_fails():
    other = MIRROR.replace(".subckt cell d0 d1 g s b", ".subckt cell d1 d0 g s b")
    assert compare(MIRROR, other, "cell")


@pytest.mark.parametrize("text", [
    "", "garbage line\n", ".subckt cell a b\nXA a b model w=1\n",
    ".subckt cell a\nXA a sky130_fd_pr__res_high_po w=one\n.ends cell\n",
    ".subckt cell a\nXA a b cell2 m=2\n.ends cell\n.subckt cell2 a b\nXR a b r w=1\n.ends cell2\n",
])
def test_unreadable_netlist_fails(text):
    with pytest.raises(NetlistError):
        compare(text, MIRROR, "cell")


def test_block_against_itself_after_flattening():
    text = blocks.ptat_ref().full_netlist()
    assert compare(text, text, "ptat_ref") == []
    halved = text.replace("res_high_po w=1.41 l=5.49", "res_high_po w=1.41 l=2.745", 1)
    assert compare(text, halved, "ptat_ref")


def test_command_line(tmp_path, capsys):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text(MIRROR)
    second.write_text(MIRROR.replace("w=2 l=8", "w=3 l=8", 1))
    assert main([str(first), str(first), "--top", "cell"]) == 0
    assert main([str(first), str(second), "--top", "cell"]) == 1
    assert main([str(first), str(tmp_path / "absent"), "--top", "cell"]) == 2
