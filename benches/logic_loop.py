import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import draws, fit, search  # noqa: E402
from model.run import compile_model, ngspice, write_spiceinit  # noqa: E402

FREQS = [400e6, 550e6, 700e6, 868e6, 1000e6]
AC_GROUPS = [(400e6, 700e6, 3), (736e6, 1000e6, 3)]   # 400, 550 and 700, then 736, 868 and 1000 MHz
DRAWS = 2                        # mismatch draws beside the nominal model, at each corner
CLOCK = 50e-9
RELEASE = 90e-9                  # rst_n rises between two clock edges
DONE_EDGE = 38                   # done rises on this clock edge after rst_n, and is late half a clock later
STOP = 2.3e-6
STEP = 37e-12                    # off the clock's grid, 27 points a cycle at 1 GHz
LINE = re.compile(r"^(done|settled|last) (.+?)\s*$", re.MULTILINE)
BITS = ("t0", "t1", "t2", "t3", "t4", "t5")


class LoopError(RuntimeError):
    pass


def loop_deck(params_file, model_file, osdi, library, vdd, freq):
    """The sequencer through d_cosim around the model at one frequency, from reset release to past done."""
    outputs = "t0_d t1_d t2_d t3_d t4_d t5_d half_d sel_d pair_d cf_d rst_d hold_d smp_d strobe_d pd_d done_d"
    lines = [
        f"mullion-iq sequencer around the model at {freq / 1e6:g} MHz",
        f".param vdd={vdd}",
        f".include {params_file}",
        f".include {model_file}",

        "* LO BEHIND 100 OHM",
        f"vlop lo_sp 0 sin(0 0.5 {freq:g})",
        f"vlon lo_sn 0 sin(0 -0.5 {freq:g})",
        "rlop lo_sp lo_p 50",
        "rlon lo_sn lo_n 50",

        "* MODEL WITH MIXER GATES AND DETECTOR TAPS",
        "xcore lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half iq_core_model",
        "xdetector ip in qp qn cmp detector_model",
    ]
    for out in ("ip", "in", "qp", "qn"):
        lines += [f"cload_{out} {out} 0 150f", f"ctap_{out} {out} 0 25f"]
    lines += [
        "* CLOCK AND RESET",
        f"vclk clk 0 pulse(0 {vdd} 0 200p 200p {CLOCK / 2 - 200e-12:g} {CLOCK:g})",
        f"vrst rst_n 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 200e-12:g} {vdd})",

        "* SEQUENCER",
        "ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] seq_in",
        f".model seq_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p",
        f"alogic [clk_d rst_n_d cmp_d] [{outputs}] seq_rtl",
        f'.model seq_rtl d_cosim simulation="{library}" delay=1n',
        "aout [t0_d t1_d t2_d t3_d t4_d t5_d half_d done_d] [t0 t1 t2 t3 t4 t5 half done] seq_out",
        f".model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=150p t_fall=150p",

        ".control",
        f"pre_osdi {osdi}",
        "save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(done) v(cmp)",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",

        "* A done that never rises keeps this value, which counts as late",
        "let tdone = 1",
        f"meas tran tdone when v(done)={vdd / 2} rise=1",
        'echo "done $&tdone"',
    ]
    # The code is read twice after done, so a code that moves after done is seen
    for label, time in (("settled", STOP - 100e-9), ("last", STOP - 1e-9)):
        for bit in BITS:
            lines.append(f"meas tran {bit}_{label} find v({bit}) at={time:g}")
        lines.append(f'echo "{label} ' + " ".join(f"$&{bit}_{label}" for bit in BITS) + '"')
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_of(levels, vdd):
    """Trim code from the bit levels t0..t5; a level between the rails is no code."""
    code = 0
    for index, level in enumerate(levels):
        if 0.2 * vdd < level < 0.8 * vdd:
            raise LoopError(f"bit {index} at {level:.3f} V is neither low nor high")
        code += (level > vdd / 2) << index
    return code


