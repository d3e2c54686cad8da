import math

import numpy as np
import pytest

from model import blocks, draws, fit, netlist, search

FREQ = fit.FREQ
OMEGA = 2 * math.pi * FREQ
LEG_UNITS = {"0": 2, "1": 1, "2": 1, "3": 1, "4": 1, "5": 1, "h": 4}
BIT_PIN = {"0": "t0", "1": "t1", "2": "t2", "3": "t3", "4": "t4", "5": "t5", "h": "half"}


# A NETWORK OF THE SCHEMATIC'S SHAPE
def res(name, one, two):
    return f"X{name} {one} {two} vss sky130_fd_pr__res_high_po_0p35 L=6.56 mult=1 m=1"


def mos(name, drain, gate, source):
    return f"X{name} {drain} {gate} {source} vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1"


def cap(name, one, two):
    return f"X{name} {one} {two} sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1"


def chain(prefix, one, two, units):
    """Units in series from one to two."""
    nets = [one] + [f"{prefix}_s{index}" for index in range(units - 1)] + [two]
    return [res(f"{prefix}{index}", nets[index], nets[index + 1]) for index in range(units)]


def network_text(drop_leg=None):
    lines = [".subckt rccr_network vdd vss vcm lo_p lo_n i_p i_n q_p q_n t0 t1 t2 t3 t4 t5 half"]
    for side in ("p", "n"):
        a = f"a_{side}"
        lines += [cap(f"CIN{side}", f"lo_{side}", a), cap(f"CI{side}", f"i_{side}", "vss"),
                  cap(f"CQ{side}", a, f"q_{side}"), res(f"RB{side}", a, "vcm"),
                  res(f"RIB{side}", f"i_{side}", a), res(f"RQB{side}", "vcm", f"q_{side}")]
        for leg, units in LEG_UNITS.items():
            if (side, leg) == drop_leg:
                continue
            lines += [mos(f"MI{side}{leg}", a, f"gi{side}{leg}", f"xi{side}{leg}"),
                      res(f"RGI{side}{leg}", f"gi{side}{leg}", BIT_PIN[leg]),
                      *chain(f"RI{side}{leg}", f"xi{side}{leg}", f"i_{side}", units),
                      mos(f"MQ{side}{leg}", f"xq{side}{leg}", f"gq{side}{leg}", f"mid{leg}"),
                      res(f"RGQ{side}{leg}", f"gq{side}{leg}", BIT_PIN[leg]),
                      *chain(f"RQ{side}{leg}", f"xq{side}{leg}", f"q_{side}", units)]
    lines.append(".ends")
    lines += [".subckt sf_buffer vdd vss vbsf vbn in_p in_n out_p out_n",
              cap("C1", "in_p", "gate_p"), cap("C2", "in_n", "gate_n"), ".ends"]
    return "\n".join(lines) + "\n"


def test_network_sorts_every_leg():
    net = netlist.network(network_text())
    assert net.a == {"p": "a_p", "n": "a_n"}
    switch, group = net.i_legs[("p", "0")]
    assert switch.mos.name == "XMIp0" and len(group.devices) == 2
    switch, group = net.q_legs[("n", "h")]
    assert switch.bit == "h" and len(group.devices) == 4
    assert net.q_mid["5"] == "mid5"
    assert netlist.buffer(network_text()).gate == {"p": "gate_p", "n": "gate_n"}


def test_network_missing_leg_fails():
    with pytest.raises(netlist.NetlistError, match="leg 3 of side n"):
        netlist.network(network_text(drop_leg=("n", "3")))


def test_network_garbled_device_fails():
    text = network_text().replace("sky130_fd_pr__res_high_po_0p35 L=6.56 mult=1 m=1\nXMIp1", "\nXMIp1", 1)
    with pytest.raises(netlist.NetlistError):
        netlist.network(text)


# BLOCK BENCH RESULTS
def two_port(name, series, drive_shunt):
    """Echo lines of an element: current through it, and what the driven end draws to ground."""
    return (f"value {name}_drive {(series + drive_shunt).real:.9e} {(series + drive_shunt).imag:.9e}\n"
            f"value {name}_hold {series.real:.9e} {series.imag:.9e}\n")


def test_values_reads_complex_and_rejects_garbage():
    found = fit.values("noise\nvalue x_hold 1e-3 -2.5e-4\n")
    assert found["x_hold"] == complex(1e-3, -2.5e-4)
    with pytest.raises(fit.FitError, match="garbled"):
        fit.values("value x_hold 1e-3\n")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.values("value x_hold abc 0\n")
    with pytest.raises(fit.FitError, match="not finite"):
        fit.values("value x_hold nan 0\n")


