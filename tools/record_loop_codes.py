"""Write the loop runs beside their AC reference core into their note: the final code against the best code by AC."""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.record_crossings import judged_cells, limits, read_run  # noqa: E402
from tools.run_logs import RunError, describe, record_into_note  # noqa: E402

# COLUMNS
# figure, words, digits
COLUMNS = [
    ("irr_db", "Image rejection (dB)", 1),
    ("code", "Final code", 0),
    ("best_ac_code", "Best code by AC", 0),
    ("final_ac_mismatch_db", "AC mismatch at the final code (dB)", 3),
    ("best_ac_mismatch_db", "AC mismatch at the best code (dB)", 3),
    ("mismatch_db", "Mismatch after trim (dB)", 3),
    ("settle_us", "Calibration time (us)", 2),
    ("power_mw", "Power (mW)", 2),
]


def record(root, benches, corners):
    """(text of the note's section, problems); a final code one step from the best is listed in the text only"""
    bounds = limits()
    rows, steps, problems = [], [], []
    for bench in benches:
        for corner in corners:
            out = Path(root) / bench / corner
            name = f"{bench} at {corner}"
            try:
                values, found = read_run(out, bench)
            except RunError as error:
                problems.append(f"{name} gave no result, {error}; signoff's output is in {out}.log")
                rows.append(f"| {bench} | {corner} | no run | " + " | ".join("failed" for _ in COLUMNS) + " |")
                continue
            cells = judged_cells(values, COLUMNS, bounds, bench, name, problems)
            code, best = values.get("code", math.nan), values.get("best_ac_code", math.nan)
            if math.isfinite(code) and math.isfinite(best):
                apart = abs(code - best)
                if apart > 1:
                    problems.append(f"{name}: final code {code:.0f} is {apart:.0f} steps from the best code by AC, {best:.0f}")
                elif apart == 1:
                    steps.append(f"{name}: final code {code:.0f} is one step from the best code by AC, {best:.0f}")
            rows.append(f"| {bench} | {corner} | {describe(found)} | " + " | ".join(cells) + " |")

    lines = ["| Bench | Corner | Models and conditions in the deck | " + " | ".join(words for _, words, _ in COLUMNS) + " |",
             "|---" * (3 + len(COLUMNS)) + "|", *rows, ""]
    if steps:
        lines += ["One step from the best code by AC:", ""] + [f"- {step}" for step in steps] + [""]
    lines += ["Missed, failed or not run:", ""] + [f"- {problem}" for problem in problems] if problems else \
        ["Every figure is within its limit, and every final code is the best code by AC or one step from it."]
    return "\n".join(lines), problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the loop runs beside their AC reference into their note.")
    parser.add_argument("root", help="folder with one signoff --out folder per bench and corner")
    parser.add_argument("note")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    options = parser.parse_args(argv)
    return record_into_note("record_loop_codes", options.note, "loop codes",
                            lambda: record(options.root, options.benches, options.corners))


if __name__ == "__main__":
    sys.exit(main())
