import math
import re

BITS = 6
LINE = re.compile(r"^amp (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


class SearchError(ValueError):
    pass


def detector_says_i_stronger(amp_i, amp_q, gain, residual, noise=0.0):
    """The detector model's decision in steady state: d = gain (Aq^2 - Ai^2) + residual, cmp when d < 0.
    noise is added to d, for a decision drawn with noise."""
    return gain * (amp_q**2 - amp_i**2) + residual + noise < 0


def search(i_stronger):
    """The sequencer's successive approximation: trial codes with the half leg off, MSB first.
    i_stronger(code) is the detector's decision at a trial code. Returns the final code and its trials."""
    code = 1 << (BITS - 1)
    trials = []
    for bit in reversed(range(BITS)):
        probe = 1 << bit
        trials.append(code)
        if i_stronger(code):
            code &= ~probe
        if bit:
            code |= probe >> 1
    return code, trials


def amplitudes(text):
    """Peak differential I and Q amplitudes from 'amp CODE HALF FREQ AI AQ' lines, by (code, half, freq)."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("amp "):
            continue
        match = LINE.match(line)
        if not match:
            raise SearchError(f"garbled amplitude line {line!r}")
        try:
            code, half = int(float(match[1])), int(float(match[2]))
            freq, amp_i, amp_q = float(match[3]), float(match[4]), float(match[5])
        except ValueError as error:
            raise SearchError(f"garbled amplitude line {line!r}") from error
        if not (amp_i > 0 and amp_q > 0 and math.isfinite(amp_i) and math.isfinite(amp_q)):
            raise SearchError(f"code {code}: amplitudes {amp_i}, {amp_q} are not finite and positive")
        found[(code, half, round(freq))] = (amp_i, amp_q)
    return found


def trimmed_mismatch(found, freqs, gain, residual):
    """Q over I in dB after the search, at each frequency, with the half leg on in the final setting."""
    result = {}
    for freq in freqs:
        key = round(freq)

        def i_stronger(code):
            if (code, 0, key) not in found:
                raise SearchError(f"no amplitudes at code {code}, half off, {freq:g} Hz")
            return detector_says_i_stronger(*found[(code, 0, key)], gain, residual)

        code, _ = search(i_stronger)
        if (code, 1, key) not in found:
            raise SearchError(f"no amplitudes at code {code}, half on, {freq:g} Hz")
        amp_i, amp_q = found[(code, 1, key)]
        result[freq] = (code, 20 * math.log10(amp_q / amp_i))
    return result


# MODEL DECKS
def code_sweep(title, params_file, model_file, osdi, set_code, vdd, body):
    """Deck of the model alone for AC over every code, half leg off and on, with body run at each
    code: LO behind 100 ohm, trim sources behind 500 ohm, and the mixer gates and the detector
    taps as capacitors."""
    lines = [
        title,
        f".param vdd={vdd}",
        f".include {params_file}",
        f".include {model_file}",
        "vlop lo_sp 0 dc 0 ac 0.5",
        "vlon lo_sn 0 dc 0 ac 0.5 180",
        "rlop lo_sp lo_p 50",
        "rlon lo_sn lo_n 50",
        "xcore lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half iq_core_model",
    ]
    for pin in ("t0", "t1", "t2", "t3", "t4", "t5"):
        lines += [f"v{pin} {pin}_s 0 0", f"r{pin} {pin}_s {pin} 500"]
    lines += ["vhalf half_s 0 0", "rhalf half_s half 500"]
    for out in ("ip", "in", "qp", "qn"):
        lines += [f"cload_{out} {out} 0 150f", f"ctap_{out} {out} 0 25f"]
    lines += [
        ".control",
        f"pre_osdi {osdi}",
        "save v(ip) v(in) v(qp) v(qn)",
        f"let vddv = {vdd}",
        "let half = 0",
        "while half < 2",
        "  let level = half * vddv",
        "  alter vhalf dc = level",
        "  let code = 0",
        "  while code < 64",
        f"    .include {set_code}",
        *body,
        "    let code = code + 1",
        "  end",
        "  let half = half + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def draw_deck(params_file, model_file, osdi, set_code, vdd, freq_groups):
    """The model alone at every code, half leg off and on, by AC at each group of frequencies
    (start, stop, points)."""
    body = []
    for start, stop, points in freq_groups:
        body += [
            f"    ac lin {points} {start:g} {stop:g}",
            "    let ai = mag(v(ip) - v(in))",
            "    let aq = mag(v(qp) - v(qn))",
            "    let fr = real(frequency)",
        ]
        # ngspice can't index a vector of length one, so a single point is printed whole
        if points == 1:
            body.append('    echo "amp $&code $&half $&fr $&ai $&aq"')
        for index in range(points if points > 1 else 0):
            body += [
                f"    let a = ai[{index}]",
                f"    let q = aq[{index}]",
                f"    let f = fr[{index}]",
                '    echo "amp $&code $&half $&f $&a $&q"',
            ]
        body.append("    destroy")
    return code_sweep("mullion-iq model draw over all codes", params_file, model_file, osdi, set_code, vdd, body)