def test_element_fits_known_answers():
    found = fit.values(two_port("units", complex(1 / 7500, 0), complex(0, OMEGA * 3e-15))
                       + two_port("cap", complex(0, OMEGA * 0.5e-12), complex(0, OMEGA * 20e-15)))
    assert fit.resistance(found, "units") == pytest.approx(7500, rel=1e-6)
    assert fit.end_capacitance(found, "units") == pytest.approx(3e-15, rel=1e-6)
    assert fit.capacitance(found, "cap") == pytest.approx(0.5e-12, rel=1e-6)
    assert fit.end_capacitance(found, "cap") == pytest.approx(20e-15, rel=1e-6)


def test_element_fits_reject_wrong_signs_and_missing_values():
    found = fit.values(two_port("units", complex(-1e-3, 0), 0) + two_port("cap", complex(0, -1e-4), 0))
    with pytest.raises(fit.FitError, match="not positive"):
        fit.resistance(found, "units")
    with pytest.raises(fit.FitError, match="negative"):
        fit.capacitance(found, "cap")
    with pytest.raises(fit.FitError, match="missing"):
        fit.resistance(found, "other")


def buffer_values(cc=0.5e-12, cg=15e-15, gbias=6e-6, gain=0.85, rout=130.0, cout=70e-15, load=150e-15):
    """What the follower bench would print for a follower of these parameters."""
    text = "value sf_vg0 1.35 0\nvalue sf_vout0 0.49 0\n"
    yout = 1 / rout + 1j * OMEGA * cout
    yload = 1j * OMEGA * load
    for side, sign in (("p", 1), ("n", 1)):
        gate = 1j * OMEGA * cc / (1j * OMEGA * cc + gbias + 1j * OMEGA * cg)
        current = 1j * OMEGA * cc * (1 - gate)
        out = gain * gate / rout / (yout + yload)
        zout_v = 1 / (yout + yload)
        for name, value in ((f"sf_{side}_in", current), (f"sf_{side}_gate", gate), (f"sf_{side}_out", out),
                            (f"sf_{side}_load", out * yload), (f"sf_{side}_zout_v", zout_v),
                            (f"sf_{side}_zout_load", zout_v * yload)):
            text += f"value {name} {sign * value.real:.9e} {sign * value.imag:.9e}\n"
    return fit.values(text)


def test_buffer_fit_known_answer():
    params = fit.fit_buffer(buffer_values())
    assert params["sf_gain"] == pytest.approx(0.85, rel=1e-6)
    assert params["sf_rout"] == pytest.approx(130, rel=1e-6)
    assert params["sf_gbias"] == pytest.approx(6e-6, rel=1e-6)
    assert params["sf_ip_cc"] == pytest.approx(0.5e-12, rel=1e-6)
    assert params["sf_qn_cg"] == pytest.approx(15e-15, rel=1e-6)
    assert params["sf_qp_cout"] == pytest.approx(70e-15, rel=1e-6)


def test_buffer_fit_missing_value_fails():
    found = buffer_values()
    del found["sf_n_zout_v"]
    with pytest.raises(fit.FitError, match="sf_n_zout_v"):
        fit.fit_buffer(found)


def test_detector_fit_known_answer_and_sign():
    up = 10 ** (fit.DETECTOR_DB / 40)
    difference = (2 * fit.DETECTOR_AMP) ** 2 * (up**2 - up**-2)
    text = f"value det_q_up {7.0 * difference + 0.002:.9e} 0\nvalue det_equal 0.002 0\nvalue det_cmp_q_up 0.01 0\n"
    params = fit.fit_detector(fit.values(text), 1.8)
    assert params["det_gain"] == pytest.approx(7.0, rel=1e-6)
    assert params["det_residual"] == pytest.approx(0.002)
    wrong = text.replace("det_cmp_q_up 0.01", "det_cmp_q_up 1.7")
    with pytest.raises(fit.FitError, match="I stronger"):
        fit.fit_detector(fit.values(wrong), 1.8)


def test_wiring_lands_on_model_elements():
    text = network_text()
    params = {name: 0.0 for name in ("cpar_a_p", "cpar_i_p", "cpar_aq_p", "cin_p", "ileg_p5_cx", "ileg_p5_coff",
                                     "sf_ip_cc", "sf_ip_cg", "qleg_p5_cnear")}
    capacitors = [("xnetwork_a_p", "vss", 10e-15), ("i_p", "vss", 4e-15), ("vdd", "i_p", 1e-15),
                  ("xnetwork_a_p", "q_p", 20e-15), ("lo_p", "xnetwork_a_p", 100e-15),
                  ("xnetwork_xip5", "vss", 30e-15), ("xnetwork_a_p", "xnetwork_xip5", 2e-15),
                  ("i_p", "xbuffer_i_gate_p", 22e-15), ("xbuffer_i_gate_p", "vss", 35e-15),
                  ("xnetwork_mid5", "vss", 6e-15)]
    added = fit.wiring_params(capacitors, text, params)
    assert added["cpar_a_p"] == pytest.approx(10e-15)
    assert added["cpar_i_p"] == pytest.approx(5e-15)
    assert added["cpar_aq_p"] == pytest.approx(20e-15)
    assert added["cin_p"] == pytest.approx(100e-15)
    assert added["ileg_p5_cx"] == pytest.approx(30e-15)
    assert added["ileg_p5_coff"] == pytest.approx(2e-15)
    assert added["sf_ip_cc"] == pytest.approx(22e-15)
    assert added["sf_ip_cg"] == pytest.approx(35e-15)
    assert added["qleg_p5_cnear"] == pytest.approx(6e-15)


