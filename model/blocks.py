import re
from pathlib import Path

from model import fit, netlist
from model.run import ngspice

ROOT = Path(__file__).resolve().parent.parent
MIXER_LOAD = ROOT / "benches" / "mixer_load.spice"
DETECTOR = ROOT / "spice" / "detector.spice"


def fit_blocks(folder, header, cells, vdd):
    """Model parameters from the block benches at the header's corner, and the same without the wiring."""
    text = Path(cells).read_text()
    decks = {
        "parts": fit.parts_deck(text, header, cells, vdd),
        "buffer": fit.buffer_deck(header, cells, MIXER_LOAD, netlist.buffer(text).gate),
        "detector": fit.detector_deck(header, cells, DETECTOR),
    }
    logs = ngspice(folder, decks)
    params = fit.fit_parts(fit.values(logs["parts"]), text)
    params.update(fit.fit_buffer(fit.values(logs["buffer"])))
    params.update(fit.fit_detector(fit.values(logs["detector"]), vdd))
    params.update(fit.FIXED)
    schematic = dict(params)
    for name, value in fit.wiring_params(netlist.wiring(text), text, params).items():
        params[name] += value
    return params, schematic


def seeded_header(text, seed):
    """The corner's header with device mismatch on and the given seed."""
    switch, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    if count != 1:
        raise fit.FitError("the header does not set MC_MM_SWITCH=0 once")
    seeded, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", switch, flags=re.MULTILINE)
    if count != 1:
        raise fit.FitError("the header sets no seed")
    return seeded
