import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, netlist  # noqa: E402
from model.blocks import MIXER_LOAD, fit_blocks  # noqa: E402
from model.run import RunFailed, compile_model, ngspice, write_spiceinit  # noqa: E402

CORE = ["xcore vdd vss vcm_core vbsf_core vbn_core lo_p_core lo_n_core ip_core in_core qp_core qn_core {pins} iq_core"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])

    write_spiceinit(folder)
    osdi = compile_model(folder)

    # BLOCK BENCHES AND FIT
    params, schematic = fit_blocks(folder, header, cells, vdd)
    for name in sorted(params):
        print(f"fitted {name} {params[name]:.6e} (schematic blocks {schematic[name]:.6e})")
    first = f"* Model parameters at {corner}, written by benches/model.py (make model-params) from block benches"
    params_file = folder / "model_params.spice"
    params_file.write_text(fit.param_text(params, first))

    # MODEL AGAINST THE EXTRACTED CORE
    deck = fit.agreement_deck(header, cells, MIXER_LOAD, osdi, params_file, CORE)
    log = ngspice(folder, {"agreement": deck})["agreement"]
    found = fit.mismatches(log)
    with open(folder / "agreement.txt", "w") as table:
        table.write("code core_db model_db error_db\n")
        for code, (core, model) in sorted(found.items()):
            table.write(f"{code} {core:.4f} {model:.4f} {model - core:+.4f}\n")
    error, code = fit.worst_difference(found)
    print(f"Model (Verilog-A, fitted at {corner}) against the extracted iq_core, 868 MHz, AC, 64 codes")
    print(f"worst_code = {code}")
    print(f"mismatch_error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, fit.FitError, netlist.NetlistError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
