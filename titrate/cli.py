# ============================================================================
# cli.py    the titrate command
# ============================================================================

import argparse
import sys
from pathlib import Path

from titrate import (benches, bias_loop, bias_study, mismatch, netlist, oscillation, sizer,
                     sleep_budget, stage_tables, tables, target)
from titrate.kit import KitError
from titrate.layout import block
from titrate.layout.primitives import LayoutError

ERRORS = (netlist.NetlistError, LayoutError, KitError, target.TargetError,
          tables.TableError, oscillation.OscillationError, bias_study.StudyError,
          sizer.SizerError, stage_tables.StageError, bias_loop.LoopError,
          benches.BenchError, mismatch.MismatchError)


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def write_views(arguments):
    for path in arguments.build(arguments.design, arguments.out):
        print(f"wrote {path}")
    return 0


def draw_pictures(arguments):
    for gds in arguments.gds:
        target = Path(arguments.out) / f"{Path(gds).stem}.png"
        print(f"wrote {block.picture(gds, target)}")
    return 0


def build_tables(arguments):
    tables.build(arguments.limits, arguments.folder, arguments.workers)
    return 0


def check(arguments):
    record = target.load(arguments.design)
    design = netlist.load_design(arguments.design)
    print(f"target: {arguments.design} holds {record.frequency / 1e6:g} MHz into "
          f"{record.load * 1e15:g} fF at {record.supply:g} V "
          f"({record.supply_min:g} to {record.supply_max:g} V), start-up "
          f"{record.startup * 1e6:g} us, sleep {record.sleep * 1e9:g} nA")

    tables.build(arguments.limits, arguments.folder, arguments.workers)
    supplies = (record.supply_min, record.supply, record.supply_max)
    results = oscillation.gain_table(design, arguments.limits, arguments.folder, supplies)

    needed = oscillation.required()
    print(f"stage gain at the switching point, five stages need "
          f"{oscillation.CRITICAL:.3f}, with margin {oscillation.MARGIN:g} {needed:.3f}")
    print(f"{'corner':8s} {'vdd':>5s} {'v_sw':>6s} {'i_stack':>8s} {'gain':>7s} {'margin':>7s}")
    for result in results:
        print(f"{result.corner:8s} {result.supply:5.2f} {result.vswitch:6.3f} "
              f"{result.current * 1e6:6.2f}uA {abs(result.gain):7.2f} "
              f"{abs(result.gain) / oscillation.CRITICAL:7.2f} "
              f"{'pass' if result.passed else 'FAIL'}")
    low = oscillation.worst(results)
    print(f"worst: {low.corner} at {low.supply:g} V, gain {abs(low.gain):.2f}")

    failed = [result for result in results if not result.passed]
    if failed:
        print(f"titrate: stage gain below {needed:.3f} at {len(failed)} of "
              f"{len(results)} points", file=sys.stderr)
        return 1
    return 0


def study_bias(arguments):
    design = netlist.load_design(arguments.design)
    candidate = bias_study.load_candidate(arguments.study, arguments.candidate, design)
    names = arguments.corners.split(",") if arguments.corners else None
    rows = bias_study.study(candidate, arguments.limits, arguments.folder, arguments.workers,
                            names=names)
    command = (f"titrate bias-study {arguments.design} {arguments.study} "
               f"{arguments.candidate}")
    if names:
        command += f" --corners {arguments.corners}"
    print()
    print(bias_study.markdown(candidate, rows, command))
    return 0


def check_bias(arguments):
    design = netlist.load_design(arguments.design)
    seeds = tuple(range(1, arguments.seeds + 1))
    found = bias_loop.check(design, arguments.limits, arguments.folder, arguments.workers,
                            seeds, progress=print)
    command = f"titrate bias-check {arguments.design}"
    if arguments.seeds != len(bias_loop.SEEDS):
        command += f" --seeds {arguments.seeds}"
    print()
    print(found.report(command))
    problems = found.failures()
    for problem in problems:
        print(f"titrate: {problem}", file=sys.stderr)
    return 1 if problems else 0


def bench_cost(arguments):
    design = netlist.load_design(arguments.design)
    corners = tables.corners(arguments.limits)
    names = arguments.bench or benches.NAMES
    found = benches.costs(design, corners, arguments.folder, names, progress=print)
    command = f"titrate bench-cost {arguments.design}"
    command += "".join(f" --bench {name}" for name in arguments.bench or ())
    print()
    print(benches.cost_table(found, command))
    return 0


def check_size(arguments):
    prediction, found = sizer.check(arguments.sized, arguments.limits, workers=arguments.workers)
    print()
    print(sizer.comparison_table(found, f"titrate size-check {arguments.sized}"))
    worst = max((entry.worst_error for entry in found), key=abs)
    drift = max((abs(entry.drift[1]) for entry in found))
    headroom = min(entry.headroom for entry in found)
    edge = max((100 * (entry.edge[0] / entry.edge[1] - 1) for entry in found), key=abs)
    print(f"worst prediction error {worst:+.1f} % (aim {sizer.AIM:g} %), worst simulated "
          f"drift {drift:.1f} %, least simulated headroom at {found[0].supplies[0]:g} V "
          f"{headroom * 1e3:.0f} mV, worst edge error {edge:+.1f} %")
    return 0 if abs(worst) <= sizer.AIM else 1


