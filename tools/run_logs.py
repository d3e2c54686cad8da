import math
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ERROR = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|Unable to open|^\w+_post: ")


class RunError(Exception):
    pass


def figures(folder):
    """Every 'name = number' that the deck and its post printed, the last of each; nan where it is no number."""
    folder = Path(folder)
    if not (folder / "run.log").is_file():
        raise RunError(f"{folder / 'run.log'} is missing")
    found = {}
    for path in (folder / "run.log", folder / "post.log"):
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if match := VALUE.match(line):
                    found[match[1].lower()] = float(match[2]) if NUMBER.fullmatch(match[2]) else math.nan
    return found


def errors(folder):
    """Lines of the run's logs that make its figures worthless."""
    found = []
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if path.is_file():
            found += [line.strip() for line in path.read_text(errors="replace").splitlines() if ERROR.search(line)]
    return found


def conditions(folder):
    """Transistor, resistor and capacitor corners, supply, temperature and seed, as the deck loaded them."""
    folder = Path(folder)
    try:
        deck = (folder / "run.sp").read_text(errors="replace")
    except OSError:
        raise RunError(f"{folder / 'run.sp'} is missing") from None
    found = {}
    for name, pattern in (("process", r"parameters_fet_(\w+)\.spice"), ("res", r"parameters_res_(\w+)\.spice"),
                          ("cap", r"parameters_cap_(\w+)\.spice"), ("temp", r"(?m)^\.temp\s+(\S+)"),
                          ("vdd", r"(?m)^\.param vdd=(\S+)"), ("seed", r"(?m)^\.option seed=(\d+)")):
        values = re.findall(pattern, deck)
        if not values:
            raise RunError(f"{folder / 'run.sp'} sets no {name}")
        found[name] = values[-1]
    found["mismatch"] = bool(re.search(r"(?m)^\.param MC_MM_SWITCH=1\b", deck))
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    found["log_temps"] = sorted({float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)})
    return found


def describe(found):
    words = [found["process"], f"res {found['res']}", f"cap {found['cap']}", f"{float(found['vdd']):g} V", f"{float(found['temp']):g} C"]
    return ", ".join(words)


def point_folders(out, bench):
    """The run folders of one bench under a signoff --out folder."""
    root = Path(out) / "spec" / bench
    return sorted(path for path in root.iterdir() if (path / "run.sp").is_file()) if root.is_dir() else []


def replace_section(path, name, text):
    """Put text between the note's begin and end markers of name."""
    path = Path(path)
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    note = path.read_text()
    if note.count(begin) != 1 or note.count(end) != 1 or note.index(begin) > note.index(end):
        raise RunError(f"{path} needs one '{begin}' line and one '{end}' line after it")
    head, rest = note.split(begin)
    path.write_text(f"{head}{begin}\n{text.strip()}\n{end}{rest.split(end)[1]}")


def record_into_note(tool, note, section, make):
    """Exit status of a recorder: make() gives (text, problems), and the text goes into the note's section."""
    try:
        text, problems = make()
        replace_section(note, section, text)
    except (RunError, OSError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 1 if problems else 0
