import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "mullion_iq.va"
PARALLEL = 3
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|no such variable|can't find|Unable to find|Undefined parameter", re.MULTILINE)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class RunFailed(RuntimeError):
    pass


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)


def compile_model(folder):
    """The Verilog-A model compiled into the run's folder, so that a run always uses the source beside it."""
    if shutil.which("openvaf") is None:
        raise RunFailed("openvaf is not on the PATH")
    target = Path(folder) / "mullion_iq.osdi"
    run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if run.returncode or not target.is_file():
        raise RunFailed(f"openvaf failed:\n{run.stdout}{run.stderr}")
    return target


def ngspice(folder, decks, parallel=PARALLEL):
    """Run each deck in batch mode in folder, at most parallel at once; their logs by name."""
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise RunFailed("ngspice is not on the PATH")

    def one(name):
        deck = folder / f"{name}.sp"
        deck.write_text(decks[name])
        run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
        log = run.stdout + run.stderr
        (folder / f"{name}.log").write_text(log)
        return run.returncode, log

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        results = dict(zip(decks, pool.map(one, decks)))
    logs = {}
    for name, (code, log) in results.items():
        errors = ERROR.findall(log)
        if code or errors:
            lines = [line for line in log.splitlines() if ERROR.search(line)][:5]
            raise RunFailed(f"{name}.sp failed (exit {code}): {' | '.join(lines)}")
        logs[name] = log
    return logs
