import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.sinefit import WaveformError, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
DIFFERENCE_DB = 0.2  # I against Q at the detector input for the signals given
SLOT = 50e-9
PATTERN = (1, -1, -1, 1)  # S1 to S4, the sign with which each slot's current reaches the result
FEEDBACK = 1e-12  # Cf
SAMPLE_TO_STROBE = 225e-9  # from the sample switch opening to the track switch opening
HELD_CAPACITANCE = 1e-12  # the integrator's sample cap and the comparator's track cap, each
FINE_STEP = 20e3  # Hz, a 1000th of the slot's 20 MHz
LEVELS = ("single", "both", "none")  # one pair on (the headline), both pairs on, no signal


def _grid(frequency):
    """Log-spaced below 1 MHz and evenly spaced above, fine enough to follow sin^2(pi f T)."""
    low = np.geomspace(frequency[0], min(1e6, frequency[-1]), 2000)
    high = np.arange(1e6, frequency[-1], FINE_STEP)
    return np.unique(np.concatenate([low, high, [frequency[-1]]]))


def _density(frequency, spectrum, grid):
    """V^2/Hz on the grid, interpolated log-log from the V/sqrt(Hz) of .noise."""
    if np.any(spectrum <= 0):
        raise WaveformError("a noise density is zero or negative")
    return np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(spectrum)))


def double_sampled_rms(frequency, spectrum, interval=SAMPLE_TO_STROBE):
    """Rms of v(t + interval) - v(t) for a stationary output of one-sided density spectrum."""
    grid = _grid(frequency)
    weight = 4 * np.sin(math.pi * grid * interval) ** 2
    return math.sqrt(np.trapezoid(_density(frequency, spectrum, grid) * weight, grid))


def correlated_rms(frequency, spectrum, slot=SLOT, pattern=PATTERN, feedback=FEEDBACK):
    """Rms voltage on Cf of a stationary current integrated with the slot signs of pattern."""
    grid = _grid(frequency)
    omega = 2 * math.pi * grid
    one_slot = np.where(grid * slot < 1e-6, slot, (1 - np.exp(-1j * omega * slot)) / (1j * omega + 1e-300))
    window = one_slot * sum(sign * np.exp(-1j * omega * slot * number) for number, sign in enumerate(pattern))
    weight = np.abs(window) ** 2
    return math.sqrt(np.trapezoid(_density(frequency, spectrum, grid) * weight, grid)) / feedback


def sampled_pair_rms(frequency, spectrum, tau):
    """Input-referred rms of a pair whose current is integrated for tau, noise bandwidth 1/(2 tau)."""
    if tau <= 0:
        raise WaveformError(f"integration time {tau} s is not positive")
    grid = _grid(frequency)
    weight = np.sinc(grid * tau) ** 2
    return math.sqrt(np.trapezoid(_density(frequency, spectrum, grid) * weight, grid))


def log10_error_probability(ratio):
    """log10 of the chance that Gaussian noise of unit rms exceeds ratio in the wrong direction."""
    if ratio < 20:
        return math.log10(0.5 * math.erfc(ratio / math.sqrt(2)))
    # asymptotic tail, since erfc underflows
    return (-ratio**2 / 2 - math.log(ratio * math.sqrt(2 * math.pi)) + math.log1p(-1 / ratio**2)) / math.log(10)


def block_shares(path):
    """Share of each top-level instance in the noise power of one summary point, in percent.

    Each device has a column for its whole density and further columns for its parts, named by
    the whole one's name and a suffix, so only the names that extend no other name are summed."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such noise summary")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise WaveformError(f"{path}: wanted a header and one row of equal length")
    try:
        row = dict(zip(lines[0], (float(word) for word in lines[1])))
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    names = {name for name in row if name.startswith(("onoise.", "onoise_")) and "." in name[7:]}
    if not names:
        raise WaveformError(f"{path}: no device columns")
    shares = {}
    for name in names:
        prefixes = {name[:index] for index, character in enumerate(name) if character in "._"}
        if prefixes & names:
            continue
        instance = next((part for part in name.split(".")[1:] if part.startswith("x")), name.split(".")[-1])
        shares[instance] = shares.get(instance, 0.0) + row[name] ** 2
    total = sum(shares.values())
    if not total > 0:
        raise WaveformError(f"{path}: the devices give no noise")
    return {instance: 100 * power / total for instance, power in sorted(shares.items(), key=lambda item: -item[1])}


def estimate(folder, temperature, level):
    current = read_table(Path(folder) / f"current_noise_{level}.dat", ["frequency", "onoise_spectrum"])
    hold = read_table(Path(folder) / f"hold_noise_{level}.dat", ["frequency", "onoise_spectrum"])
    comparator = read_table(Path(folder) / "comparator_noise.dat", ["frequency", "inoise_spectrum", "tau_ns"])
    tau = 1e-9 * float(comparator["tau_ns"][0])
    held = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / HELD_CAPACITANCE)
    parts = {
        "current": correlated_rms(current["frequency"], current["onoise_spectrum"]),
        "ota": double_sampled_rms(hold["frequency"], hold["onoise_spectrum"]),
        "comparator": sampled_pair_rms(comparator["frequency"], comparator["inoise_spectrum"], tau),
        "held": held,
    }
    parts["total"] = math.sqrt(sum(value**2 for value in parts.values()))
    return parts, tau


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decision noise of the detector from its .noise spectra.")
    parser.add_argument("signals_mv", type=float, nargs="*", help="integrator differences to set against the noise")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temperature", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    args = parser.parse_args(argv)
    if not args.folder or args.temperature is None:
        print("detector_noise_post: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 1
    try:
        levels = {level: (estimate(args.folder, args.temperature, level),
                          block_shares(Path(args.folder) / f"current_sources_{level}.dat"))
                  for level in LEVELS}
    except WaveformError as error:
        print(f"detector_noise_post: {error}", file=sys.stderr)
        return 1
    (parts, tau), shares = levels["single"]
    print(f"comparator_tau_ns = {1e9 * tau:.3f}")
    for name in ("current", "ota", "comparator", "held", "total"):
        print(f"noise_{name}_uv = {1e6 * parts[name]:.2f}")
    for instance, share in list(shares.items())[:4]:
        print(f"current_share_{instance}_pct = {share:.1f}")
        print(f"noise_{instance}_uv = {1e6 * parts['current'] * math.sqrt(share / 100):.2f}")
    for level in LEVELS[1:]:
        (other, _), other_shares = levels[level]
        print(f"noise_total_{level}_uv = {1e6 * other['total']:.2f}")
        for instance, share in list(other_shares.items())[:4]:
            print(f"noise_{instance}_{level}_uv = {1e6 * other['current'] * math.sqrt(share / 100):.2f}")
    for number, signal in enumerate(args.signals_mv, start=1):
        ratio = 1e-3 * signal / parts["total"]
        print(f"signal{number}_mv = {signal:.2f}")
        print(f"ratio{number} = {ratio:.2f}")
        print(f"error{number}_log10 = {log10_error_probability(ratio):.1f}")
        print(f"noise{number}_db = {DIFFERENCE_DB / ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
