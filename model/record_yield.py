import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.run_logs import RunError, record_into_note  # noqa: E402

FIGURE = re.compile(r"^(pass_pct|draws|worst_mismatch_db) = (\S+)\s*$", re.MULTILINE)
WORST = re.compile(r"^worst draw (\d+) at (\d+) MHz", re.MULTILINE)
TIME = re.compile(r"^run time (\d+) s", re.MULTILINE)
SPREAD = re.compile(r"^spread (\S+) (\S+) %", re.MULTILINE)
DETECTOR = re.compile(r"^Model fitted at .*$", re.MULTILINE)
GROUPS = [
    ("resistor units of the I and Q legs", re.compile(r"^[iq]leg_.*_r$")),
    ("switches of the I and Q legs", re.compile(r"^[iq]leg_.*_ron$")),
    ("base legs", re.compile(r"^[iq]base_")),
    ("I and Q capacitors (C3 to C6)", re.compile(r"^c[iq]_")),
    ("input capacitors (C1, C2)", re.compile(r"^cin_")),
]


def record(out, corner):
    log_path = Path(out) / "spec" / "yield" / corner / "command.log"
    try:
        log = log_path.read_text(errors="replace")
    except OSError:
        raise RunError(f"{log_path} is missing") from None
    figures = dict(FIGURE.findall(log))
    worst, seconds, detector = WORST.search(log), TIME.search(log), DETECTOR.search(log)
    spreads = {name: float(value) for name, value in SPREAD.findall(log)}
    if len(figures) != 3 or not (worst and seconds and detector and spreads):
        raise RunError(f"{log_path} lacks the yield bench's figures")
    problems = []
    if int(figures["draws"]) != 200:
        problems.append(f"{figures['draws']} draws, not 200")

    lines = [
        f"Run of `make yield` at {corner} (signoff's folder {out}), {seconds[1]} s for the bench.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Draws | {figures['draws']} |",
        f"| Draws with mismatch after trim at most 0.5 dB at every frequency | {float(figures['pass_pct']):.1f} % |",
        f"| Worst mismatch after trim | {float(figures['worst_mismatch_db']):.3f} dB (draw {worst[1]}, {worst[2]} MHz) |",
        "",
        f"{detector[0]}.",
        "",
        "| Drawn parameters | Spread over 16 seeds (sigma, % of nominal) |",
        "|---|---|",
    ]
    for words, pattern in GROUPS:
        found = [value for name, value in spreads.items() if pattern.match(name)]
        if not found:
            problems.append(f"no spread for the {words}")
            continue
        lines.append(f"| {words} | {min(found):.3f} to {max(found):.3f} |")
    if problems:
        lines += ["", "Missed or not run:", ""] + [f"- {problem}" for problem in problems]
    return "\n".join(lines), problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the yield bench's result into its note.")
    parser.add_argument("out", help="the signoff --out folder of the run")
    parser.add_argument("note")
    parser.add_argument("--corner", default="ss")
    options = parser.parse_args(argv)
    return record_into_note("record_yield", options.note, "trim yield", lambda: record(options.out, options.corner))


if __name__ == "__main__":
    sys.exit(main())
