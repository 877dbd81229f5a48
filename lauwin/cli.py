"""The lauwin command."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

from lauwin import crossings, margin, model, montecarlo, moves, report, spice, study, window
from lauwin.progress import Progress, Relay


def model_rows(s: model.Scenario, g_cg: float, g_cs: float) -> list[tuple[str, float, str]]:
    point = model.Point(s, g_cg, g_cs)
    exact = point.nf_db
    eq9 = model.db10(model.noise_factor_eq9(s))
    return [
        ("g_mCG", g_cg * 1e3, "mS"),
        ("g_mCS", g_cs * 1e3, "mS"),
        ("g_mCS for cancellation", model.g_cs_cancel(s.r_cg, s.r_cs, s.r_s, s.r_b) * 1e3, "mS"),
        ("g_mCS by eq. (7)", model.g_cs_eq7(g_cg, s.r_cg, s.r_cs) * 1e3, "mS"),
        ("Z_in", point.z_in_ohm, "ohm"),
        ("G", point.gain_db, "dB"),
        ("G by eq. (8)", model.db20(model.gain_cancelled(s.r_cg, s.r_s)), "dB"),
        ("NF exact", exact, "dB"),
        ("NF by eq. (9)", eq9, "dB"),
        ("eq. (9) less exact", eq9 - exact, "dB"),
        ("CG channel share of F - 1", point.cg_noise_share, ""),
    ]


NGSPICE_FIGURES = {"Z_in": "zin_ohm", "G": "gain_db", "NF exact": "nf_db", "CG channel share of F - 1": "cg_share"}


def run_model(args) -> int:
    s = model.scenario(args.scenario, args.file)
    if args.open_rb:
        s = s.open_rb()
    for option, value in (("--gm-cg", args.gm_cg), ("--gm-cs", args.gm_cs)):
        if value is not None and not 0 < value < float("inf"):
            raise model.ModelError(f"{option} {value:g}: give a transconductance in mS above zero, "
                                   f"or leave {option} out for the designed value")
    g_cg = model.g_cg_match(s.r_s, s.r_b) if args.gm_cg is None else args.gm_cg * 1e-3
    g_cs = model.g_cs_cancel(s.r_cg, s.r_cs, s.r_s, s.r_b) if args.gm_cs is None else args.gm_cs * 1e-3
    simulated = {}
    if args.netlist:
        if args.gm_cg is not None or args.gm_cs is not None or args.open_rb:
            raise model.ModelError("--netlist sets its own values; give no --gm-cg, --gm-cs or --open-rb with it")
        with tempfile.TemporaryDirectory(prefix="lauwin-model-") as folder:
            simulated = spice.run(args.netlist, folder, tuple(NGSPICE_FIGURES.values()))
    r_b = "open" if s.r_b == float("inf") else f"{s.r_b:g}"
    print(f"scenario {s.name}: R_CG {s.r_cg:g}, R_CS {s.r_cs:g}, R_B {r_b}, R_S {s.r_s:g} ohm, gamma {s.gamma:g}")
    header = f"{'figure':<28}{'model':>12}" + (f"{'ngspice':>12}" if simulated else "") + "  unit"
    print(header)
    for name, value, unit in model_rows(s, g_cg, g_cs):
        line = f"{name:<28}{value:>12.4f}"
        if simulated:
            figure = NGSPICE_FIGURES.get(name)
            line += f"{simulated[figure]:>12.4f}" if figure else " " * 12
        print(f"{line}  {unit}".rstrip())
    return 0


def parse_vary(text: str) -> tuple[str, list[float]]:
    name, equals, values = text.partition("=")
    if not equals or not name.strip() or not values.strip():
        raise study.StudyError(f"--vary {text!r} is not NAME=V1,V2,...")
    name = name.strip()
    scaled = name in study.SCALED
    return name, [study.number(value.strip(), f"--vary {name}", scaled, current=name in study.CURRENTS)
                  for value in values.split(",")]


def counted_sweep(progress: Progress):
    """spice.sweep for window.run, with the points that each sweep resumes passed on to progress.

    window.run hands every sweep a callback of its own, which knows nothing of resumed points.
    """
    def sweep(*args, **options):
        if options.get("progress") is not None:
            options["progress"] = Relay(options["progress"], progress)
        return spice.sweep(*args, **options)
    return sweep


def run_window(args) -> int:
    if args.jobs is not None and args.jobs < 1:
        raise study.StudyError(f"-j {args.jobs}: at least one job")
    plan = study.read(args.study)
    spreads = None
    if args.spreads is not None:
        try:
            spreads = margin.read_spreads(args.spreads, plan.rows)
        except margin.MarginError as error:
            print(f"lauwin: --spreads {error}", file=sys.stderr)
            return 1
    if args.vary and len(args.vary) > 1:
        raise study.StudyError(f"--vary is given {len(args.vary)} times ({', '.join(args.vary)}), and a run moves "
                               "one scenario variable; run them one after another, or set all but one in [scenario]")
    if args.vary:
        name, values = parse_vary(args.vary[0])
        window.vary_settings(plan, name, values)

    # nothing is written before the study, the netlist and the folder pass
    plan.check_netlist()
    plan.claim(args.out)
    progress = Progress()
    sweep = counted_sweep(progress)
    if args.vary:
        settings, windows = window.vary(
            plan, name, values, sweep, jobs=args.jobs, folder=args.out, progress=progress,
            each=lambda value, result: report.write(result, args.out / f"{name}={value:g}", spreads))
        print(report.write_vary(name, values, settings, windows, args.out, spreads), end="")
        failed = sum(len(result.failures) for result in windows)
    else:
        result = window.run(plan, sweep, jobs=args.jobs, folder=args.out, progress=progress)
        print(report.write(result, args.out, spreads), end="")
        failed = len(result.failures)
    print(f"plots, CSV and report in {args.out}")
    if failed:
        runs = "run" if failed == 1 else "runs"
        print(f"lauwin: {failed} {runs} failed; the report lists them with their logs", file=sys.stderr)
        return 1
    return 0


def parse_range(text: str, option: str) -> tuple[float, float]:
    low, comma, high = text.partition(",")
    try:
        if not comma:
            raise ValueError
        low, high = float(low), float(high)
    except ValueError:
        raise window.WindowError(f"{option} {text!r} is not A,B") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise window.WindowError(f"{option} {text}: both ends must be finite")
    if low >= high:
        raise window.WindowError(f"{option} {text}: the lower end comes first, and the two must differ")
    return low, high


def run_plot(args) -> int:
    drawn = report.read_csv(args.csv)
    names = [corner.name for corner in drawn.study.corners]
    corner = None
    if args.corner is not None:
        if args.corner not in names:
            raise window.WindowError(f"--corner {args.corner}: {args.csv} has {', '.join(names)}")
        corner = names.index(args.corner)
    view = []
    for option, text, axis in (("--x-range", args.x_range, drawn.study.x), ("--y-range", args.y_range, drawn.study.y)):
        if text is None:
            view.append(None)
            continue
        low, high = parse_range(text, option)
        ends = sorted((axis.axis[0], axis.axis[-1]))
        if high <= ends[0] or low >= ends[1]:
            raise window.WindowError(f"{option} {text} {axis.unit} misses the grid's {axis.label}, "
                                     f"{ends[0]:g} to {ends[1]:g} {axis.unit}")
        view.append((low, high))
    out = args.out or args.csv.parent / f"plot_{args.corner or 'all'}.png"
    report.plot(drawn, out, corner, tuple(view))
    print(f"plot in {out}")
    return 0


def chosen_point(plan, args) -> dict[str, float]:
    """The point that --point or --pick names, or else the block's own sizes with the study's scenario."""
    if args.point is not None:
        return montecarlo.parse_point(plan, args.point)
    if args.pick is not None:
        return montecarlo.read_pick(plan, args.pick)
    return montecarlo.nominal_point(plan)


def run_mc(args) -> int:
    if args.jobs is not None and args.jobs < 1:
        raise study.StudyError(f"-j {args.jobs}: at least one job")
    plan = study.read(args.study)
    try:
        point = chosen_point(plan, args)
        montecarlo.count_checked(args.samples)
        plan.check_netlist()
        plan.claim(args.out)
        figures = montecarlo.samples(plan, point, args.samples, jobs=args.jobs, folder=args.out, process=args.process,
                                     progress=Progress("monte carlo", noun="samples"))
        print(montecarlo.write(plan, figures, args.out), end="")
    except montecarlo.MonteCarloError as error:
        print(f"lauwin: {error}", file=sys.stderr)
        return 1
    print(f"table and samples in {args.out}")
    return 0


def run_crossings(args) -> int:
    if args.jobs is not None and args.jobs < 1:
        raise study.StudyError(f"-j {args.jobs}: at least one job")
    plan = study.read(args.study)
    try:
        point = chosen_point(plan, args)
        plan.check_netlist()
        plan.claim(args.out)
        runs = crossings.run(plan, point, jobs=args.jobs or 1, folder=args.out,
                             progress=Progress("crossings", noun="runs"))
    except (montecarlo.MonteCarloError, crossings.CrossingError) as error:
        print(f"lauwin: {error}", file=sys.stderr)
        return 1
    command = "lauwin crossings " + " ".join(str(part) for part in args.argv)
    print(crossings.write(runs, args.out, command), end="")
    print(f"table and CSV in {args.out}")
    if runs.errors:
        print(f"lauwin: {len(runs.errors)} runs failed; the table lists them with their logs", file=sys.stderr)
        return 1
    return 0


def run_pick(args) -> int:
    if args.jobs is not None and args.jobs < 1:
        raise study.StudyError(f"-j {args.jobs}: at least one job")
    plan = study.read(args.study)
    plan.check_netlist()
    plan.claim(args.out)
    progress = Progress()
    result = window.run(plan, counted_sweep(progress), jobs=args.jobs, folder=args.out, progress=progress)
    sampled = Progress("monte carlo", noun="samples")

    def announce(number, where):
        sampled.label = f"monte carlo run {number}"
        print(f"Monte Carlo run {number}: {margin.SAMPLES} samples at {where}", file=sys.stderr, flush=True)

    try:
        chosen = margin.settle(result, jobs=args.jobs, folder=args.out / "mc", announce=announce, progress=sampled)
    except (margin.MarginError, montecarlo.MonteCarloError) as error:
        print(f"lauwin: {error}", file=sys.stderr)
        return 1
    print(margin.write(chosen, args.out), end="")
    print(f"report, plot and pick.toml in {args.out}")
    if chosen.pick is None:
        print("lauwin: no pick, the report says why", file=sys.stderr)
        return 1
    if result.failures:
        runs = "run" if len(result.failures) == 1 else "runs"
        print(f"lauwin: {len(result.failures)} window {runs} failed; lauwin window lists them with their logs",
              file=sys.stderr)
        return 1
    return 0


def run_moves(args) -> int:
    if args.jobs is not None and args.jobs < 1:
        raise study.StudyError(f"-j {args.jobs}: at least one job")
    try:
        plan = moves.read(args.moves)
        plan.study.check_netlist()
        plan.study.claim(args.out)
        progress = Progress()
        result = moves.run(plan, counted_sweep(progress), jobs=args.jobs, folder=args.out, progress=progress)
    except (moves.MovesError, margin.MarginError) as error:
        print(f"lauwin: {error}", file=sys.stderr)
        return 1
    print(moves.write(result, args.out, f"lauwin moves {args.moves}"), end="")
    print(f"moves.txt, moves.csv, final.toml and each window's report in {args.out}")
    failed = sum(len(step.window.failures) for step in result.steps)
    if failed:
        runs = "run" if failed == 1 else "runs"
        print(f"lauwin: {failed} {runs} failed; each window's report lists them with their logs", file=sys.stderr)
        return 1
    return 0


# what a rerun of each command finds stored in its --out folder
STORED = {"window": "points", "pick": "points and samples", "mc": "samples", "crossings": "runs",
          "moves": "points"}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="lauwin")
    commands = parser.add_subparsers(dest="command", required=True)
    model_parser = commands.add_parser("model", help="first-order figures of a scenario")
    model_parser.add_argument("--scenario", required=True, help="a scenario name, such as start or final")
    model_parser.add_argument("--file", default=model.SCENARIOS, type=Path, help="scenario file")
    model_parser.add_argument("--gm-cg", type=float, help="g_mCG in mS (default: the exact match)")
    model_parser.add_argument("--gm-cs", type=float, help="g_mCS in mS (default: the exact cancellation)")
    model_parser.add_argument("--open-rb", action="store_true", help="take R_B out")
    model_parser.add_argument("--netlist", type=Path, help="an ideal netlist to run beside the model")

    window_parser = commands.add_parser("window", help="the design window of a study")
    window_parser.add_argument("study", type=Path, help="study file, such as designs/lna/study.toml")
    window_parser.add_argument("-j", dest="jobs", type=int, help="ngspice processes at once (default: the number of cores)")
    window_parser.add_argument("--out", type=Path, default=Path("build/window"), help="output folder")
    window_parser.add_argument("--spreads", type=Path, metavar="SAMPLES_CSV",
                               help="a samples CSV of lauwin mc, to rank the rows in standard deviations")
    window_parser.add_argument("--vary", metavar="NAME=V1,V2,...", action="append",
                               help="run once per value of one scenario variable (a parameter, or R_CG, R_CS, "
                                    "R_B in ohms)")

    mc_parser = commands.add_parser("mc", help="Monte Carlo of a study at one point, with each row's yield")
    mc_parser.add_argument("study", type=Path, help="study file, such as designs/lna/study.toml")
    chosen = mc_parser.add_mutually_exclusive_group()
    chosen.add_argument("--point", metavar="NAME=VALUE,...", help="parameters that differ from lna.param")
    chosen.add_argument("--pick", type=Path, help="a pick.toml written by lauwin pick")
    mc_parser.add_argument("--samples", type=int, default=200, help="sample count, seeds 1 to N (default 200)")
    mc_parser.add_argument("--process", action="store_true", help="add the kit's process variation to the mismatch")
    mc_parser.add_argument("-j", dest="jobs", type=int,
                             help="ngspice processes at once (default: the number of cores)")
    mc_parser.add_argument("--out", type=Path, default=Path("build/mc"), help="output folder")

    pick_parser = commands.add_parser("pick", help="the operating point of a study's window by Monte Carlo margin")
    pick_parser.add_argument("study", type=Path, help="study file, such as designs/lna/study.toml")
    pick_parser.add_argument("-j", dest="jobs", type=int, help="ngspice processes at once (default: the number of cores)")
    pick_parser.add_argument("--out", type=Path, default=Path("build/window"), help="output folder")

    crossings_parser = commands.add_parser("crossings", help="every bench once at each corner and crossing")
    crossings_parser.add_argument("study", type=Path, help="study file that names a crossings file")
    chosen = crossings_parser.add_mutually_exclusive_group()
    chosen.add_argument("--point", metavar="NAME=VALUE,...", help="parameters that differ from lna.param")
    chosen.add_argument("--pick", type=Path, help="a pick.toml written by lauwin pick")
    crossings_parser.add_argument("-j", dest="jobs", type=int, help="ngspice processes at once (default 1)")
    crossings_parser.add_argument("--out", type=Path, default=Path("build/crossings"), help="output folder")

    moves_parser = commands.add_parser("moves", help="scenario moves one variable at a time, kept when the score grows")
    moves_parser.add_argument("moves", type=Path, help="moves file, such as designs/lna/moves.toml")
    moves_parser.add_argument("-j", dest="jobs", type=int, help="ngspice processes at once (default: the number of cores)")
    moves_parser.add_argument("--out", type=Path, default=Path("build/moves"), help="output folder")

    plot_parser = commands.add_parser("plot", help="redraw a window from its window.csv, running nothing")
    plot_parser.add_argument("csv", type=Path, help="a window.csv that lauwin window or lauwin moves wrote")
    plot_parser.add_argument("--corner", help="one corner's window (default: the intersection over the corners)")
    plot_parser.add_argument("--x-range", metavar="A,B", help="x axis from A to B in its own unit, A below B")
    plot_parser.add_argument("--y-range", metavar="C,D", help="y axis from C to D in its own unit, C below D")
    plot_parser.add_argument("--out", type=Path, help="PNG to write (default: plot_CORNER.png or plot_all.png "
                                                      "beside the CSV)")

    args = parser.parse_args(argv)
    args.argv = list(sys.argv[2:] if argv is None else argv[1:])
    try:
        if args.command == "window":
            return run_window(args)
        if args.command == "pick":
            return run_pick(args)
        if args.command == "mc":
            return run_mc(args)
        if args.command == "crossings":
            return run_crossings(args)
        if args.command == "moves":
            return run_moves(args)
        if args.command == "plot":
            return run_plot(args)
        return run_model(args)
    # OSError: a file that can't be read or written, such as an output in a folder that is a file
    except (model.ModelError, spice.SpiceError, study.StudyError, window.WindowError, OSError) as error:
        print(f"lauwin: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        # one line in place of the traceback, below the progress line on a terminal
        stored = STORED.get(args.command)
        line = "lauwin: interrupted"
        if stored:
            line += f"; a rerun with the same --out resumes from the {stored} already run"
        print(("\n" if sys.stderr.isatty() else "") + line, file=sys.stderr, flush=True)
        return 130


if __name__ == "__main__":
    sys.exit(main())
