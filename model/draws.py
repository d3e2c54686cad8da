import math
import re

import numpy as np

# Parameters that a mismatch draw moves: the resistor units and switch of every leg, the base
# legs and bias resistors, and every capacitor of the network, I and Q and both sides apart.
DRAWN = re.compile(r"^(?:[iq]leg_[pn][0-5h]_(?:r|ron)|[iq]base_[pn]_g|gbias_[pn]|cin_[pn]|ci_[pn]|cq_[pn])$")


def spreads(samples):
    """Relative standard deviation of each drawn parameter over fitted mismatch samples."""
    if len(samples) < 2:
        raise ValueError("spreads need at least two samples")
    names = [name for name in samples[0] if DRAWN.match(name)]
    if not names:
        raise ValueError("the samples hold no drawn parameter")
    found = {}
    for name in names:
        values = np.array([sample[name] for sample in samples], dtype=float)
        if not np.all(np.isfinite(values)) or np.mean(values) <= 0:
            raise ValueError(f"{name}: samples are not finite and positive")
        found[name] = float(np.std(values, ddof=1) / np.mean(values))
    return found


def draw(params, spread, seed):
    """One mismatch draw as .param overrides: each drawn parameter times (1 + spread * N(0, 1))."""
    generator = np.random.default_rng(seed)
    overrides = {}
    for name in sorted(spread):
        if name not in params:
            raise KeyError(f"{name} has a spread but no nominal value")
        sigma = spread[name]
        if not (math.isfinite(sigma) and sigma >= 0):
            raise ValueError(f"{name}: spread {sigma} is not a finite non-negative number")
        overrides[name] = params[name] * (1 + sigma * generator.standard_normal())
    return overrides


SPREAD_LINE = re.compile(r"^spread (\S+) (\S+) %\s*$", re.MULTILINE)


def read_spreads(text):
    """Spreads from the yield bench's log, where each is printed as 'spread NAME PERCENT %'."""
    found = {}
    for name, value in SPREAD_LINE.findall(text):
        try:
            found[name] = float(value) / 100
        except ValueError as error:
            raise ValueError(f"garbled spread of {name}: {value!r}") from error
    if not found:
        raise ValueError("no spread lines")
    return found
