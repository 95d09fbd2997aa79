# ----------------------------------------------------------------------
# verilog.py  Specify delays of the Verilog models
# ----------------------------------------------------------------------

import re

from .characterisation.liberty import LibertyError

BEGIN = "  // specify: written by sidrift.verilog from the unaged grid centre"


def centre(table):
    rows, columns = table.shape
    return float(table[rows // 2, columns // 2])


def specify(model):
    """Specify block: each path's rise and fall are the grid-centre cell_rise and cell_fall."""
    lines = [BEGIN, "  specify"]
    for pin, arc in model.arcs.items():
        rise, fall = centre(arc.tables["cell_rise"]), centre(arc.tables["cell_fall"])
        if rise <= 0 or fall <= 0:
            raise LibertyError(f"{model.name}: grid-centre delay of {pin} is not positive")
        lines.append(f"    ({pin} => {model.output}) = ({rise:.4f}, {fall:.4f});")
    lines.append("  endspecify")
    return lines


def with_specify(text, model):
    """The model's source with its specify block replaced by a fresh one."""
    text = re.sub(r"\n*" + re.escape(BEGIN) + r"\n  specify\n.*?\n  endspecify\n", "\n", text, flags=re.S)
    if "specify" in text:
        raise LibertyError(f"{model.name}: a specify block that sidrift.verilog did not write")
    if not text.rstrip().endswith("endmodule"):
        raise LibertyError(f"{model.name}: the model does not end with endmodule")
    body = text.rstrip()[:-len("endmodule")].rstrip("\n")
    return body + "\n\n" + "\n".join(specify(model)) + "\nendmodule\n"
