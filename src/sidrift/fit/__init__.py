# ----------------------------------------------------------------------
# __init__.py  Method B: gate-level polynomial fit of ageing
# ----------------------------------------------------------------------

# Stages in flow order

from .settings import TABLES, KINDS, EDGES, FitError, Settings, Bounds, load, bounds, cell_class
from .draw import (DRAW_LIMIT, PRIMES, Reference, reference_device, Point, scoring_points, near, halton, span,
                   box_grid, design_size, design, training_points, check_points)
from .simulation import Run, Thresholds, Part, prepare, simulate
from .samples import (entries, aged_devices, leakage_states, capacitances, header, samples_path, write_runs,
                      read_runs)
from .ratios import Ratios, bernstein, AXIS_FLOOR, fit_ratios, check_covered
from .training import (Model, features, terms, capacitance_keys, train, evaluate_leakage,
                       evaluate_capacitance, evaluate)
from .scoring import (EVALUATIONS, method_a, study_power, Entry, largest, worst, compare, Leakage, worst_leakage,
                      Capacitance, worst_capacitance, compare_capacitance, Score, largest_change, fresh_corner, score)
from .reports import describe, score_table, error_table, report, pending_key, check_left_out, gate_summary
from .storage import (STORED_KEYS, RATIO_KEYS, SHARE_KINDS, configuration, sha256, Stored, stored, model_path,
                      read_stored)
from .library import Age, check_request, aged_model, probabilities_of, Fresh, fresh_library, fitted_library
