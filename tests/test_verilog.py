# ----------------------------------------------------------------------
# test_verilog.py  Specify delays of the Verilog models
# ----------------------------------------------------------------------

import numpy
import pytest

from sidrift import verilog
from sidrift.characterisation.characterise import Arc, CellModel
from sidrift.characterisation.liberty import LibertyError

SOURCE = """`timescale 1ns / 1ps

module sd_inv (A, Y);
  input  A;
  output Y;

  assign Y = ~A;
endmodule
"""


def model(rise_centre=0.25, fall_centre=0.15):
    rise = numpy.arange(9.0).reshape(3, 3) / 100
    fall = numpy.arange(9.0).reshape(3, 3) / 200
    rise[1, 1], fall[1, 1] = rise_centre, fall_centre
    arc = Arc("A", "negative_unate", {}, {"cell_rise": rise, "cell_fall": fall})
    return CellModel("sd_inv", "!A", "Y", ["A"], "VDDL", "VDDL", ["VDDL", "VSS"], "VSS", [1, 2, 3], [1, 2, 3],
                     {"A": arc})


def test_specify_takes_the_grid_centre_rise_then_fall():
    text = verilog.with_specify(SOURCE, model())
    assert "    (A => Y) = (0.2500, 0.1500);" in text
    assert text.endswith("  endspecify\nendmodule\n")


def test_specify_is_replaced_not_repeated():
    once = verilog.with_specify(SOURCE, model())
    twice = verilog.with_specify(once, model(0.3, 0.2))
    assert twice.count("specify\n") == 2 and "(0.3000, 0.2000)" in twice


def test_foreign_specify_and_bad_delay_fail():
    with pytest.raises(LibertyError, match="did not write"):
        verilog.with_specify(SOURCE.replace("endmodule", "specify\nendspecify\nendmodule"), model())
    with pytest.raises(LibertyError, match="not positive"):
        verilog.with_specify(SOURCE, model(rise_centre=-0.01))