def loop_result(log, vdd):
    """Done time and the final code, read twice after done, from a loop run's log."""
    found = {}
    for label, text in LINE.findall(log):
        try:
            found[label] = [float(word) for word in text.split()]
        except ValueError as error:
            raise LoopError(f"garbled loop result {label} {text!r}") from error
    if set(found) != {"done", "settled", "last"} or len(found["done"]) != 1 \
            or len(found["settled"]) != 6 or len(found["last"]) != 6:
        raise LoopError("the loop run printed no complete result")
    return found["done"][0], code_of(found["settled"], vdd), code_of(found["last"], vdd)


def expected_codes(found, freqs):
    """The code whose final setting (half leg on) is nearest balance by the model's own AC, at each frequency."""
    expected = {}
    for freq in freqs:
        key = round(freq)
        settings = []
        for code in range(64):
            if (code, 1, key) not in found:
                raise LoopError(f"no amplitudes at code {code}, half on, {freq:g} Hz")
            amp_i, amp_q = found[(code, 1, key)]
            settings.append(abs(20 * math.log10(amp_q / amp_i)))
        expected[freq] = min(range(64), key=settings.__getitem__)
    return expected


def judge(case, done, code, later, expected):
    """Misses of one case: a code more than one step from the expected one, a late or missing done,
    or a code that moves after done."""
    misses = []
    deadline = math.ceil(RELEASE / CLOCK) * CLOCK + (DONE_EDGE - 0.5) * CLOCK
    if not math.isfinite(done) or done > deadline:
        misses.append(f"{case}: done at {done * 1e9:.1f} ns, due by {deadline * 1e9:.0f} ns")
    if abs(code - expected) > 1:
        misses.append(f"{case}: code {code}, expected {expected} by AC")
    if later != code:
        misses.append(f"{case}: code moved from {code} to {later} after done")
    return misses


def closed_loop(folder, spread_file=ROOT / "model" / "spreads_ss.spice"):
    """Failures of the sequencer around the model over the band, the three corners' parameters and
    mismatch draws, with each case's expected code from the model's own AC sweep."""
    folder = Path(folder)
    write_spiceinit(folder)
    osdi = compile_model(folder)
    library = ROOT / "build" / "rtl" / "sequencer_cosim.so"
    model_file = ROOT / "model" / "iq_model.spice"
    set_code = ROOT / "benches" / "set_code.ctl"
    for needed in (library, spread_file):
        if not Path(needed).is_file():
            raise LoopError(f"{needed} is missing")
    spread = fit.read_params(Path(spread_file).read_text())

    cases = {}
    for corner, vdd in fit.CORNERS.items():
        _, nominal = fit.corner_params(corner)
        for index in range(DRAWS + 1):
            params = dict(nominal)
            if index:
                params.update(draws.draw(nominal, spread, seed=index))
            name = f"{corner}_draw{index}"
            params_file = folder / f"{name}.spice"
            params_file.write_text(fit.param_text(params, f"* {corner} model, mismatch draw {index} (0 is nominal)"))
            cases[name] = (params_file, vdd)

    sweeps = {f"ac_{name}": search.draw_deck(params_file, model_file, osdi, set_code, vdd, AC_GROUPS)
              for name, (params_file, vdd) in cases.items()}
    loops = {f"loop_{name}_{freq / 1e6:.0f}": loop_deck(params_file, model_file, osdi, library, vdd, freq)
             for name, (params_file, vdd) in cases.items() for freq in FREQS}
    logs = ngspice(folder, {**sweeps, **loops})

    failed = []
    count = 0
    for name, (params_file, vdd) in cases.items():
        expected = expected_codes(search.amplitudes(logs[f"ac_{name}"]), FREQS)
        for freq in FREQS:
            case = f"{name} at {freq / 1e6:.0f} MHz"
            done, code, later = loop_result(logs[f"loop_{name}_{freq / 1e6:.0f}"], vdd)
            print(f"{case}: code {code}, expected {expected[freq]}, done at {done * 1e9:.1f} ns")
            misses = judge(case, done, code, later, expected[freq])
            if misses:
                failed.append("; ".join(misses))
            count += 1
    for miss in failed:
        print(f"miss: {miss}")
    return {"cases": count, "failures": len(failed)}