def test_params_round_trip_and_garbage():
    text = fit.param_text({"b": 2e-15, "a": 7500.0}, "* first line")
    assert text.splitlines()[0] == "* first line"
    assert fit.read_params(text) == {"a": 7500.0, "b": 2e-15}
    with pytest.raises(fit.FitError):
        fit.param_text({"a": math.nan}, "*")
    with pytest.raises(fit.FitError, match="garbled"):
        fit.read_params(".param a = \n")


def test_seeded_header():
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 num_threads=1\n"
    seeded = blocks.seeded_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in seeded and ".option seed=7 num_threads=1" in seeded
    with pytest.raises(fit.FitError):
        blocks.seeded_header("* no switch\n.option seed=1\n", 7)


# AGREEMENT FIGURE
def mismatch_log(errors):
    lines = ["noise"]
    for code in range(64):
        core = 10 - 0.25 * code
        lines.append(f"mismatch {code} {core:.6f} {core + errors.get(code, 0.01):.6f}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, second", [(3, 40), (40, 3)])
def test_worst_difference_both_orders(first, second):
    found = fit.mismatches(mismatch_log({first: 0.12, second: -0.2}))
    error, code = fit.worst_difference(found)
    assert code == second and error == pytest.approx(0.2, abs=1e-6)


def test_mismatches_missing_garbled_and_repeated_codes_fail():
    log = mismatch_log({})
    with pytest.raises(fit.FitError, match="missing"):
        fit.mismatches(log.replace("mismatch 17 ", "other 17 "))
    with pytest.raises(fit.FitError, match="garbled"):
        fit.mismatches(log.replace("mismatch 17 5.750000", "mismatch 17 x"))
    with pytest.raises(fit.FitError, match="twice"):
        fit.mismatches(log + "mismatch 17 1 1\n")


# SEARCH AND YIELD
@pytest.mark.parametrize("balance, code", [(3.4, 3), (32.83, 32), (32.4, 32), (0.2, 0), (63.7, 63), (17.0, 17)])
def test_search_rounds_like_the_sequencer(balance, code):
    final, trials = search.search(lambda trial: trial > balance)
    assert final == code
    assert trials[0] == 32


def test_detector_sign_and_residual():
    assert search.detector_says_i_stronger(0.30, 0.29, 7.0, 0.0)
    assert not search.detector_says_i_stronger(0.29, 0.30, 7.0, 0.0)
    # A residual worth more than the difference turns the decision
    assert not search.detector_says_i_stronger(0.30, 0.2999, 7.0, 0.001)


def amplitude_log(balance, freqs, skip=None):
    """Q over I of an RC-CR network with G in LSB steps around a balance code."""
    lines = []
    for freq in freqs:
        for half in (0, 1):
            for code in range(64):
                if (code, half) == skip:
                    continue
                ratio = (balance[freq] + 8) / (code + 0.5 * half + 8)
                lines.append(f"amp {code} {half} {freq:g} 0.3 {0.3 * ratio:.9f}")
    return "\n".join(lines) + "\n"


def test_trimmed_mismatch_known_answer():
    freqs = [400e6, 868e6]
    found = search.amplitudes(amplitude_log({400e6: 3.4, 868e6: 32.83}, freqs))
    result = search.trimmed_mismatch(found, freqs, 7.0, 0.0)
    assert result[400e6][0] == 3
    assert result[400e6][1] == pytest.approx(20 * math.log10(11.4 / 11.5), abs=1e-6)
    assert result[868e6][0] == 32
    assert result[868e6][1] == pytest.approx(20 * math.log10(40.83 / 40.5), abs=1e-6)


