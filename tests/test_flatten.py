# The flattener of xschem netlists and its signature

import pytest

from obeyspec import flatten
from obeyspec.flatten import FlattenError

FLAT = """** flat
.subckt top vdd vss out
XM1 out g vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
XR1_0 out r1_1 vss rppd w=1u l=12u m=1 b=0
XR1_1 r1_1 r1_2 vss rppd w=1u l=12u m=1 b=0
XR1_2 r1_2 vss vss rppd w=1u l=6u m=1 b=0
XC1 g vss cap_cmim w=5u l=5u m=1
.ends
.end
"""

NESTED = """** nested
.subckt top vdd vss out
XM1 out g vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
XRES out vss
+ vss row
XC1 g vss cap_cmim w=5u l=5u m=1
.ends

* expanding symbol: row
.subckt row a b vss
*.PININFO a:B b:B vss:B
XR1_0 a net1 vss rppd w=1u l=12u m=1 b=0
XR1_1 net1 net2 vss rppd w=1u l=12u m=1 b=0
XR1_2 net2 b vss rppd w=1u l=6u m=1 b=0
.ends
"""


def test_a_nested_cell_flattens_to_the_flat_one(report):
    flat = flatten.netlist_signature(FLAT, "top")
    nested = flatten.netlist_signature(NESTED, "top")
    report(f"{sum(flat.values())} entries, the chain of three segments counted once")
    assert flat == nested
    assert sum(flat.values()) == 3


def test_nets_inside_an_instance_are_named_by_its_path():
    devices = flatten.flatten(NESTED, "top")
    assert [device.nets[:2] for device in devices if device.path.startswith("XRES/")] == [
        ("out", "XRES/net1"), ("XRES/net1", "XRES/net2"), ("XRES/net2", "vss")]


def test_a_chain_reads_the_same_from_either_end():
    reversed_chain = FLAT.replace("XR1_0 out r1_1", "XR1_0 r1_2 vss").replace(
        "XR1_2 r1_2 vss", "XR1_2 out r1_1")
    assert flatten.netlist_signature(reversed_chain, "top") != \
        flatten.netlist_signature(FLAT, "top"), "the segments keep their order"
    turned = FLAT.replace("XR1_0 out r1_1", "XR1_0 r1_1 out").replace(
        "XR1_2 r1_2 vss vss", "XR1_2 vss r1_2 vss")
    assert flatten.netlist_signature(turned, "top") == flatten.netlist_signature(FLAT, "top")


@pytest.mark.parametrize("change", [
    ("l=6u", "l=7u"),                              # a segment of another length
    ("XR1_1 r1_1 r1_2 vss", "XR1_1 r1_1 r1_2 vdd"),  # a segment's bulk on another net
    ("XC1 g vss", "XC1 vss g"),                    # a MIM turned over
    ("XM1 out g vdd vdd", "XM1 out g vdd out"),    # a bulk moved
    ("XR1_2 r1_2 vss vss", "XR1_2 r1_2 g vss"),    # a chain ended on another net
])
def test_a_changed_device_changes_the_signature(change):
    assert change[0] in FLAT
    assert flatten.netlist_signature(FLAT.replace(*change), "top") != \
        flatten.netlist_signature(FLAT, "top")


def test_an_extra_segment_changes_the_signature():
    longer = FLAT.replace("XR1_2 r1_2 vss", "XR1_3 r1_2 r1_3 vss rppd w=1u l=12u m=1 b=0\n"
                                             "XR1_2 r1_3 vss")
    assert flatten.netlist_signature(longer, "top") != flatten.netlist_signature(FLAT, "top")


def test_a_port_between_two_segments_is_kept_by_name():
    # out joins two segments and nothing else, but it is a port, so the chain breaks there
    text = """.subckt top out vss
XR1 vss out vss rppd w=1u l=1u m=1 b=0
XR2 out vss vss rppd w=1u l=1u m=1 b=0
.ends
"""
    entries = flatten.netlist_signature(text, "top")
    assert sum(entries.values()) == 2


@pytest.mark.parametrize("text, words", [
    ("", "no subcircuit top"),
    ("* only a comment\n", "no subcircuit top"),
    (FLAT.replace(".ends\n", ""), "top has no .ends"),
    (FLAT.replace("XC1 g vss cap_cmim w=5u l=5u m=1", "XC1"), "XC1 needs nets and a model"),
    (FLAT.replace("XC1 g vss cap_cmim w=5u", "XC1 g vss w=5u cap_cmim"),
     "XC1 has a parameter before its model"),
    (FLAT.replace("w=5u l=5u", "w= l=5u"), "garbled parameter 'w='"),
    (FLAT.replace("cap_cmim", "cap_nokit"), "calls cap_nokit, which is neither"),
    (FLAT.replace("XC1 g vss cap_cmim", "XC1 g vss vdd cap_cmim"),
     "joins 3 nets to cap_cmim, which has 2"),
    (NESTED.replace("XRES out vss\n+ vss row", "XRES out vss row"),
     "joins 2 nets to row, which has 3 ports"),
    (NESTED.replace("XRES out vss\n+ vss row", "XRES out vss vss row w=1u"),
     "passes parameters to row"),
    (FLAT.replace("XC1 g vss cap_cmim w=5u l=5u m=1", "C1 g vss 1p"), "C1 is neither"),
    (FLAT.replace(".ends\n.end", ".ends\n.ends\n.end"), ".ends outside a subcircuit"),
    (FLAT.replace("XC1", ".subckt inner a\nXC1"), ".subckt inside top"),
    (NESTED + NESTED.replace("** nested\n.subckt top", "** again\n.subckt other"),
     "row is defined twice"),
    ("+ w=1u\n" + FLAT, "continues nothing"),
    ("XC1 g vss cap_cmim w=5u l=5u m=1\n" + FLAT, "XC1 lies outside a subcircuit"),
    (NESTED.replace("*.PININFO a:B b:B vss:B", "XLOOP a b vss top"), "top calls itself"),
    (".subckt top a\n.ends\n", "top holds no device"),
])
def test_a_garbled_netlist_fails(text, words):
    with pytest.raises(FlattenError, match=words):
        flatten.netlist_signature(text, "top")


def test_a_loop_of_segments_on_no_other_net_fails():
    text = """.subckt top vss
XM1 vss vss vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XR1 n1 n2 vss rppd w=1u l=1u m=1 b=0
XR2 n2 n1 vss rppd w=1u l=1u m=1 b=0
.ends
"""
    with pytest.raises(FlattenError, match="loop of resistor segments"):
        flatten.netlist_signature(text, "top")
