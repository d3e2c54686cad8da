import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.sinefit import WaveformError, fit, read_waveforms  # noqa: E402

FREQUENCY = float(os.environ.get("SIGNOFF_FLO", "1e9"))  # the deck's flo
WINDOW_START = 45e-9  # the deck records from 44 ns to 70 ns


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("core_1g_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = fit(*read_waveforms(Path(folder) / "core_1g.dat"), FREQUENCY, start=WINDOW_START)
    except WaveformError as error:
        print(f"core_1g_post: {error}", file=sys.stderr)
        return 1
    if result.periods < 20:
        print(f"core_1g_post: only {result.periods} periods after settling, wanted 20", file=sys.stderr)
        return 1
    print(f"phase_error_deg = {abs(result.phase_error_deg):.4f}")
    print(f"swing_mv = {1e3 * result.swing:.2f}")
    print(f"mismatch_db = {result.mismatch_db:.4f}")
    print(f"irr_db = {result.irr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
