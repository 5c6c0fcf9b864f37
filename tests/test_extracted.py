"""Strict reading of a Magic netlist"""

import pytest

from ember import extracted
from ember.extracted import ExtractedError

GOOD = """* a Magic netlist
.subckt cell A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.31u
+ l=0.13u
C0 A Y 0.5f
C1 Y VSS 2e-16
.ends
"""


def test_a_good_netlist_is_read():
    cards = extracted.read(GOOD, "good")
    assert (cards.cell, cards.ports) == ("cell", ["A", "Y", "VDD", "VSS"])
    [(_, card)] = cards.devices
    assert (card.name, card.model, card.parameters) == ("X0", "sg13_lv_nmos",
                                                        {"w": "0.31u", "l": "0.13u"})
    assert cards.capacitors == [("C0", "A", "Y", pytest.approx(0.5e-15)),
                                ("C1", "Y", "VSS", pytest.approx(2e-16))]


@pytest.mark.parametrize("change, said", [
    (("C0 A Y 0.5f", "C0 A Y 0.5q"), "cannot read the capacitance"),
    (("C0 A Y 0.5f", "C0 A Y -0.5f"), "negative"),
    (("C0 A Y 0.5f", "C0 A a 0.5f"), "one net"),
    (("C0 A Y 0.5f", "C0 A 0.5f"), "two nets and a value"),
    ((".ends\n", ".ends\nC2 A Y 1f\n"), "after .ends"),
    ((".subckt cell", "R0 A Y 1k\n.subckt cell"), "before .subckt"),
    ((".ends\n", ""), "truncated"),
    (("C1 Y VSS 2e-16", "Q1 Y VSS 2e-16"), "cannot read the line"),
    (("X0 Y A VSS VSS sg13_lv_nmos w=0.31u\n+ l=0.13u", "X0 Y A VSS"),
     "D G S B and a model"),
    (("w=0.31u", "w=0.31u w=0.4u"), "given twice"),
    (("w=0.31u", "w0.31u"), "cannot read 'w0.31u'"),
    (("C0 A Y 0.5f", "C0 A Y 1e999"), "not finite"),
])
def test_a_garbled_netlist_fails(change, said):
    with pytest.raises(ExtractedError, match=said):
        extracted.read(GOOD.replace(*change), "garbled")


def test_a_netlist_without_its_subcircuit_fails():
    with pytest.raises(ExtractedError, match="no .subckt"):
        extracted.read("* nothing\n", "empty")
