import argparse
import cmath
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, search  # noqa: E402
from model.run import RunFailed, compile_model, ngspice, write_spiceinit  # noqa: E402
from tools.sinefit import image_rejection_db  # noqa: E402

BAND = (400e6, 1000e6, 25)                     # start, stop, points
SPOTS = (433e6, 868e6)
CODES = 64
UNTRIMMED_CODE = 32
PLOT_FREQUENCY = 868e6
PARALLEL = 2

# Decision noise at the comparator input, rms, from the estimate of `make noise` at each corner with one
# pair on (note "Decision noise of the detector"). ss is its -40 C run and ff its 125 C run.
NOISE = {"tt": 2.63e-3, "ss": 2.25e-3, "ff": 3.14e-3}
# The least-margin mismatch seed of the sign rows against the run without mismatch: 6.91 against 14.12 mV
# at ss, 1.62 V, -40 C, and 9.53 against 13.13 mV at ff, 1.62 V, 125 C. Its loss of signal is taken as
# that much more noise, which is pessimistic where the seed's loss is an offset. tt has no seeded sign row,
# so it takes the larger of the two.
LEAST_SEED = {"ss": 14.12 / 6.91, "ff": 13.13 / 9.53}
LEAST_SEED["tt"] = max(LEAST_SEED.values())
NOISE_TRIALS = 2000
NOISE_SEED = 1
IRR_LIMIT_DB = 28

# The ends of the RC spread that the trim range is sized for, as factors on the tt parameters
# (poly resistors with their tempco, and the MIM capacitors).
SPREADS = {"rc073": (0.97 * 0.85, 0.88), "rc136": (1.06 * 1.15, 1.12)}
RESISTANCES = re.compile(r"^[iq]leg_[pn][0-5h]_r$")
CONDUCTANCES = re.compile(r"^(?:[iq]base_[pn]_g|gbias_[pn])$")
CAPACITANCES = re.compile(r"^(?:cin_[pn]|ci_[pn]|cq_[pn]|sf_[iq][pn]_cc)$")

POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


class BandError(ValueError):
    pass


# DECK
def band_deck(params_file, osdi, vdd):
    """The model alone at every code, half leg off and on, by AC across the band and at the spot frequencies."""
    start, stop, points = BAND
    analyses = [(f"ac lin {points} {start:g} {stop:g}", True)]
    analyses += [(f"ac lin 1 {spot:g} {spot:g}", False) for spot in SPOTS]
    body = []
    for analysis, sweep in analyses:
        body += [
            f"    {analysis}",
            "    let ire = real(v(ip) - v(in))",
            "    let iim = imag(v(ip) - v(in))",
            "    let qre = real(v(qp) - v(qn))",
            "    let qim = imag(v(qp) - v(qn))",
            "    let fr = real(frequency)",
        ]
        # ngspice can't index a vector of length one, so a single point is printed whole
        if sweep:
            body += [
                "    let point = 0",
                "    while point < length(fr)",
                "      let f = fr[point]",
                "      let a = ire[point]",
                "      let b = iim[point]",
                "      let c = qre[point]",
                "      let d = qim[point]",
                '      echo "point $&code $&half $&f $&a $&b $&c $&d"',
                "      let point = point + 1",
                "    end",
            ]
        else:
            body.append('    echo "point $&code $&half $&fr $&ire $&iim $&qre $&qim"')
        body.append("    destroy")
    return search.code_sweep("mullion-iq model across the band over all codes", params_file,
                             ROOT / "model" / "iq_model.spice", osdi, ROOT / "benches" / "set_code.ctl", vdd, body)


def spread_params(params, resistor, capacitor):
    """Parameters with the poly resistors times resistor and the MIM capacitors times capacitor."""
    scaled = dict(params)
    for name, value in params.items():
        if RESISTANCES.match(name):
            scaled[name] = value * resistor
        elif CONDUCTANCES.match(name):
            scaled[name] = value / resistor
        elif CAPACITANCES.match(name):
            scaled[name] = value * capacitor
    return scaled


def rc_product(params):
    """C3 times the unit resistance (the one-unit leg of bit 1)."""
    for name in ("ci_p", "ileg_p1_r"):
        if name not in params:
            raise BandError(f"{name} missing from the parameters")
    return params["ci_p"] * params["ileg_p1_r"]


