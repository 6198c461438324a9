#-------------------------------------------------------------------------------
# test_density_sections.py  netlist section reader of the density sweep
#-------------------------------------------------------------------------------
import os

import pytest

from density.density import netlist_section

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
with open(os.path.join(ROOT, "tests", "cases", "netlist_sections.spice")) as handle:
    TEXT = handle.read()


def test_input_network_lines_with_ground_and_continuation():
    assert netlist_section(TEXT, "input network") == [
        "XLIN     RFIN    0     0      coil    l=100p",
        "XTIN     RFIN    nb1     0      line    l=10p c=4f",
        "XFB1     nb1     B1               capfeed c=100f",
    ]


def test_section_without_its_ports_fails():
    with pytest.raises(ValueError, match="lacks RFIN, B1"):
        netlist_section(TEXT, "output network")


def test_missing_section_fails():
    with pytest.raises(ValueError, match="0 sections"):
        netlist_section(TEXT, "bias network")


def test_repeated_section_fails():
    with pytest.raises(ValueError, match="2 sections"):
        netlist_section(TEXT, "spare network")
