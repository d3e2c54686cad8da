import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import draws, fit, netlist, search  # noqa: E402
from model.blocks import fit_blocks, seeded_header  # noqa: E402
from model.run import RunFailed, compile_model, ngspice, write_spiceinit  # noqa: E402

DRAWS = 200
SEEDS = range(1, 17)
LIMIT_DB = 0.5
FREQS = [400e6, 550e6, 700e6, 868e6, 1000e6]
AC_GROUPS = [(400e6, 700e6, 3), (736e6, 1000e6, 3)]   # 400, 550, 700 and 736, 868, 1000 MHz


def main():
    start = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = Path(cells).read_text()

    write_spiceinit(folder)
    osdi = compile_model(folder)

    # NOMINAL MODEL AT THE CORNER
    params, _ = fit_blocks(folder, str(header), cells, vdd)
    print(f"Model fitted at {corner}, {vdd} V: detector gain {params['det_gain']:.4g} V/V^2, "
          f"residual {1e3 * params['det_residual']:.3f} mV")

    # SPREADS FROM SEEDED PARTS RUNS
    seed_decks = {}
    for seed in SEEDS:
        seeded = folder / f"header_seed{seed}.spice"
        seeded.write_text(seeded_header(header.read_text(), seed))
        seed_decks[f"parts_seed{seed}"] = fit.parts_deck(text, seeded, cells, vdd)
    logs = ngspice(folder, seed_decks)
    samples = [fit.fit_parts(fit.values(logs[name]), text) for name in seed_decks]
    spread = draws.spreads(samples)
    first = (f"* Relative spreads of the drawn model parameters at {corner}, written by benches/yield.py "
             f"(make yield) from {len(SEEDS)} seeded runs of the network's parts")
    (folder / "spreads.spice").write_text(fit.param_text(spread, first))
    for name in sorted(spread):
        print(f"spread {name} {100 * spread[name]:.4f} %")
    if max(spread.values()) <= 0:
        raise fit.FitError("the seeded runs show no mismatch at all")

    # DRAWS
    model_file = ROOT / "model" / "iq_model.spice"
    set_code = ROOT / "benches" / "set_code.ctl"
    decks = {}
    for index in range(DRAWS):
        drawn = dict(params)
        drawn.update(draws.draw(params, spread, seed=index + 1))
        params_file = folder / f"draw{index + 1}.spice"
        params_file.write_text(fit.param_text(drawn, f"* mismatch draw {index + 1}"))
        decks[f"draw{index + 1}"] = search.draw_deck(params_file, model_file, osdi, set_code, vdd, AC_GROUPS)
    logs = ngspice(folder, decks)

    passed = 0
    worst = (0.0, None, None)
    with open(folder / "draws.txt", "w") as table:
        table.write("draw " + " ".join(f"code_{freq / 1e6:.0f} db_{freq / 1e6:.0f}" for freq in FREQS) + "\n")
        for index in range(DRAWS):
            found = search.amplitudes(logs[f"draw{index + 1}"])
            result = search.trimmed_mismatch(found, FREQS, params["det_gain"], params["det_residual"])
            table.write(f"{index + 1} " + " ".join(f"{result[f][0]} {result[f][1]:+.4f}" for f in FREQS) + "\n")
            largest = max(abs(result[f][1]) for f in FREQS)
            passed += largest <= LIMIT_DB
            if largest > worst[0]:
                freq = max(FREQS, key=lambda f: abs(result[f][1]))
                worst = (largest, index + 1, freq)

    print(f"Model (Verilog-A) draws at {corner}, {vdd} V, trimmed by the sequencer's search on the model detector, "
          f"at {', '.join(f'{f / 1e9:.3g}' for f in FREQS)} GHz")
    print(f"worst draw {worst[1]} at {worst[2] / 1e6:.0f} MHz, {worst[0]:.3f} dB")
    print(f"draws = {DRAWS}")
    print(f"worst_mismatch_db = {worst[0]:.4f}")
    print(f"pass_pct = {100 * passed / DRAWS:.1f}")
    print(f"run time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, fit.FitError, netlist.NetlistError, search.SearchError, KeyError, ValueError,
            OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        sys.exit(1)
