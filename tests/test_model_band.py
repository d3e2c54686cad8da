import cmath
import math

import pytest

from model import band
from model.band import BandError
from tools import plot_datasheet

SLOPE_DB = 0.2  # per code


def pair(setting, balance, phase_error=1.0):
    """I and Q with Q over I falling SLOPE_DB a code and Q leading by 90 degrees plus phase_error."""
    ratio = 10 ** (SLOPE_DB * (balance - setting) / 20)
    return 0.3 + 0j, 0.3 * ratio * cmath.exp(1j * math.radians(90 + phase_error))


def log_text(balances, skip=None, extra=""):
    lines = ["Circuit: mullion-iq model across the band over all codes"]
    for half in (0, 1):
        for code in range(64):
            for freq, balance in balances.items():
                if (code, half, freq) == skip:
                    continue
                i, q = pair(code + 0.5 * half, balance)
                lines.append(f"point {code} {half} {freq:.3E} {i.real:.6g} {i.imag:.6g} {q.real:.6g} {q.imag:.6g}")
    return "\n".join(lines) + "\n" + extra


BALANCES = {433e6: 10.3, 868e6: 32.7}


def test_phase_error_sign_and_wrap():
    assert band.phase_error_deg(1, cmath.exp(1j * math.radians(91))) == pytest.approx(1.0)
    assert band.phase_error_deg(1, cmath.exp(1j * math.radians(89))) == pytest.approx(-1.0)
    assert band.phase_error_deg(1j, cmath.exp(1j * math.radians(181))) == pytest.approx(1.0)
    assert band.phase_error_deg(1, -1j) == pytest.approx(180.0)


def test_mismatch_in_both_orders():
    assert band.mismatch_db(1, 2j) == pytest.approx(6.0206, abs=1e-4)
    assert band.mismatch_db(2, 1j) == pytest.approx(-6.0206, abs=1e-4)


def test_image_rejection_known_answer():
    # equal amplitudes and 1 degree: 20 log10(cot 0.5 degree)
    assert band.irr_db(1, cmath.exp(1j * math.radians(91))) == pytest.approx(41.18, abs=0.01)
    # 0.2 dB and no phase error: 20 log10((1 + g) / (1 - g))
    assert band.irr_db(1, 1.0233 * 1j) == pytest.approx(38.77, abs=0.02)


def test_search_rounds_to_the_balance():
    found = band.points(log_text(BALANCES), list(BALANCES))
    figures = band.band_figures(found, list(BALANCES), gain=5.0, residual=0.0)
    assert [row["code"] for row in figures] == [10, 32]
    assert figures[0]["mismatch_db"] == pytest.approx(SLOPE_DB * (10.3 - 10.5), abs=1e-4)
    assert figures[1]["mismatch_db"] == pytest.approx(SLOPE_DB * (32.7 - 32.5), abs=1e-4)
    assert figures[1]["phase_error_deg"] == pytest.approx(1.0, abs=1e-4)
    untrimmed = band.irr_db(*pair(32.5, 10.3))
    assert figures[0]["irr_before_db"] == pytest.approx(untrimmed, abs=1e-3)
    assert figures[0]["irr_before_db"] < 20 < figures[0]["irr_after_db"]


def test_detector_residual_sign():
    found = band.points(log_text(BALANCES), list(BALANCES))
    # a residual far above the signal reads as Q stronger at every trial, so every bit is kept
    assert [row["code"] for row in band.band_figures(found, list(BALANCES), 5.0, 10.0)] == [63, 63]
    assert [row["code"] for row in band.band_figures(found, list(BALANCES), 5.0, -10.0)] == [0, 0]


def test_mismatch_against_code():
    found = band.points(log_text(BALANCES), list(BALANCES))
    mismatch = band.code_mismatch(found, 868e6)
    assert len(mismatch) == 64
    assert mismatch[0] == pytest.approx(SLOPE_DB * (32.7 - 0.5), abs=1e-4)
    assert mismatch[63] == pytest.approx(SLOPE_DB * (32.7 - 63.5), abs=1e-4)


def test_missing_point_fails():
    with pytest.raises(BandError, match="stopped early"):
        band.points(log_text(BALANCES, skip=(63, 1, 868e6)), list(BALANCES))


def test_garbled_or_repeated_point_fails():
    with pytest.raises(BandError, match="garbled"):
        band.points(log_text(BALANCES, extra="point 3 1 8.68E+08 0.3 0 x 0.3\n"), list(BALANCES))
    with pytest.raises(BandError, match="garbled"):
        band.points(log_text(BALANCES, extra="point 3 1 8.68E+08 0.3 0\n"), list(BALANCES))
    with pytest.raises(BandError, match="twice"):
        band.points(log_text(BALANCES, extra="point 3 1 8.68E+08 0.3 0 0 0.3\n"), list(BALANCES))
    with pytest.raises(BandError, match="zero"):
        band.points(log_text(BALANCES, skip=(3, 1, 868e6), extra="point 3 1 8.68E+08 0.3 0 0 0\n"), list(BALANCES))