# RESULTS
def points(text, frequencies):
    """I and Q (complex, peak differential) by (code, half, frequency in Hz rounded) from the log."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        match = POINT.match(line)
        if not match:
            raise BandError(f"garbled point line {line!r}")
        try:
            code, half, freq = int(float(match[1])), int(float(match[2])), round(float(match[3]))
            i = complex(float(match[4]), float(match[5]))
            q = complex(float(match[6]), float(match[7]))
        except ValueError:
            raise BandError(f"garbled point line {line!r}") from None
        if not all(math.isfinite(value) for value in (i.real, i.imag, q.real, q.imag)) or i == 0 or q == 0:
            raise BandError(f"code {code}, half {half}, {freq} Hz: I or Q is zero or not finite")
        key = (code, half, freq)
        if key in found:
            raise BandError(f"code {code}, half {half}, {freq} Hz printed twice")
        found[key] = (i, q)
    for half in (0, 1):
        for code in range(CODES):
            for freq in frequencies:
                if (code, half, round(freq)) not in found:
                    raise BandError(f"no point for code {code}, half {half}, {freq:g} Hz; the run stopped early")
    return found


def frequencies():
    start, stop, count = BAND
    grid = [start + (stop - start) * index / (count - 1) for index in range(count)]
    return sorted(set(round(freq) for freq in grid + list(SPOTS)))


def mismatch_db(i, q):
    return 20 * math.log10(abs(q) / abs(i))


def phase_error_deg(i, q):
    """Phase of Q less phase of I less 90 degrees, wrapped to (-180, 180]."""
    error = math.degrees(cmath.phase(q / i)) - 90
    return error - 360 * math.ceil((error - 180) / 360)


def irr_db(i, q):
    return image_rejection_db(abs(q) / abs(i), math.radians(phase_error_deg(i, q)))


def band_figures(found, freqs, gain, residual):
    """Per frequency: the searched code, and mismatch, phase error and image rejection before and after trim."""
    figures = []
    for freq in freqs:
        key = round(freq)

        def i_stronger(code):
            i, q = found[(code, 0, key)]
            return search.detector_says_i_stronger(abs(i), abs(q), gain, residual)

        code, _ = search.search(i_stronger)
        before = found[(UNTRIMMED_CODE, 1, key)]
        after = found[(code, 1, key)]
        figures.append({"frequency": float(key), "code": code, "mismatch_db": mismatch_db(*after),
                        "phase_error_deg": phase_error_deg(*after), "irr_before_db": irr_db(*before),
                        "irr_after_db": irr_db(*after)})
    return figures


def noisy_search(found, freqs, gain, residual, noise, trials=NOISE_TRIALS, seed=NOISE_SEED):
    """The search repeated with Gaussian noise of the given rms on each decision's integrator difference.
    Per frequency: the share of trials at or above the image rejection limit and the least trial."""
    generator = np.random.default_rng(seed)
    results = []
    for freq in freqs:
        key = round(freq)
        rejections = []
        for _ in range(trials):

            def i_stronger(code):
                i, q = found[(code, 0, key)]
                return search.detector_says_i_stronger(abs(i), abs(q), gain, residual,
                                                       noise * generator.standard_normal())

            code, _ = search.search(i_stronger)
            rejections.append(irr_db(*found[(code, 1, key)]))
        passed = sum(value >= IRR_LIMIT_DB for value in rejections)
        results.append({"frequency": float(key), "pass_pct": 100 * passed / trials, "least_db": min(rejections)})
    return results


def code_mismatch(found, freq=PLOT_FREQUENCY):
    """Q over I in dB at every code with the half leg on."""
    return [mismatch_db(*found[(code, 1, round(freq))]) for code in range(CODES)]


# FILES
def write_codes(path, mismatch):
    lines = ["code mismatch_db"] + [f"{code} {value:.6f}" for code, value in enumerate(mismatch)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_band(path, figures):
    lines = ["frequency code mismatch_db phase_error_deg irr_before_db irr_after_db"]
    for row in figures:
        lines.append(f"{row['frequency']:.6e} {row['code']} {row['mismatch_db']:.6f} {row['phase_error_deg']:.6f} "
                     f"{row['irr_before_db']:.4f} {row['irr_after_db']:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def summary(case, figures, rc):
    worst = min(figures, key=lambda row: row["irr_after_db"])
    largest = max(figures, key=lambda row: abs(row["mismatch_db"]))
    phase = max(figures, key=lambda row: abs(row["phase_error_deg"]))
    codes = [row["code"] for row in figures]
    return (f"{case}: RC {rc * 1e9:.4f} ns, codes {min(codes)} to {max(codes)}, "
            f"least IRR after trim {worst['irr_after_db']:.2f} dB at {worst['frequency'] / 1e6:.0f} MHz, "
            f"largest mismatch after trim {largest['mismatch_db']:+.4f} dB at {largest['frequency'] / 1e6:.0f} MHz, "
            f"largest phase error {phase['phase_error_deg']:+.3f} deg at {phase['frequency'] / 1e6:.0f} MHz, "
            f"least IRR at code {UNTRIMMED_CODE} {min(row['irr_before_db'] for row in figures):.2f} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="AC of the Verilog-A model across the band at each corner, "
                                                 "trimmed by the sequencer's search on the model detector.")
    parser.add_argument("out", help="run folder")
    parser.add_argument("--corners", nargs="+", default=list(fit.CORNERS), choices=list(fit.CORNERS))
    parser.add_argument("--no-spreads", action="store_true", help="leave out the RC spread cases")
    options = parser.parse_args(argv)

    begin = time.monotonic()
    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    write_spiceinit(out)
    osdi = compile_model(out)

    # PARAMETERS OF EACH CASE
    _, nominal = fit.corner_params("tt")
    cases = {}
    for corner in options.corners:
        path, params = fit.corner_params(corner)
        cases[corner] = (path, params, fit.CORNERS[corner])
    if not options.no_spreads:
        for case, (resistor, capacitor) in SPREADS.items():
            path = out / f"params_{case}.spice"
            params = spread_params(nominal, resistor, capacitor)
            path.write_text(fit.param_text(params, f"* Model parameters at tt with resistors times {resistor:.4f} and "
                                                   f"MIM capacitors times {capacitor:.4f}, written by model/band.py"))
            cases[case] = (path, params, fit.CORNERS["tt"])
    for case, (_, params, _) in cases.items():
        for name in ("det_gain", "det_residual"):
            if name not in params:
                raise BandError(f"{case}: {name} missing from the parameters")

    # RUNS
    decks = {f"band_{case}": band_deck(path, osdi, vdd) for case, (path, _, vdd) in cases.items()}
    logs = ngspice(out, decks, parallel=PARALLEL)

    # FIGURES
    freqs = frequencies()
    tt_rc = rc_product(nominal)
    lines = [f"Model (Verilog-A) by AC, {len(freqs)} frequencies from {freqs[0] / 1e9:.2f} to {freqs[-1] / 1e9:.2f} GHz, "
             f"searched on the model detector, half leg on in the final setting"]
    for case, (_, params, vdd) in cases.items():
        found = points(logs[f"band_{case}"], freqs)
        figures = band_figures(found, freqs, params["det_gain"], params["det_residual"])
        write_codes(out / f"model_codes_{case}.dat", code_mismatch(found))
        write_band(out / f"model_band_{case}.dat", figures)
        rc = rc_product(params)
        lines.append(summary(case, figures, rc) + f", RC against tt {rc / tt_rc:.4f}, {vdd} V")
        for scale in (1, LEAST_SEED[case]) if case in NOISE else ():
            noise = NOISE[case] * scale
            noisy = noisy_search(found, freqs, params["det_gain"], params["det_residual"], noise)
            worst = min(noisy, key=lambda row: row["least_db"])
            lines.append(f"{case} with {1e3 * noise:.2f} mV rms of decision noise, {NOISE_TRIALS} searches a "
                         f"frequency: at least {IRR_LIMIT_DB} dB in {min(row['pass_pct'] for row in noisy):.2f} % or "
                         f"more, least {worst['least_db']:.2f} dB at {worst['frequency'] / 1e6:.0f} MHz")

    # READ BACK
    from tools.plot_datasheet import RecordError, read_model_band, read_model_codes
    try:
        for case in cases:
            read_model_codes(out / f"model_codes_{case}.dat")
            read_model_band(out / f"model_band_{case}.dat")
    except RecordError as error:
        raise BandError(str(error)) from None

    lines.append(f"run time {time.monotonic() - begin:.1f} s")
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, BandError, fit.FitError, search.SearchError, KeyError, OSError) as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
