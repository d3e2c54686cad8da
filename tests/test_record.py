import math

import pytest

from tools import record_crossings, record_loop_codes, record_loop_seeds
from tools.run_logs import RunError, conditions, figures, replace_section

HEADER = """* run at {process}, {vdd} V, {temp} C
.param MC_MM_SWITCH={mismatch}
.include /pdk/combined/continuous/parameters_fet_{process}.spice
.include /pdk/combined/continuous/parameters_res_{res}.spice
.include /pdk/combined/continuous/parameters_cap_{res}.spice
.option seed={seed} num_threads=1
.temp {temp}
.param vdd={vdd}
"""


def run_folder(folder, log, post="", process="ff", res="low", vdd=1.62, temp=125, seed=1, mismatch=0):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(HEADER.format(process=process, res=res, vdd=vdd, temp=temp, seed=seed, mismatch=mismatch))
    (folder / "run.log").write_text(f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n{log}")
    if post:
        (folder / "post.log").write_text(post)
    return folder


def ac_log(balances):
    return "".join(f"code {code} balance {value} Hz design 1e9 Hz phase 90.1\n" for code, value in enumerate(balances))


NOTE = "# Crossings\n\nText.\n\n<!-- crossings begin -->\nold\n<!-- crossings end -->\n\nMore text.\n"


def crossing_runs(root, temp=125):
    run_folder(root / "ff_hot" / "core_1g" / "spec" / "core_1g" / "ff_temp_125_vdd_1.62",
               "best_code = 2.9e+01\nbalance_code = 2.93e+01\n", "phase_error_deg = 0.1600\nswing_mv = 395.00\n", temp=temp)
    run_folder(root / "ff_hot" / "core_ac" / "spec" / "core_ac" / "ff_temp_125_vdd_1.62",
               ac_log([350e6 + 25e6 * code for code in range(64)]) + "ac_phase_error_deg = 4.1e-01\n")


def test_figures_and_conditions(tmp_path):
    folder = run_folder(tmp_path / "run", "x = 1.5e+00\nfbalance = failed\nx = 2.5\n", "irr_db = 41.3\n", process="ss", res="high", temp=-40)
    found = figures(folder)
    assert found["x"] == 2.5 and found["irr_db"] == 41.3 and math.isnan(found["fbalance"])
    where = conditions(folder)
    assert (where["process"], where["res"], where["cap"], where["temp"], where["vdd"]) == ("ss", "high", "high", "-40", "1.62")
    assert where["log_temps"] == [-40.0] and not where["mismatch"]


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError):
        figures(tmp_path)


def test_balance_code_at_low_band_edge():
    balances = [376e6 - 2 * 27e6 + 27e6 * code for code in range(64)]
    assert record_crossings.balance_code(ac_log(balances).splitlines()) == pytest.approx(2 + 24 / 27)
    assert record_crossings.balance_code(ac_log([450e6 + 1e6 * code for code in range(64)]).splitlines()) == -1
    assert record_crossings.balance_code(ac_log([100e6 + 1e6 * code for code in range(64)]).splitlines()) == 64


def test_garbled_ac_log_fails():
    balances = [350e6 + 25e6 * code for code in range(64)]
    with pytest.raises(RunError):
        record_crossings.balance_code(ac_log(balances[:40]).splitlines())
    balances[10] = 0
    with pytest.raises(RunError):
        record_crossings.balance_code(ac_log(balances).splitlines())


def test_crossing_note(tmp_path):
    crossing_runs(tmp_path / "runs")
    note = tmp_path / "note.md"
    note.write_text(NOTE)
    assert record_crossings.main([str(tmp_path / "runs"), str(note), "--crossings", "ff_hot", "--benches", "core_1g", "core_ac"]) == 0
    text = note.read_text()
    assert text.startswith("# Crossings\n\nText.\n") and text.endswith("<!-- crossings end -->\n\nMore text.\n")
    assert "| ff_hot | ff, res low, cap low, 1.62 V, 125 C |" in text
    assert "| core_1g | phase error at 1.0 GHz (deg) | ≤ 2 | 0.160 |" in text
    assert "| core_1g | balance code at 1.0 GHz | 1 to 62 | 29.30 |" in text
    assert "| core_ac | balance code at 0.40 GHz | 1 to 62 | 2.00 |" in text
    assert "old" not in text


def test_missed_and_absent_runs_fail(tmp_path):
    crossing_runs(tmp_path / "runs")
    log = tmp_path / "runs" / "ff_hot" / "core_ac" / "spec" / "core_ac" / "ff_temp_125_vdd_1.62" / "run.log"
    log.write_text("Doing analysis at TEMP = 125.000000\n" + ac_log([450e6 + 1e6 * code for code in range(64)]) + "ac_phase_error_deg = 0.4\n")
    text, problems = record_crossings.record(tmp_path / "runs", ["ff_hot"], ["core_1g", "core_ac", "stability"])
    assert "| core_ac | balance code at 0.40 GHz | 1 to 62 | below 0, missed |" in text
    assert "| stability | integrator phase margin (deg) | ≥ 60 | not run |" in text
    assert problems == ["ff_hot: stability was not run", "ff_hot: core_ac balance code at 0.40 GHz is below 0, outside 1 to 62"]


