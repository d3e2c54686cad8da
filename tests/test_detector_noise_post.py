import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector_noise_post as post  # noqa: E402

FREQUENCY = np.geomspace(1e3, 2e10, 367)


def white(density):
    return np.full_like(FREQUENCY, density)


def write(path, columns):
    names = " ".join(columns)
    np.savetxt(path, np.column_stack(list(columns.values())), header=names, comments="", fmt="%.10e")


def write_sources(path, densities):
    """One summary point: each device's whole density and its parts."""
    names, values = ["frequency", "onoise_spectrum"], [5e6, 0.0]
    for name, density in densities.items():
        names += [name, f"{name}.id", f"{name}.1overf"]
        values += [density, density / 2, density / 2]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.6e}" for value in values) + "\n")


def folder_with(tmp_path, current=10e-12, hold=10e-9, pair=8e-9, tau_ns=0.5):
    # both pairs on: twice the current noise power
    for level, scale in (("single", 1.0), ("both", math.sqrt(2)), ("none", 0.5)):
        write_sources(tmp_path / f"current_sources_{level}.dat",
                      {"onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": 3e-12,
                       "onoise.m.xsq.xmn6.msky130_fd_pr__nfet_01v8": 4e-12})
        write(tmp_path / f"current_noise_{level}.dat", {"frequency": FREQUENCY, "onoise_spectrum": white(scale * current)})
        write(tmp_path / f"hold_noise_{level}.dat", {"frequency": FREQUENCY, "onoise_spectrum": white(hold)})
    write(tmp_path / "comparator_noise.dat", {"frequency": FREQUENCY, "inoise_spectrum": white(pair),
                                              "tau_ns": np.full_like(FREQUENCY, tau_ns)})
    return tmp_path


def test_double_sampled_white_noise():
    # two independent samples of a white output of 10 nV/sqrt(Hz) over 20 GHz
    assert post.double_sampled_rms(FREQUENCY, white(10e-9)) == pytest.approx(math.sqrt(2 * 1e-16 * 2e10), rel=0.01)


def test_correlated_white_current():
    # 10 pA/sqrt(Hz) integrated for 4 x 50 ns on 1 pF: sqrt(S T / 2) / Cf
    assert post.correlated_rms(FREQUENCY, white(10e-12)) == pytest.approx(math.sqrt(1e-22 * 200e-9 / 2) / 1e-12, rel=0.01)


def test_pattern_rejects_slow_current_noise():
    slow = 1e-9 * (1e3 / FREQUENCY) ** 2
    correlated = post.correlated_rms(FREQUENCY, slow)
    summed = post.correlated_rms(FREQUENCY, slow, pattern=(1, 1, 1, 1))
    assert correlated < summed / 100


def test_sampled_pair_white_noise():
    assert post.sampled_pair_rms(FREQUENCY, white(8e-9), 0.5e-9) == pytest.approx(8e-9 / math.sqrt(1e-9), rel=0.01)


def test_error_probability_both_branches():
    assert post.log10_error_probability(1.0) == pytest.approx(math.log10(0.158655), abs=1e-4)
    assert post.log10_error_probability(19.9) == pytest.approx(math.log10(0.5 * math.erfc(19.9 / math.sqrt(2))), abs=0.01)
    assert post.log10_error_probability(30.0) == pytest.approx(-197.31, abs=0.02)


def test_main_prints_ratio(tmp_path, capsys):
    assert post.main(["20", "5", "--folder", str(folder_with(tmp_path)), "--temperature", "27"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    total = float(figures["noise_total_uv"])
    parts = [float(figures[f"noise_{name}_uv"]) for name in ("current", "ota", "comparator", "held")]
    assert float(figures["current_share_xsq_pct"]) == pytest.approx(64.0, abs=0.1)
    assert total == pytest.approx(math.sqrt(sum(part**2 for part in parts)), rel=1e-3)
    assert float(figures["noise_held_uv"]) == pytest.approx(1e6 * math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12), rel=1e-3)
    assert float(figures["ratio1"]) == pytest.approx(20e-3 / (1e-6 * total), rel=0.01)
    assert float(figures["ratio2"]) == pytest.approx(5e-3 / (1e-6 * total), rel=0.01)
    assert float(figures["noise1_db"]) == pytest.approx(0.2 * 1e-6 * total / 20e-3, rel=0.01)
    current = parts[0]
    assert float(figures["noise_xsq_uv"]) == pytest.approx(current * 0.8, rel=1e-3)
    assert float(figures["noise_xbias_uv"]) == pytest.approx(current * 0.6, rel=1e-3)
    both = math.sqrt(total**2 + current**2)
    assert float(figures["noise_total_both_uv"]) == pytest.approx(both, rel=1e-3)
    assert float(figures["noise_xsq_both_uv"]) == pytest.approx(current * math.sqrt(2) * 0.8, rel=1e-3)
    assert float(figures["noise_total_none_uv"]) == pytest.approx(math.sqrt(total**2 - 0.75 * current**2), rel=1e-3)


def test_missing_spectrum_fails(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "hold_noise_both.dat").unlink()
    assert post.main(["--folder", str(folder), "--temperature", "27"]) == 1


def test_garbled_spectrum_fails(tmp_path):
    folder = folder_with(tmp_path)
    text = (folder / "current_noise_single.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (folder / "current_noise_single.dat").write_text("\n".join(text) + "\n")
    assert post.main(["--folder", str(folder), "--temperature", "27"]) == 1


def test_truncated_spectrum_fails(tmp_path):
    folder = folder_with(tmp_path)
    text = (folder / "comparator_noise.dat").read_text().splitlines()
    (folder / "comparator_noise.dat").write_text("\n".join(text[:40] + [text[40].split()[0]]) + "\n")
    assert post.main(["--folder", str(folder), "--temperature", "27"]) == 1


def test_block_shares_sum_whole_devices(tmp_path):
    path = tmp_path / "sources.dat"
    write_sources(path, {"onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": 3e-12,
                         "onoise.m.xsq.xmn6.msky130_fd_pr__nfet_01v8": 4e-12,
                         "onoise_r.xsq.xr1.x0.rbody": 1e-12})
    shares = post.block_shares(path)
    assert list(shares) == ["xsq", "xbias"]
    assert shares["xsq"] == pytest.approx(100 * 17 / 26)
    assert shares["xbias"] == pytest.approx(100 * 9 / 26)
    write_sources(path, {"onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": 5e-12,
                         "onoise.m.xsq.xmn6.msky130_fd_pr__nfet_01v8": 4e-12})
    assert list(post.block_shares(path)) == ["xbias", "xsq"]


def test_block_shares_without_devices_fail(tmp_path):
    path = tmp_path / "sources.dat"
    path.write_text("onoise_total inoise_total\n4.7e-07 2.9e+02\n")
    with pytest.raises(post.WaveformError, match="no device"):
        post.block_shares(path)
