import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.run_logs import RunError, conditions, describe, errors, figures, point_folders, record_into_note  # noqa: E402

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "mullion_iq.limits.toml"
BALANCE_RANGE = (1, 62)  # codes, so that the search has a code on either side of balance
LOW_BAND_EDGE = 0.40e9
AC_LINE = re.compile(r"^code (\d+) balance (\S+) Hz design \S+ Hz phase (\S+)")

# FIGURES OF THE TABLE
# bench, figure, words, digits
FIGURES = [
    ("core_1g", "phase_error_deg", "phase error at 1.0 GHz (deg)", 3),
    ("core_1g", "swing_mv", "least swing at 1.0 GHz (mV)", 0),
    ("core_1g", "balance_code", "balance code at 1.0 GHz", 2),
    ("core_ac", "balance_code_low", "balance code at 0.40 GHz", 2),
    ("core_ac", "ac_phase_error_deg", "worst quadrature error by AC, 64 codes (deg)", 2),
    ("stability", "phase_margin_deg", "integrator phase margin (deg)", 1),
    ("detector", "sign_ok", "sign right in all three decisions", 0),
    ("detector", "q_first_mv", "difference, Q 0.2 dB stronger, first decision (mV)", 2),
    ("detector", "i_later_mv", "difference, I 0.2 dB stronger, later decision (mV)", 2),
    ("detector", "q_later_mv", "difference, Q 0.2 dB stronger, later decision (mV)", 2),
    ("detector", "residual_mv", "equal-input residual (mV)", 2),
    ("loop_433_ref", "irr_db", "image rejection at 433 MHz (dB)", 1),
    ("loop_433_ref", "settle_us", "calibration time (us)", 2),
    ("loop_433_ref", "code", "final code", 0),
    ("loop_433_ref", "best_ac_code", "best code by AC", 0),
]
BALANCE_FIGURES = {("core_1g", "balance_code"), ("core_ac", "balance_code_low")}


def limits(path=LIMITS):
    """{(bench, figure): (min, max)} of the specification's binding rows.

    A loop deck with the AC reference (BENCH_ref) is held to the limits of BENCH.
    """
    found = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        if row.get("stretch") or "." not in row.get("figure", ""):
            continue
        bench, figure = row["figure"].split(".", 1)
        low, high = found.get((bench, figure), (None, None))
        low = row["min"] if "min" in row and (low is None or row["min"] > low) else low
        high = row["max"] if "max" in row and (high is None or row["max"] < high) else high
        found[(bench, figure)] = (low, high)
        found[(f"{bench}_ref", figure)] = (low, high)
    for key in BALANCE_FIGURES:
        found[key] = BALANCE_RANGE
    return found


def balance_code(lines, frequency=LOW_BAND_EDGE):
    """The fractional code that balances at frequency, from core_ac's line for each code.

    -1 stands for a balance below code 0 and 64 for one above code 63, as core_1g prints them.
    """
    found = {}
    for line in lines:
        if match := AC_LINE.match(line.strip()):
            found[int(match[1])] = float(match[2])
    if sorted(found) != list(range(64)):
        raise RunError(f"core_ac printed a balance for {len(found)} of the 64 codes")
    balances = [found[code] for code in range(64)]
    if not all(math.isfinite(value) and value > 0 for value in balances):
        raise RunError("core_ac found no balance at code " + ", ".join(str(code) for code, value in enumerate(balances)
                                                                        if not (math.isfinite(value) and value > 0)))
    if any(later <= earlier for earlier, later in zip(balances, balances[1:])):
        raise RunError("core_ac's balance frequency does not rise with the code")
    if frequency < balances[0]:
        return -1.0
    if frequency > balances[-1]:
        return 64.0
    for code in range(63):
        if balances[code] <= frequency <= balances[code + 1]:
            return code + (frequency - balances[code]) / (balances[code + 1] - balances[code])


