import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic_loop import LoopError, closed_loop  # noqa: E402
from model.run import RunFailed  # noqa: E402

SEARCHES = ("search after power-up", "search after reset in a search", "search after reset at done")
SEARCH = re.compile(r"^(search after [\w -]+): (done on edge \d+, code \d+|no done within \d+ edges)$", re.MULTILINE)
CLOSING = re.compile(r"^checked (\d+) samples, (\d+) unknown$", re.MULTILINE)


class BenchError(Exception):
    pass


def simulate(folder, name, sources):
    image = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed on {name}\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode:
        raise BenchError(f"vvp exited with {run.returncode} on {name}\n{log}")
    return log


# RESET TEST
def parse_reset(log):
    """Unknown output samples, once every search of the reset testbench has ended with done."""
    closing = CLOSING.findall(log)
    if len(closing) != 1:
        raise BenchError("the reset testbench gave no single closing line")
    samples, unknown = (int(value) for value in closing[0])
    searches = dict(SEARCH.findall(log))
    missing = [name for name in SEARCHES if name not in searches]
    if missing:
        raise BenchError(f"the reset testbench has no result for: {', '.join(missing)}")
    stalled = [name for name in SEARCHES if not searches[name].startswith("done")]
    if stalled:
        raise BenchError(f"no done in: {', '.join(stalled)} ({unknown} unknown samples)")
    if samples == 0 or unknown > samples:
        raise BenchError(f"{unknown} unknown of {samples} samples")
    return unknown


def reset_test(folder):
    log = simulate(folder, "sequencer_reset_tb", ["rtl/sequencer.sv", "benches/sequencer_reset_tb.sv"])
    return {"unknown_outputs": parse_reset(log)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        figures = reset_test(folder)
        figures.update(closed_loop(folder))
    except (BenchError, LoopError, RunFailed, OSError, ValueError, KeyError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