def check_mismatch(arguments):
    found = mismatch.check_file(arguments.sized, arguments.limits, arguments.folder,
                                arguments.workers, arguments.samples, arguments.group_samples,
                                arguments.bench)
    command = f"titrate mismatch-check {arguments.sized}"
    if arguments.samples != mismatch.SAMPLES:
        command += f" --samples {arguments.samples}"
    if arguments.group_samples:
        command += f" --group-samples {arguments.group_samples}"
    if arguments.bench != mismatch.BENCHES[0]:
        command += f" --bench {arguments.bench}"
    print()
    print(mismatch.report(found, command))
    if not found.inside():
        print(f"titrate: predicted spread {found.measured.sigma_pct:.2f} % lies outside the "
              f"samples' interval, {found.sampled.low:.2f} to {found.sampled.high:.2f} %",
              file=sys.stderr)
        return 1
    return 0


def size(arguments):
    sizer.size(arguments.design, arguments.out, arguments.limits, arguments.workers)
    return 0


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def shared_options(command):
    command.add_argument("--limits", default=str(tables.LIMITS),
                         help="limits file that lists the corners")
    command.add_argument("--workers", type=sleep_budget.whole_number,
                         default=tables.workers_default(), help="ngspice runs at once")


def parser():
    top = argparse.ArgumentParser(prog="titrate",
                                  description="sizes, draws and signs off the wake-up clock")
    commands = top.add_subparsers(dest="command", required=True)

    for name, build, about in (
        ("netlist", netlist.build, "write the cell netlists of a design"),
        ("layout",  block.build,   "draw the cell layouts of a design"),
    ):
        command = commands.add_parser(name, help=about)
        command.add_argument("design", help="design file, such as designs/wakeup_40mhz.sized.toml")
        command.add_argument("out", help="output folder")
        command.set_defaults(action=write_views, build=build)

    command = commands.add_parser("picture", help="draw a PNG of each cell layout")
    command.add_argument("gds", nargs="+", help="GDS files, such as build/gds/bias_core.gds")
    command.add_argument("--out", default="build/pictures", help="output folder")
    command.set_defaults(action=draw_pictures)

    for name, action, about in (
        ("tables", build_tables, "sweep the device tables at every corner"),
        ("check",  check,        "check the target and the five-stage gain"),
    ):
        command = commands.add_parser(name, help=about)
        if name == "check":
            command.add_argument("design", help="design file, such as designs/wakeup_40mhz.sized.toml")
        shared_options(command)
        command.add_argument("--folder", default=str(tables.FOLDER),
                             help="folder of the tables")
        command.set_defaults(action=action)
    command = commands.add_parser("bias-study", help="run one bias candidate of the study")
    command.add_argument("design", help="design file, such as designs/wakeup_40mhz.sized.toml")
    command.add_argument("study", help="study file, such as designs/bias_study.toml")
    command.add_argument("candidate", help="candidate name in the study file")
    shared_options(command)
    command.add_argument("--folder", default=str(bias_study.FOLDER),
                         help="folder of the runs")
    command.add_argument("--corners", default="",
                         help="comma-separated corner names, every corner when left out")
    command.set_defaults(action=study_bias)

    command = commands.add_parser("bias-check",
                                  help="loop gain, start-up and bias_ok of the bias core")
    command.add_argument("design", help="design file, such as designs/wakeup_40mhz.sized.toml")
    shared_options(command)
    command.add_argument("--folder", default=str(bias_loop.FOLDER), help="folder of the runs")
    command.add_argument("--seeds", type=sleep_budget.whole_number,
                         default=len(bias_loop.SEEDS),
                         help="mismatch samples at tt, seeds 1 to N")
    command.set_defaults(action=check_bias)

    command = commands.add_parser("bench-cost", help="time one run of each sign-off bench")
    command.add_argument("design", help="design file, such as designs/wakeup_40mhz.sized.toml")
    command.add_argument("--limits", default=str(tables.LIMITS),
                         help="limits file that lists the corners")
    command.add_argument("--folder", default=str(Path("build") / "bench_cost"),
                         help="folder of the runs")
    command.add_argument("--bench", action="append", choices=benches.NAMES,
                         help="one bench to time, every bench when left out")
    command.set_defaults(action=bench_cost)

    command = commands.add_parser("size", help="size a design for least supply current")
    command.add_argument("design", help="target file holding the [target] table alone, "
                                        "such as designs/wakeup_40mhz.toml")
    command.add_argument("--out", default="",
                         help="sized file, DESIGN with .sized.toml when left out")
    shared_options(command)
    command.set_defaults(action=size)

    command = commands.add_parser("size-check", help="compare a sized design with ngspice")
    command.add_argument("sized", help="sized file, such as designs/wakeup_40mhz.sized.toml")
    shared_options(command)
    command.set_defaults(action=check_size)

    command = commands.add_parser("mismatch-check",
                                  help="predicted frequency spread against mismatch samples")
    command.add_argument("sized", help="sized file, such as designs/wakeup_40mhz.sized.toml")
    shared_options(command)
    command.add_argument("--samples", type=sleep_budget.whole_number, default=mismatch.SAMPLES,
                         help="mismatch samples at tt, seeds 1 to N")
    command.add_argument("--group-samples", type=int, default=0,
                         help="samples of each group drawn alone, none when 0")
    command.add_argument("--bench", choices=mismatch.BENCHES, default=mismatch.BENCHES[0],
                         help="macro with its gate closed, or the run bench with the "
                              "controller")
    command.add_argument("--folder", default=str(mismatch.FOLDER), help="folder of the runs")
    command.set_defaults(action=check_mismatch)

    # The sleep budget keeps its own options, so its arguments pass through
    commands.add_parser("sleep-budget", add_help=False,
                        help="sum each device's sleep current, see titrate sleep-budget --help")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["sleep-budget"]:
        return sleep_budget.main(argv[1:])
    arguments = parser().parse_args(argv)
    try:
        return arguments.action(arguments)
    except ERRORS as error:
        print(f"titrate: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