def test_wrong_temperature_fails(tmp_path):
    crossing_runs(tmp_path / "runs")
    log = tmp_path / "runs" / "ff_hot" / "core_1g" / "spec" / "core_1g" / "ff_temp_125_vdd_1.62" / "run.log"
    log.write_text(log.read_text().replace("TEMP = 125.0", "TEMP = 27.0"))
    _, problems = record_crossings.record(tmp_path / "runs", ["ff_hot"], ["core_1g"])
    assert problems and "ran at" in problems[0]


def test_ngspice_error_is_no_result(tmp_path):
    crossing_runs(tmp_path / "runs")
    log = tmp_path / "runs" / "ff_hot" / "core_1g" / "spec" / "core_1g" / "ff_temp_125_vdd_1.62" / "run.log"
    log.write_text(log.read_text() + "doAnalyses: TRAN:  Timestep too small\n")
    text, problems = record_crossings.record(tmp_path / "runs", ["ff_hot"], ["core_1g"])
    assert "| core_1g | phase error at 1.0 GHz (deg) | ≤ 2 | failed |" in text and "gave no result" in problems[0]


def test_note_without_markers_fails(tmp_path):
    crossing_runs(tmp_path / "runs")
    note = tmp_path / "note.md"
    note.write_text("# Crossings\n")
    assert record_crossings.main([str(tmp_path / "runs"), str(note), "--crossings", "ff_hot", "--benches", "core_1g"]) == 1
    with pytest.raises(RunError):
        replace_section(note, "crossings", "table")


def loop_runs(out, seeds, irr=41.0):
    base = out / "spec" / "loop_868"
    run_folder(base / "tt", "", f"irr_db = 48.0\ncode = 31\nmismatch_db = -0.06\nphase_error_deg = 0.18\nsettle_us = 1.86\n",
               process="tt", res="nom", vdd=1.8, temp=27)
    for seed in seeds:
        run_folder(base / f"tt_sample_{seed}", "",
                   f"irr_db = {irr}\ncode = 30\nmismatch_db = 0.1\nphase_error_deg = 0.5\nsettle_us = 1.86\n",
                   process="tt", res="nom", vdd=1.8, temp=27, seed=seed, mismatch=1)


def test_loop_seed_note(tmp_path):
    loop_runs(tmp_path / "out", range(1, 6))
    note = tmp_path / "note.md"
    note.write_text("# Seeds\n\n<!-- loop seeds begin -->\n<!-- loop seeds end -->\n")
    assert record_loop_seeds.main([str(tmp_path / "out"), str(note), "--samples", "5"]) == 0
    text = note.read_text()
    assert "| no mismatch | 48.0 | 31 | -0.060 | 0.180 | 1.86 |" in text
    assert "| sample, seed 5 | 41.0 | 30 | 0.100 | 0.500 | 1.86 |" in text
    assert text.index("seed 2 |") < text.index("seed 5 |")


def test_loop_seeds_short_or_missed_fail(tmp_path):
    loop_runs(tmp_path / "short", range(1, 4))
    assert record_loop_seeds.record(tmp_path / "short", 5)[1]
    loop_runs(tmp_path / "low", range(1, 6), irr=25.0)
    text, problems = record_loop_seeds.record(tmp_path / "low", 5)
    assert len(problems) == 5 and "25.0, missed" in text


def code_run(root, bench, corner, code, best, irr=40.0):
    run_folder(root / bench / corner / "spec" / bench / corner,
               f"best_ac_code = {best}\nbest_ac_mismatch_db = 0.01\nfinal_ac_code = {code}\nfinal_ac_mismatch_db = 0.05\n",
               f"irr_db = {irr}\ncode = {code}\nmismatch_db = 0.02\nsettle_us = 1.86\npower_mw = 5.5\n",
               process=corner, res="nom", vdd=1.8, temp=27)


def test_loop_codes_note(tmp_path):
    code_run(tmp_path / "runs", "loop_433_ref", "tt", 10, 10)
    code_run(tmp_path / "runs", "loop_433_ref", "ss", 14, 13)
    note = tmp_path / "note.md"
    note.write_text("# Codes\n\n<!-- loop codes begin -->\n<!-- loop codes end -->\n")
    assert record_loop_codes.main([str(tmp_path / "runs"), str(note), "--benches", "loop_433_ref", "--corners", "tt", "ss"]) == 0
    text = note.read_text()
    assert "| loop_433_ref | tt | tt, res nom, cap nom, 1.8 V, 27 C | 40.0 | 10 | 10 | 0.050 | 0.010 | 0.020 | 1.86 | 5.50 |" in text
    assert "loop_433_ref at ss: final code 14 is one step from the best code by AC, 13" in text


def test_loop_codes_far_low_or_missing_fail(tmp_path):
    code_run(tmp_path / "runs", "loop_868_ref", "tt", 31, 28, irr=25.0)
    text, problems = record_loop_codes.record(tmp_path / "runs", ["loop_868_ref"], ["tt", "ff"])
    assert "one step" not in text and "25.0, missed" in text
    assert any("3 steps" in problem for problem in problems)
    assert any("loop_868_ref at ff gave no result" in problem for problem in problems)
