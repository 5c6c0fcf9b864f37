"""Latch datasheet: constraint tables"""

import pytest

from ember import kit
from ember.char import CharError, liberty
from ember.views import latch_sheet
from ember.views.sheet import KIT_LIBERTY


def library(timing):
    return liberty.parse(f"""library (test) {{
  cell (latch) {{
    pin (D) {{
      direction : input;
      {timing}
    }}
  }}
}}""")


SETUP = """timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (c3) {
          index_1 ("0.04, 0.2, 0.8");
          index_2 ("0.05, 0.3, 0.9");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }"""


def test_middle_takes_the_centre_of_a_three_by_three_table():
    print("setup table: middle point")
    value, point = latch_sheet.middle(library(SETUP), "latch", "D", "setup_falling",
                                      "rise_constraint")
    assert value == 5
    assert point == [0.2, 0.3]


def test_middle_keeps_the_axes_apart():
    print("setup table: a transposed copy gives the other middle value")
    transposed = SETUP.replace('"1, 2, 3", "4, 5, 6", "7, 8, 9"', '"1, 4, 7", "2, 5, 8", "3, 6, 9"')
    value, point = latch_sheet.middle(library(transposed.replace('"0.04, 0.2, 0.8"',
                                                                 '"0.04, 0.1, 0.8"')),
                                      "latch", "D", "setup_falling", "rise_constraint")
    assert value == 5 and point == [0.1, 0.3]


def test_middle_reads_a_one_dimensional_pulse_width():
    print("pulse width: one index")
    timing = """timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (c1) {
          index_1 ("0.04, 0.2, 0.8");
          values ("0.11, 0.13, 0.2");
        }
      }"""
    value, point = latch_sheet.middle(library(timing), "latch", "D", "min_pulse_width",
                                      "rise_constraint")
    assert value == 0.13 and point == [0.2]


def test_middle_refuses_a_table_of_the_wrong_shape():
    print("setup table: a row short")
    with pytest.raises(CharError, match="shape"):
        latch_sheet.middle(library(SETUP.replace('"7, 8, 9"', '"7, 8"')), "latch", "D",
                           "setup_falling", "rise_constraint")


def test_middle_refuses_a_missing_group_and_garbled_numbers():
    print("setup table: missing, then garbled")
    with pytest.raises(CharError, match="0 timing groups"):
        latch_sheet.middle(library(SETUP), "latch", "D", "hold_falling", "rise_constraint")
    with pytest.raises(CharError, match="numbers"):
        latch_sheet.middle(library(SETUP.replace('"4, 5, 6"', '"4, five, 6"')), "latch", "D",
                           "setup_falling", "rise_constraint")


def test_middle_of_the_kit_latch():
    print("kit Liberty: sg13g2_dlhq_1 setup of rising D")
    kit_library = liberty.read(kit.root() / KIT_LIBERTY)
    value, point = latch_sheet.middle(kit_library, "sg13g2_dlhq_1", "D", "setup_falling",
                                      "rise_constraint")
    # the kit's 4 x 4 table, row and column 2 (1.263 ns both)
    assert point == [1.263, 1.263]
    assert value == pytest.approx(0.256345)
