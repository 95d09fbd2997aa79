# ----------------------------------------------------------------------
# __init__.py  Inverter chain into each shifter, SPICE against STA
# ----------------------------------------------------------------------

# The functions chain, direct, crossing, gate and report share their names
# with modules of this package, and the package holds the functions. Reach
# such a module by a from-import of its names, never as an attribute.

# Stages in flow order

from .chain import (INVERTER, STAGES, LOAD_INPUTS, SLEW_INDEX, TOP, EDGES, OTHER, PathError, Stage, Chain, stage_of,
                    chain, logic_chain, shifters, corner_of, stresses, aged_texts, write_netlists)
from .direct import (WINDOW_NS, WINDOW_STAGE_NS, WINDOW_DOUBLINGS, SETTLED, TELESCOPE_SHARE, Direct, NotSettledError,
                     measure_names, deck, read_direct, direct)
from .timing import (HAND_SUM_NS, CELL_SUM_RANGE, table_sum, check_cell_sum, verilog, Timed, time_library,
                     check_hand_sum)
from .crossing import (PER_DECADE, GRID_FIRST, GRID_LAST, MARGIN, YEAR, GridTime, time_grid, mission_grid, finite,
                       Crossing, crossing, Span, span, resolved, duration, describe_crossing, describe_span)
from .gate import Comparison, compare, worst, worst_by_path, misses, path_bound
from .study import (ESTIMATES, GATED, STUDY_NS, PathResult, Study, mean, normalised, inverter_point, fit_left_out,
                    same_tables, prepare, simulate, method_b_libraries, time_all, check_direct, method_c, gate, run)
from .report import (curve_table, spans, CrossingRow, crossing_rows, crossing_table, gate_table, gate_lines,
                     error_lines, check_lines, report, write)
from . import logic
