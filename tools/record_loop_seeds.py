import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.record_crossings import judged_cells, limits  # noqa: E402
from tools.run_logs import RunError, conditions, describe, errors, figures, point_folders, record_into_note  # noqa: E402

BENCH = "loop_868"

# COLUMNS
# figure, words, digits
COLUMNS = [
    ("irr_db", "Image rejection (dB)", 1),
    ("code", "Final code", 0),
    ("mismatch_db", "Mismatch after trim (dB)", 3),
    ("phase_error_deg", "Phase error after trim (deg)", 3),
    ("settle_us", "Calibration time (us)", 2),
]


def record(out, samples):
    """(text of the note's section, problems)"""
    bounds = limits()
    rows, problems, seen = [], [], set()
    for folder in point_folders(out, BENCH):
        try:
            found = conditions(folder)
            if problems_here := errors(folder):
                raise RunError(f"{problems_here[0]} (in {folder})")
            values = figures(folder)
        except RunError as error:
            problems.append(f"{folder.name}: {error}; signoff's output is in {out}.log")
            continue
        seen.add(describe(found))
        name = f"sample, seed {found['seed']}" if found["mismatch"] else "no mismatch"
        cells = judged_cells(values, COLUMNS, bounds, BENCH, name, problems)
        rows.append((found["mismatch"], int(found["seed"]), f"| {name} | " + " | ".join(cells) + " |"))
    drawn = sum(mismatch for mismatch, _, _ in rows)
    if drawn != samples:
        problems.append(f"{out} holds {drawn} mismatch samples of {BENCH}, not {samples}; signoff's output is in {out}.log")
    if len(seen) > 1:
        problems.append(f"the runs differ in corner or conditions: {'; '.join(sorted(seen))}")

    lines = [f"Runs of {BENCH} at {'; '.join(sorted(seen)) or 'no corner'}.", "",
             "| Run | " + " | ".join(words for _, words, _ in COLUMNS) + " |", "|---" * (1 + len(COLUMNS)) + "|"]
    lines += [line for _, _, line in sorted(rows)]
    lines += ["", "Missed, failed or not run:", ""] + [f"- {problem}" for problem in problems] if problems else []
    return "\n".join(lines), problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the loop_868 seed runs into their note.")
    parser.add_argument("out", help="the signoff --out folder of the runs")
    parser.add_argument("note")
    parser.add_argument("--samples", type=int, required=True)
    options = parser.parse_args(argv)
    return record_into_note("record_loop_seeds", options.note, "loop seeds", lambda: record(options.out, options.samples))


if __name__ == "__main__":
    sys.exit(main())