def test_trimmed_mismatch_missing_or_garbled_fails():
    freqs = [868e6]
    found = search.amplitudes(amplitude_log({868e6: 32.83}, freqs, skip=(32, 1)))
    with pytest.raises(search.SearchError, match="code 32, half on"):
        search.trimmed_mismatch(found, freqs, 7.0, 0.0)
    with pytest.raises(search.SearchError, match="garbled"):
        search.amplitudes("amp 1 0 8.68e8 0.3\n")
    with pytest.raises(search.SearchError, match="not finite"):
        search.amplitudes("amp 1 0 8.68e8 0.3 -0.1\n")


def test_spreads_and_draws():
    rng = np.random.default_rng(3)
    samples = [{"ileg_p5_r": 468 * (1 + 0.01 * x), "ci_p": 5e-13, "vcm": 0.2} for x in rng.standard_normal(400)]
    spread = draws.spreads(samples)
    assert set(spread) == {"ileg_p5_r", "ci_p"}
    assert spread["ileg_p5_r"] == pytest.approx(0.01, rel=0.1)
    assert spread["ci_p"] == 0

    params = {"ileg_p5_r": 468.0, "ci_p": 5e-13, "vcm": 0.2}
    one = draws.draw(params, {"ileg_p5_r": 0.02, "ci_p": 0.0}, seed=5)
    assert one == draws.draw(params, {"ileg_p5_r": 0.02, "ci_p": 0.0}, seed=5)
    assert one != draws.draw(params, {"ileg_p5_r": 0.02, "ci_p": 0.0}, seed=6)
    assert one["ci_p"] == 5e-13 and "vcm" not in one
    values = [draws.draw(params, {"ileg_p5_r": 0.02}, seed=seed)["ileg_p5_r"] for seed in range(2000)]
    assert np.std(values) / 468 == pytest.approx(0.02, rel=0.1)


def test_spreads_and_draws_reject_bad_input():
    with pytest.raises(ValueError):
        draws.spreads([{"ci_p": 1.0}])
    with pytest.raises(ValueError, match="finite"):
        draws.spreads([{"ci_p": 1.0}, {"ci_p": math.nan}])
    with pytest.raises(KeyError):
        draws.draw({}, {"ci_p": 0.01}, seed=1)


def test_buffer_capacitance_below_noise_reads_zero_and_far_below_fails():
    params = fit.fit_buffer(buffer_values(cout=-0.05e-15))
    assert params["sf_ip_cout"] == 0.0
    with pytest.raises(fit.FitError, match="negative"):
        fit.fit_buffer(buffer_values(cout=-5e-15))


def test_read_spreads():
    assert draws.read_spreads("x\nspread ci_p 0.026 %\nspread ileg_p5_r 0.308 %\n") == pytest.approx(
        {"ci_p": 0.00026, "ileg_p5_r": 0.00308})
    with pytest.raises(ValueError, match="no spread"):
        draws.read_spreads("nothing here\n")
    with pytest.raises(ValueError, match="garbled"):
        draws.read_spreads("spread ci_p x.y %\n")


# YIELD NOTE
YIELD_LOG = """Model fitted at ss, 1.62 V: detector gain 5.634 V/V^2, residual -0.320 mV
spread ci_p 0.0260 %
spread cin_p 0.0160 %
spread ibase_p_g 0.6350 %
spread ileg_p5_r 0.3080 %
spread qleg_n0_r 1.9800 %
spread ileg_p5_ron 3.0820 %
worst draw 140 at 400 MHz, 0.086 dB
draws = 200
worst_mismatch_db = 0.0864
pass_pct = 99.5
run time 56 s
"""


def yield_run(tmp_path, text):
    folder = tmp_path / "out" / "spec" / "yield" / "ss"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path / "out"


def test_yield_note_known_answer(tmp_path):
    from model import record_yield
    text, problems = record_yield.record(yield_run(tmp_path, YIELD_LOG), "ss")
    assert not problems
    assert "| 99.5 % |" in text
    assert "0.086 dB (draw 140, 400 MHz)" in text
    assert "| resistor units of the I and Q legs | 0.308 to 1.980 |" in text


def test_yield_note_missing_or_short_log_fails(tmp_path):
    from model import record_yield
    from tools.run_logs import RunError
    with pytest.raises(RunError, match="missing"):
        record_yield.record(tmp_path / "nothing", "ss")
    with pytest.raises(RunError, match="lacks"):
        record_yield.record(yield_run(tmp_path, YIELD_LOG.replace("pass_pct = 99.5\n", "")), "ss")
    _, problems = record_yield.record(yield_run(tmp_path / "b", YIELD_LOG.replace("draws = 200", "draws = 150")), "ss")
    assert problems


def test_corner_params_reads_a_committed_file_and_fails_on_a_missing_one():
    path, params = fit.corner_params("ss")
    assert path.name == "params_ss.spice"
    assert params["ci_p"] > fit.corner_params("ff")[1]["ci_p"]
    with pytest.raises(fit.FitError):
        fit.corner_params("nocorner")
