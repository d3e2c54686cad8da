import math

import numpy as np
import pytest

from tools import plot_datasheet
from tools.plot_datasheet import RecordError, band_figures, phase_error, read_band, trimmed_code
from tools.sinefit import image_rejection_db

FREQUENCIES = (433e6, 868e6)
SLOPE_DB = 0.2  # per code


def linear(balance):
    """Q over I at each code with the half leg on, zero at setting balance."""
    return SLOPE_DB * (balance - (np.arange(64) + 0.5))


def write_band(path, balances=(10.3, 32.7), phase_deg=91.0, skip=None, extra=""):
    lines = ["code frequency mismatch_db phase_deg"]
    for code in range(64):
        for frequency, balance in zip(FREQUENCIES, balances):
            if (code, frequency) == skip:
                continue
            lines.append(f"{code} {frequency:.6g} {linear(balance)[code]:.6g} {phase_deg}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_trimmed_code_is_floor_of_balance():
    assert trimmed_code(linear(20.3)) == 20
    assert trimmed_code(linear(20.9)) == 20
    assert trimmed_code(linear(21.1)) == 21


def test_trimmed_code_at_the_ends_of_the_range():
    assert trimmed_code(linear(-3.0)) == 0
    assert trimmed_code(linear(70.0)) == 63


def test_swapped_channels_fail():
    with pytest.raises(RecordError, match="swapped"):
        trimmed_code(-linear(20.3))


def test_phase_error_sign_and_wrap():
    assert phase_error(91.0) == pytest.approx(1.0)
    assert phase_error(89.0) == pytest.approx(-1.0)
    assert phase_error(-269.0) == pytest.approx(1.0)


def test_band_figures_known_answer(tmp_path):
    frequencies, mismatch, phase = read_band(write_band(tmp_path / "band.dat"))
    figures = band_figures(frequencies, mismatch, phase)
    assert [row["code"] for row in figures] == [10, 32]
    assert figures[0]["mismatch_db"] == pytest.approx(SLOPE_DB * (10.3 - 10.5), abs=1e-6)
    assert figures[1]["mismatch_db"] == pytest.approx(SLOPE_DB * (32.7 - 32.5), abs=1e-6)
    assert figures[1]["phase_error_deg"] == pytest.approx(1.0)
    expected = image_rejection_db(10 ** (SLOPE_DB * 0.2 / 20), math.radians(1.0))
    assert figures[1]["irr_after_db"] == pytest.approx(expected, abs=1e-3)
    assert 40 < figures[1]["irr_after_db"] < 42
    untrimmed = image_rejection_db(10 ** (SLOPE_DB * (10.3 - 32.5) / 20), math.radians(1.0))
    assert figures[0]["irr_before_db"] == pytest.approx(untrimmed, abs=1e-3)


def test_truncated_record_fails(tmp_path):
    with pytest.raises(RecordError, match="truncated"):
        read_band(write_band(tmp_path / "band.dat", skip=(63, 868e6)))


def test_garbled_record_fails(tmp_path):
    with pytest.raises(RecordError, match="not a number"):
        read_band(write_band(tmp_path / "band.dat", extra="12 8.68e+08 0.1x 90\n"))
    with pytest.raises(RecordError, match="columns"):
        read_band(write_band(tmp_path / "short.dat", extra="12 8.68e+08\n"))


def test_missing_record_fails(tmp_path):
    assert plot_datasheet.main(["--band", f"tt={tmp_path / 'none.dat'}", "--out", str(tmp_path)]) == 1


MODEL_BAND = ("frequency code mismatch_db phase_error_deg irr_before_db irr_after_db\n"
              "4e8 10 0.05 -1.5 10 35\n1e9 38 -0.03 0.3 20 40\n")


def write_model_codes(path, codes=range(64)):
    path.write_text("code mismatch_db\n" + "\n".join(f"{code} {linear(32.6)[code]}" for code in codes) + "\n")
    return path


def test_main_draws_three_plots_with_a_model(tmp_path):
    band = write_band(tmp_path / "band.dat")
    model_codes = write_model_codes(tmp_path / "model_codes.dat")
    model_band = tmp_path / "model_band.dat"
    model_band.write_text(MODEL_BAND)
    table = tmp_path / "table.md"
    assert plot_datasheet.main(["--band", f"tt={band}", "--band", f"ss={band}", "--out", str(tmp_path),
                                "--model-codes", f"tt={model_codes}", "--model-codes", f"ss={model_codes}",
                                "--model-band", f"tt={model_band}", "--model-band", f"ss={model_band}",
                                "--table", str(table)]) == 0
    for name in ("datasheet_mismatch_868.png", "datasheet_phase_error.png", "datasheet_irr.png"):
        assert (tmp_path / name).stat().st_size > 1000
    assert table.read_text().count("| tt |") == 2


def test_model_band_sorted_by_frequency(tmp_path):
    path = tmp_path / "model_band.dat"
    lines = MODEL_BAND.splitlines()
    path.write_text("\n".join([lines[0], lines[2], lines[1]]) + "\n")
    model = plot_datasheet.read_model_band(path)
    assert list(model["frequency"]) == [4e8, 1e9]
    assert list(model["irr_after_db"]) == [35, 40]


def test_bad_model_files_fail(tmp_path):
    band = write_band(tmp_path / "band.dat")
    old_band = tmp_path / "old_band.dat"
    old_band.write_text("frequency irr_before_db irr_after_db\n4e8 10 35\n")
    short_codes = write_model_codes(tmp_path / "short_codes.dat", codes=range(63))
    for option, path in (("--model-band", old_band), ("--model-codes", short_codes),
                         ("--model-band", tmp_path / "none.dat")):
        assert plot_datasheet.main(["--band", f"tt={band}", "--out", str(tmp_path), option, f"tt={path}"]) == 1
    with pytest.raises(SystemExit):
        plot_datasheet.main(["--band", f"tt={band}", "--out", str(tmp_path), "--model-band", str(old_band)])


def test_record_without_868_fails(tmp_path):
    lines = ["code frequency mismatch_db phase_deg"] + [f"{code} 4.33e+08 {linear(10.3)[code]} 90" for code in range(64)]
    band = tmp_path / "band.dat"
    band.write_text("\n".join(lines) + "\n")
    assert plot_datasheet.main(["--band", f"tt={band}", "--out", str(tmp_path)]) == 1
