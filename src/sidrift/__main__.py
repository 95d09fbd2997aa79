# ----------------------------------------------------------------------
# __main__.py  Command line of the characteriser
# ----------------------------------------------------------------------

import argparse
import logging
import os
import signal
import sys
from pathlib import Path

from . import bti, build, characterise, config, kit, liberty, logic, netlist, refine, spice, stress, study, sweep

log = logging.getLogger("sidrift")

ERRORS = (config.ConfigError, netlist.NetlistError, logic.LogicError, bti.ShiftError, kit.KitError,
          spice.SpiceError, sweep.SweepError, stress.StressError, characterise.CharacterisationError,
          study.StudyError, liberty.LibertyError, build.BuildError)


def workers(arguments):
    count = arguments.workers or int(os.environ.get("SIDRIFT_WORKERS", "0")) or None
    return spice.Workers(Path(arguments.out) / "run", count)


def chosen_corners(arguments, mission):
    names = arguments.corners or [corner.name for corner in mission.corners]
    return [mission.corner(name) for name in names]


def command_corners(arguments):
    mission = config.load(arguments.config)
    build.build(mission, chosen_corners(arguments, mission), arguments.out, workers(arguments),
                everything=not arguments.corners, figures=not arguments.no_figures)


def command_sweep(arguments):
    mission = config.load(arguments.config)
    library = build.Library.load(mission)
    pool = workers(arguments)
    keys = sorted({(sweep.Flavour.of(device), pair.vddl if device.body != "VDDH" else pair.vddh)
                   for cell in library.cells.values() for device in cell.devices for pair in mission.pairs},
                  key=lambda key: (key[0].model, key[0].params, key[1]))
    results = pool.map([lambda folder, key=key: sweep.check_shift(key[0], key[1], mission.ageing_temperature_c,
                                                                  mission, folder, arguments.shift)
                        for key in keys])
    folder = Path(arguments.out) / "results"
    folder.mkdir(parents=True, exist_ok=True)
    failed = 0
    with open(folder / "device_sweep.csv", "w") as handle:
        handle.write("device,vds_v,vth_fresh_v,vth_shifted_v,applied_v,measured_v,result\n")
        for (flavour, vstress), (fresh, shifted, measured, passed) in zip(keys, results):
            verdict = "pass" if passed else "FAIL"
            failed += not passed
            handle.write(f"{flavour.label},{vstress:g},{fresh:.5f},{shifted:.5f},{arguments.shift:.5f},"
                         f"{measured:.5f},{verdict}\n")
            print(f"{flavour.label:<45} |Vds| {vstress:4.2f} V  |Vth| {fresh:.4f} -> {shifted:.4f} V  "
                  f"shift {measured * 1e3:+8.3f} mV of {arguments.shift * 1e3:+.1f} mV  {verdict}")
    if failed:
        raise sweep.SweepError(f"{failed} device sweeps missed the applied shift by more than "
                               f"{sweep.SHIFT_TOLERANCE * 1e3:g} mV or took the wrong sign")


def command_refine(arguments):
    """Simulate every grid midpoint of built corners and compare with the table."""
    mission = config.load(arguments.config)
    library = build.Library.load(mission)
    corners = chosen_corners(arguments, mission)
    pool = workers(arguments)
    cells = arguments.cells or list(library.cells)
    keys = [(corner, cell) for corner in corners for cell in cells]

    def job(corner, cell, grid):
        path = (Path(arguments.out) / "aged" / corner.name / f"{cell}.spice").resolve()
        if not path.is_file():
            raise netlist.NetlistError(f"{path}: build the corner first")
        slews = mission.slews(cell) if grid else refine.midpoints(mission.slews(cell))
        loads = mission.loads_pf[cell] if grid else refine.midpoints(mission.loads_pf[cell])
        return lambda folder: characterise.characterise(
            library.cells[cell], library.functions[cell], path, build.conditions(mission, corner), slews, loads,
            mission.settle_ns, folder)

    grids = pool.map([job(corner, cell, True) for corner, cell in keys])
    mids = pool.map([job(corner, cell, False) for corner, cell in keys])
    folder = Path(arguments.out) / "results"
    folder.mkdir(parents=True, exist_ok=True)
    worst = 0.0
    with open(folder / "refine.csv", "w") as handle:
        handle.write("corner,cell,table,pin,slew_ns,load_pf,interpolated_ns,simulated_ns,share_of_bound\n")
        for (corner, cell), grid, mid in zip(keys, grids, mids):
            misses = refine.compare(grid, mid, arguments.percent, arguments.floor_ps * 1e-3)
            for miss in misses:
                handle.write(f"{corner.name},{cell},{miss.table},{miss.pin},{miss.slew:g},{miss.load:g},"
                             f"{miss.interpolated:.6g},{miss.simulated:.6g},{miss.ratio:.3f}\n")
            top = misses[0]
            worst = max(worst, top.ratio)
            print(f"{corner.name:<8} {cell:<9} worst {top.ratio:5.2f} of bound: {top.table} {top.pin} at "
                  f"slew {top.slew:g} ns, load {top.load:g} pF ({top.interpolated * 1e3:.1f} ps against "
                  f"{top.simulated * 1e3:.1f} ps)")
    print(f"worst midpoint error: {worst:.2f} of the bound")
    if worst > 1.0:
        raise characterise.CharacterisationError(
            "a grid midpoint misses the interpolation bound; add a point there (build/results/refine.csv)")


def stop(signum, frame):
    raise spice.Stopped(f"stopped by signal {signal.Signals(signum).name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sidrift", description="ageing-aware cell characteriser")
    parser.add_argument("--config", default="config/mission.toml", help="mission configuration")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--workers", type=int, default=0,
                        help="parallel ngspice runs (default: SIDRIFT_WORKERS, else every core)")
    commands = parser.add_subparsers(dest="command", required=True)

    corners_command = commands.add_parser("corners", help="aged netlists, Liberty and study figures of corners")
    corners_command.add_argument("corners", nargs="*", help="corner names such as lo_10y (default: every corner)")
    corners_command.add_argument("--no-figures", action="store_true",
                                 help="leave out the study's power runs and study tables")
    corners_command.set_defaults(run=command_corners)

    sweep_command = commands.add_parser("sweep", help="device sweep with a gate-series source of known value")
    sweep_command.add_argument("--shift", type=float, default=0.1, help="applied source in volts")
    sweep_command.set_defaults(run=command_sweep)

    refine_command = commands.add_parser("refine", help="interpolation error at every grid midpoint of built corners")
    refine_command.add_argument("corners", nargs="*", help="built corners (default: every corner)")
    refine_command.add_argument("--cells", nargs="*", default=None, help="cells to check (default: every cell)")
    refine_command.add_argument("--percent", type=float, default=5.0, help="relative bound in percent")
    refine_command.add_argument("--floor-ps", type=float, default=2.0, help="absolute bound in ps")
    refine_command.set_defaults(run=command_refine)
    arguments = parser.parse_args(argv)

    logging.basicConfig(level=logging.INFO, format="sidrift: %(message)s")
    signal.signal(signal.SIGTERM, stop)
    try:
        arguments.run(arguments)
    except ERRORS as error:
        log.error("%s", error)
        return 1
    except spice.Stopped as error:
        log.error("%s", error)
        return 128 + signal.SIGTERM
    return 0


if __name__ == "__main__":
    sys.exit(main())
