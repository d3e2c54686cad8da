import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.sinefit import image_rejection_db  # noqa: E402

CODES = 64
UNTRIMMED_CODE = 32  # the search's first trial, held with the half leg on
PLOT_FREQUENCY = 868e6
IRR_LIMIT_DB = 28
MODEL_LIMIT_DB = 0.15   # model against transistors, 64 codes
BAND_COLUMNS = ["code", "frequency", "mismatch_db", "phase_deg"]
MODEL_CODE_COLUMNS = ["code", "mismatch_db"]
MODEL_BAND_COLUMNS = ["frequency", "code", "mismatch_db", "phase_error_deg", "irr_before_db", "irr_after_db"]
CORE_RUN = "Extracted core: make datasheet-plots (core_band, AC)."
MODEL_RUN = "Model: make model-band (Verilog-A model, AC)."
CORNER_COLORS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


class RecordError(ValueError):
    pass


def _rows(path, columns):
    path = Path(path)
    if path.is_dir():
        raise RecordError(f"{path}: a folder, wanted a record file")
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split() != columns:
        raise RecordError(f"{path}: header is not '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise RecordError(f"{path}:{number}: {len(words)} columns, wanted {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no data")
    return np.array(rows)


def read_band(path):
    """Frequencies (sorted) and mismatch and phase difference as [code, frequency] arrays."""
    rows = _rows(path, BAND_COLUMNS)
    frequencies = np.unique(rows[:, 1])
    mismatch = np.full((CODES, len(frequencies)), np.nan)
    phase = np.full((CODES, len(frequencies)), np.nan)
    for code, frequency, value, angle in rows:
        if code != int(code) or not 0 <= code < CODES:
            raise RecordError(f"{path}: code {code} is outside 0 to {CODES - 1}")
        column = np.searchsorted(frequencies, frequency)
        if not np.isnan(mismatch[int(code), column]):
            raise RecordError(f"{path}: code {int(code)} at {frequency:.4g} Hz appears twice")
        mismatch[int(code), column] = value
        phase[int(code), column] = angle
    if np.isnan(mismatch).any():
        missing = np.argwhere(np.isnan(mismatch))[0]
        raise RecordError(f"{path}: no point for code {missing[0]} at {frequencies[missing[1]]:.4g} Hz; the record is truncated")
    return frequencies, mismatch, phase


def read_model_codes(path):
    """A model's mismatch at each code with the half leg on: codes and Q over I in dB."""
    rows = _rows(path, MODEL_CODE_COLUMNS)
    codes = rows[:, 0]
    if sorted(codes) != list(range(CODES)):
        raise RecordError(f"{path}: codes are not exactly 0 to {CODES - 1}")
    order = np.argsort(codes)
    return codes[order], rows[order, 1]


def read_model_band(path):
    """A model's figures across the band, one array for each column of MODEL_BAND_COLUMNS."""
    rows = _rows(path, MODEL_BAND_COLUMNS)
    rows = rows[np.argsort(rows[:, 0])]
    if len(np.unique(rows[:, 0])) != len(rows):
        raise RecordError(f"{path}: a frequency appears twice")
    return {name: rows[:, index] for index, name in enumerate(MODEL_BAND_COLUMNS)}


def phase_error(phase_deg):
    """Phase of Q less phase of I less 90 degrees, wrapped to (-180, 180]."""
    return -((-(np.asarray(phase_deg) - 90) + 180) % 360 - 180)


def trimmed_code(mismatch):
    """The code that the search ends on, for Q over I (dB) at each code with the half leg on.

    Q over I falls as the code rises. The record holds setting code + 0.5, and the search with
    the leg off keeps the largest code at or below the balance point x, so the final setting
    code + 0.5 lies nearest x."""
    mismatch = np.asarray(mismatch, dtype=float)
    if mismatch.shape != (CODES,):
        raise RecordError(f"{mismatch.shape[0]} codes, wanted {CODES}")
    if mismatch[0] <= mismatch[-1]:
        raise RecordError("Q over I does not fall from code 0 to code 63, so I and Q are swapped or the record is wrong")
    if mismatch[0] < 0:
        return 0
    if mismatch[-1] >= 0:
        return CODES - 1
    crossings = np.flatnonzero((mismatch[:-1] >= 0) & (mismatch[1:] < 0))
    if len(crossings) != 1:
        raise RecordError(f"mismatch crosses zero {len(crossings)} times over the codes, wanted once")
    code = crossings[0]
    balance = code + 0.5 + mismatch[code] / (mismatch[code] - mismatch[code + 1])
    return min(int(math.floor(balance)), CODES - 1)


def band_figures(frequencies, mismatch, phase):
    """Per frequency: trimmed code, mismatch and phase error after trim, image rejection before and after."""
    figures = []
    for column, frequency in enumerate(frequencies):
        code = trimmed_code(mismatch[:, column])
        error = float(phase_error(phase[code, column]))
        before = image_rejection_db(10 ** (mismatch[UNTRIMMED_CODE, column] / 20), math.radians(float(phase_error(phase[UNTRIMMED_CODE, column]))))
        after = image_rejection_db(10 ** (mismatch[code, column] / 20), math.radians(error))
        figures.append({"frequency": float(frequency), "code": code, "mismatch_db": float(mismatch[code, column]),
                        "phase_error_deg": error, "irr_before_db": before, "irr_after_db": after})
    return figures


def _save(figure, path, title, models):
    runs = f"{CORE_RUN} {MODEL_RUN}" if models else CORE_RUN
    figure.text(0.01, 0.01, runs, fontsize=6, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, metadata={"Title": title, "Software": "tools/plot_datasheet.py"})
    plt.close(figure)


def _style_legend(axes, corners, entries, ncol=2):
    """One entry for each corner's colour, then one for each marker or line style."""
    handles = [Line2D([], [], color=CORNER_COLORS.get(corner), linewidth=3, label=corner) for corner in corners]
    handles += [Line2D([], [], color="black", label=label, **style) for label, style in entries]
    handles += [handle for handle in axes.get_legend_handles_labels()[0] if handle.get_label().startswith("limit")]
    axes.legend(handles=handles, fontsize=7, ncol=ncol, loc="upper left" if ncol > 2 else "best")


def plot_codes(bands, path, models=None):
    models = models or {}
    if models:
        figure, (axes, difference) = plt.subplots(2, 1, figsize=(6.4, 5), dpi=90, sharex=True,
                                                  gridspec_kw={"height_ratios": (3, 1.3)})
    else:
        figure, axes = plt.subplots(figsize=(6.4, 4), dpi=90)
    for corner, (frequencies, mismatch, _) in bands.items():
        column = int(np.argmin(abs(frequencies - PLOT_FREQUENCY)))
        if abs(frequencies[column] - PLOT_FREQUENCY) > 1e6:
            raise RecordError(f"{corner}: the record has no point at {PLOT_FREQUENCY / 1e6:.0f} MHz")
        axes.plot(np.arange(CODES), mismatch[:, column], "o", markersize=3, color=CORNER_COLORS.get(corner))
        if corner in models:
            codes, model = models[corner]
            difference.plot(codes, model - mismatch[codes.astype(int), column], "-", linewidth=1,
                            color=CORNER_COLORS.get(corner))
    for corner, (codes, mismatch) in models.items():
        axes.plot(codes, mismatch, "-", linewidth=1, color=CORNER_COLORS.get(corner))
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_ylabel("Q over I (dB)")
    axes.set_xlim(0, CODES - 1)
    axes.set_title("Amplitude mismatch against code at 868 MHz")
    entries = [("extracted core", {"marker": "o", "markersize": 3, "linestyle": "none"})]
    if models:
        entries.append(("model", {"linewidth": 1}))
        for limit, label in ((MODEL_LIMIT_DB, f"limit, {MODEL_LIMIT_DB} dB"), (-MODEL_LIMIT_DB, None)):
            difference.axhline(limit, color="red", linestyle="--", linewidth=0.8, label=label)
        difference.legend(fontsize=7, loc="upper right")
        difference.axhline(0, color="grey", linewidth=0.5)
        difference.set_ylim(-0.2, 0.2)
        difference.set_ylabel("model less\ncore (dB)")
        difference.set_xlabel("trim code (half leg on)")
    else:
        axes.set_xlabel("trim code (half leg on)")
    _style_legend(axes, list(dict.fromkeys([*bands, *models])), entries)
    _save(figure, path, "Amplitude mismatch against code at 868 MHz", models)


def plot_phase(figures_by_corner, path, models=None):
    models = models or {}
    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=90)
    for corner, figures in figures_by_corner.items():
        axes.plot([row["frequency"] / 1e9 for row in figures], [row["phase_error_deg"] for row in figures], "o",
                  markersize=3, color=CORNER_COLORS.get(corner))
    for corner, model in models.items():
        axes.plot(model["frequency"] / 1e9, model["phase_error_deg"], "-", linewidth=1, color=CORNER_COLORS.get(corner))
    for limit, label in ((2, "limit, 1.0 GHz row"), (-2, None)):
        axes.axhline(limit, color="red", linestyle="--", linewidth=0.8, label=label)
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("quadrature phase error (deg)")
    axes.set_ylim(-2.5, 2.5)
    axes.set_title("Phase error at the trimmed code")
    entries = [("extracted core", {"marker": "o", "markersize": 3, "linestyle": "none"})]
    if models:
        entries.append(("model", {"linewidth": 1}))
    _style_legend(axes, list(dict.fromkeys([*figures_by_corner, *models])), entries)
    _save(figure, path, "Phase error at the trimmed code", models)


def plot_irr(figures_by_corner, path, models=None):
    models = models or {}
    figure, axes = plt.subplots(figsize=(6.4, 4), dpi=90)
    for corner, figures in figures_by_corner.items():
        frequency = [row["frequency"] / 1e9 for row in figures]
        color = CORNER_COLORS.get(corner)
        axes.plot(frequency, [row["irr_after_db"] for row in figures], "o", markersize=4, color=color)
        axes.plot(frequency, [row["irr_before_db"] for row in figures], "o", markersize=4, color=color,
                  markerfacecolor="none")
    for corner, model in models.items():
        color = CORNER_COLORS.get(corner)
        axes.plot(model["frequency"] / 1e9, model["irr_after_db"], "-", linewidth=1, color=color)
        axes.plot(model["frequency"] / 1e9, model["irr_before_db"], ":", linewidth=1, color=color)
    axes.axhline(IRR_LIMIT_DB, color="red", linestyle="--", linewidth=0.8, label=f"limit, {IRR_LIMIT_DB} dB")
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("image rejection (dB)")
    axes.set_ylim(0, 85)
    axes.set_title("Image rejection before and after trim")
    entries = [("extracted core, after trim", {"marker": "o", "markersize": 4, "linestyle": "none"}),
               (f"extracted core, code {UNTRIMMED_CODE}",
                {"marker": "o", "markersize": 4, "linestyle": "none", "markerfacecolor": "none"})]
    if models:
        entries += [("model, after trim", {"linewidth": 1}),
                    (f"model, code {UNTRIMMED_CODE}", {"linewidth": 1, "linestyle": ":"})]
    _style_legend(axes, list(dict.fromkeys([*figures_by_corner, *models])), entries, ncol=3)
    _save(figure, path, "Image rejection before and after trim", models)


def table(figures_by_corner):
    lines = ["| Corner | Frequency (MHz) | Code | Mismatch after trim (dB) | Phase error (deg) | IRR at code 32 (dB) | IRR after trim (dB) |",
             "|---|---|---|---|---|---|---|"]
    for corner, figures in figures_by_corner.items():
        for row in figures:
            lines.append(f"| {corner} | {row['frequency'] / 1e6:.0f} | {row['code']} | {row['mismatch_db']:+.3f} | "
                         f"{row['phase_error_deg']:+.2f} | {row['irr_before_db']:.1f} | {row['irr_after_db']:.1f} |")
    return "\n".join(lines)


def _corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=PATH")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from records of core_band.")
    parser.add_argument("--band", type=_corner_path, action="append", required=True,
                        help="CORNER=core_band.dat of one corner, given once for each corner")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--model-codes", type=_corner_path, action="append", default=[],
                        help="CORNER=file of the model's mismatch at 868 MHz (columns code mismatch_db), once a corner")
    parser.add_argument("--model-band", type=_corner_path, action="append", default=[],
                        help="CORNER=file of the model's figures across the band, once a corner")
    parser.add_argument("--table", help="Markdown table of the figures after trim to write")
    options = parser.parse_args(argv)

    try:
        bands = {corner: read_band(path) for corner, path in options.band}
        figures = {corner: band_figures(*band) for corner, band in bands.items()}
        model_codes = {corner: read_model_codes(path) for corner, path in options.model_codes}
        model_band = {corner: read_model_band(path) for corner, path in options.model_band}
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        plot_codes(bands, out / "datasheet_mismatch_868.png", model_codes)
        plot_phase(figures, out / "datasheet_phase_error.png", model_band)
        plot_irr(figures, out / "datasheet_irr.png", model_band)
    except RecordError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    text = table(figures)
    if options.table:
        Path(options.table).write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