def test_spread_scales_resistors_and_capacitors_only():
    params = {"ileg_p1_r": 7500.0, "ileg_p1_ron": 300.0, "ibase_p_g": 1e-3, "gbias_n": 1e-4,
              "ci_p": 5e-13, "cin_p": 4e-12, "sf_qn_cc": 5e-13, "cpar_i_p": 9e-14, "det_gain": 7.0}
    scaled = band.spread_params(params, 1.2, 0.9)
    assert scaled["ileg_p1_r"] == pytest.approx(9000.0)
    assert scaled["ibase_p_g"] == pytest.approx(1e-3 / 1.2)
    assert scaled["gbias_n"] == pytest.approx(1e-4 / 1.2)
    assert scaled["ci_p"] == pytest.approx(4.5e-13)
    assert scaled["cin_p"] == pytest.approx(3.6e-12)
    assert scaled["sf_qn_cc"] == pytest.approx(4.5e-13)
    for name in ("ileg_p1_ron", "cpar_i_p", "det_gain"):
        assert scaled[name] == params[name]
    assert band.rc_product(scaled) / band.rc_product(params) == pytest.approx(1.08)
    with pytest.raises(BandError, match="ci_p"):
        band.rc_product({"ileg_p1_r": 1.0})


def test_spread_cases_reach_the_ends_of_the_range():
    assert math.prod(band.SPREADS["rc073"]) == pytest.approx(0.73, abs=0.01)
    assert math.prod(band.SPREADS["rc136"]) == pytest.approx(1.36, abs=0.01)


def test_files_read_back(tmp_path):
    found = band.points(log_text(BALANCES), list(BALANCES))
    figures = band.band_figures(found, list(BALANCES), 5.0, 0.0)
    band.write_band(tmp_path / "band.dat", figures)
    band.write_codes(tmp_path / "codes.dat", band.code_mismatch(found, 868e6))
    model = plot_datasheet.read_model_band(tmp_path / "band.dat")
    assert list(model["code"]) == [10, 32]
    assert model["irr_after_db"][1] == pytest.approx(figures[1]["irr_after_db"], abs=1e-3)
    codes, mismatch = plot_datasheet.read_model_codes(tmp_path / "codes.dat")
    assert len(codes) == 64 and mismatch[0] > mismatch[63]


def test_deck_drives_and_loads_as_the_search_bench(tmp_path):
    deck = band.band_deck(tmp_path / "params_tt.spice", tmp_path / "mullion_iq.osdi", 1.8)
    for line in ("vlop lo_sp 0 dc 0 ac 0.5", "vlon lo_sn 0 dc 0 ac 0.5 180", "rlop lo_sp lo_p 50",
                 "cload_qn qn 0 150f", "ctap_ip ip 0 25f", "ac lin 25 4e+08 1e+09",
                 "ac lin 1 8.68e+08 8.68e+08", ".param vdd=1.8"):
        assert line in deck
    assert band.frequencies()[:3] == [400000000, 425000000, 433000000]
    assert len(band.frequencies()) == 27


def test_noisy_search_without_noise_is_the_plain_search():
    found = band.points(log_text(BALANCES), list(BALANCES))
    noisy = band.noisy_search(found, list(BALANCES), gain=5.0, residual=0.0, noise=0.0, trials=20)
    plain = band.band_figures(found, list(BALANCES), gain=5.0, residual=0.0)
    for row, reference in zip(noisy, plain):
        assert row["pass_pct"] == 100
        assert row["least_db"] == pytest.approx(reference["irr_after_db"])


def test_noisy_search_loses_calibrations_to_large_noise():
    # 0.3 V amplitudes and gain 5 make about 20 mV of integrator difference a code, so 1 V of noise
    # turns the decisions into coin tosses
    found = band.points(log_text(BALANCES), list(BALANCES))
    quiet = band.noisy_search(found, list(BALANCES), gain=5.0, residual=0.0, noise=1e-3, trials=200)
    loud = band.noisy_search(found, list(BALANCES), gain=5.0, residual=0.0, noise=1.0, trials=200)
    assert min(row["pass_pct"] for row in quiet) == 100
    assert max(row["pass_pct"] for row in loud) < 50
    assert max(row["least_db"] for row in loud) < band.IRR_LIMIT_DB