def read_run(out, bench):
    """(figures, conditions) of the one run of a bench in a signoff --out folder."""
    folders = point_folders(out, bench)
    if len(folders) != 1:
        raise RunError(f"{Path(out) / 'spec' / bench} holds {len(folders)} runs, not one")
    folder = folders[0]
    if problems := errors(folder):
        raise RunError(f"{problems[0]} (in {folder})")
    found = figures(folder)
    if bench == "core_ac":
        found["balance_code_low"] = balance_code((folder / "run.log").read_text(errors="replace").splitlines())
    return found, conditions(folder)


def within(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def show_limit(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}" if high is not None else ""


def judged_cells(values, columns, bounds, bench, name, problems):
    """A table cell for each (figure, words, digits) of columns, each figure judged against its row's limits.

    A missing or missed figure is added to problems under name.
    """
    cells = []
    for figure, _, digits in columns:
        value = values.get(figure, math.nan)
        limit = bounds.get((bench, figure), (None, None))
        if not math.isfinite(value):
            cells.append("no value")
            problems.append(f"{name}: no {figure}")
        elif within(value, limit):
            cells.append(f"{value:.{digits}f}")
        else:
            cells.append(f"{value:.{digits}f}, missed")
            problems.append(f"{name}: {figure} is {value:g}, outside {show_limit(limit)}")
    return cells


def show_value(value, digits, bench, figure):
    if (bench, figure) in BALANCE_FIGURES and value in (-1, 64):
        return "below 0" if value < 0 else "above 63"
    return f"{value:.{digits}f}"


def record(root, crossings, benches, limits_path=LIMITS):
    """(text of the note's section, problems)"""
    bounds = limits(limits_path)
    runs, problems, where = {}, [], {}
    for crossing in crossings:
        for bench in benches:
            out = Path(root) / crossing / bench
            if not out.is_dir():
                problems.append(f"{crossing}: {bench} was not run")
                continue
            try:
                runs[crossing, bench], found = read_run(out, bench)
            except RunError as error:
                problems.append(f"{crossing}: {bench} gave no result, {error}; signoff's output is in {out}.log")
                continue
            if found["log_temps"] != [float(found["temp"])]:
                problems.append(f"{crossing}: {bench} ran at {found['log_temps']} C against .temp {found['temp']}")
            where.setdefault(crossing, {}).setdefault(describe(found), []).append(bench)

    lines = ["| Crossing | Models and conditions in the decks |", "|---|---|"]
    for crossing in crossings:
        seen = where.get(crossing, {})
        if len(seen) > 1:
            problems.append(f"{crossing}: the benches ran under different conditions ({'; '.join(seen)})")
        lines.append(f"| {crossing} | {'; '.join(seen) or 'no run'} |")

    lines += ["", "| Bench | Figure | Limit | " + " | ".join(crossings) + " |", "|---" * (3 + len(crossings)) + "|"]
    for bench, figure, words, digits in FIGURES:
        if bench not in benches:
            continue
        limit = bounds.get((bench, figure), (None, None))
        cells = []
        for crossing in crossings:
            if (crossing, bench) not in runs:
                cells.append("not run" if f"{crossing}: {bench} was not run" in problems else "failed")
                continue
            value = runs[crossing, bench].get(figure, math.nan)
            if not math.isfinite(value):
                cells.append("no value")
                problems.append(f"{crossing}: {bench} printed no {figure}")
            elif within(value, limit):
                cells.append(show_value(value, digits, bench, figure))
            else:
                shown = show_value(value, digits, bench, figure)
                cells.append(f"{shown}, missed")
                problems.append(f"{crossing}: {bench} {words} is {shown}, outside {show_limit(limit)}")
        lines.append(f"| {bench} | {words} | {show_limit(limit)} | " + " | ".join(cells) + " |")

    lines += ["", "Missed, failed or not run:", ""] + [f"- {problem}" for problem in problems] if problems else ["", "Every figure is within its limit."]
    return "\n".join(lines), problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossing runs into their note.")
    parser.add_argument("root", help="folder with one signoff --out folder per crossing and bench")
    parser.add_argument("note")
    parser.add_argument("--crossings", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    options = parser.parse_args(argv)
    return record_into_note("record_crossings", options.note, "crossings", lambda: record(options.root, options.crossings, options.benches))


if __name__ == "__main__":
    sys.exit(main())
