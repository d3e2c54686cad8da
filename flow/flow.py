import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"
THREADS = 2
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
ROUTE_METRIC = "detailedroute__route__drc_errors"
FIGURE = re.compile(r"^(setup|hold)_slack_ns (\S+)$", re.MULTILINE)
WARNING = re.compile(r"^(Warning|Error|\[WARNING|\[ERROR).*$", re.MULTILINE)


class FlowError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True, **options)
    if result.returncode:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def flow_variables(work, names):
    command = ["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if result.returncode or missing:
        raise FlowError(f"the flow's variables {', '.join(missing) or names} could not be read\n{result.stderr}")
    return {name: values[name].split() for name in names}


# REPORTS
def parse_violations(metrics, report):
    """Router violations from the route step's metrics, which the DRC report must agree with."""
    try:
        count = json.loads(metrics)[ROUTE_METRIC]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"no {ROUTE_METRIC} in the route metrics ({error})")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is {count!r}")
    listed = report.count("violation type:")
    if listed != count:
        raise FlowError(f"the route metrics give {count} violations and the DRC report lists {listed}")
    return count


def parse_timing(log, corner):
    """Worst setup and hold slack of one corner from the log of timing.tcl."""
    if f"\ncorner {corner}\n" not in f"\n{log}":
        raise FlowError(f"the timing log has no result for corner {corner}")
    warnings = WARNING.findall(log)
    if warnings:
        raise FlowError(f"timing at {corner} warned: {warnings[0]}")
    figures = FIGURE.findall(log)
    kinds = [kind for kind, _ in figures]
    if sorted(kinds) != ["hold", "setup"]:
        raise FlowError(f"the timing log at {corner} gives {kinds or 'no'} slack lines")
    slack = {}
    for kind, value in figures:
        try:
            slack[kind] = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack at {corner} is '{value}'")
        # OpenSTA gives a huge number when no path was timed
        if abs(slack[kind]) > 1e6:
            raise FlowError(f"no {kind} path was timed at {corner}")
    return slack


# STEPS
def build(work, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    run(command, log)


def time_corner(corner, libraries, results, folder):
    log = folder / f"timing_{corner}.log"
    environment = dict(os.environ, TIMING_CORNER=corner, TIMING_LIBS=" ".join(libraries),
                       TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / "constraint.sdc"))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")], log,
        env=environment)
    return parse_timing(log.read_text(), corner)


def draw(gds, png, folder):
    lyp = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "sky130hd.lyp"
    run(["klayout", "-zz", "-r", str(FLOW / "plot_layout.py"), "-rd", f"gds={gds}", "-rd", f"lyp={lyp}",
         "-rd", f"png={png}"], folder / "plot.log")
    if not png.is_file():
        raise FlowError(f"klayout wrote no {png}")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder = Path(parser.parse_args().folder).resolve()
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        missing += [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
        if missing:
            raise FlowError(f"missing {', '.join(missing)}")
        if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
            raise FlowError(f"{folder} lies among the sources; give a folder under build/ or elsewhere")

        # The work folder is emptied, because make would otherwise keep an old result.
        work = folder / "orfs"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        start = time.monotonic()
        build(work, folder / "flow.log")
        print(f"flow: the stock flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

        names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(work, names)
        results, logs, reports = (Path(variables[name][0]) for name in names[:3])

        violations = parse_violations(read_report(logs / "5_2_route.json"), read_report(reports / "5_route_drc.rpt"))
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        slack = {corner: time_corner(corner, variables[f"{corner.upper()}_LIB_FILES"], results, folder)
                 for corner in CORNERS}
        draw(results / "6_final.gds", folder / "layout.png", folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.3f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
