#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py
# Plots of the datasheet from bench run folders
# ============================================================================
"""Write the datasheet's plots from sign-off run folders.

Usage: python3 doc/datasheet_plots.py --write RUN --read RUN --stress RUN
       --separation RUN --offset RUN [--model RUN] [--out doc]

Each RUN is a folder written by `signoff sim` or `signoff run`. A plot whose
run is missing or unreadable stops the script, except the model's, which is
left out with a note until the model bench has run.
"""

import argparse
import io
import pathlib
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import run_files  # noqa: E402

GENERATOR = "doc/datasheet_plots.py"
DPI = 90
STRESS_LIMIT_V = 1.98
SEPARATION_LIMIT_UA = 4.0
OFFSET_SIGMA_LIMIT = 0.25
BER_STRETCH_LOG10 = -6.0

WRITE_VECTORS = {
    "wr": "v(wr)",
    "wl_on15": "v(xcolumn.wlm15)",
    "wl_on14": "v(xcolumn.wlm14)",
    "bl": "v(xcolumn.bl15)",
    "sl": "v(xcolumn.sl15)",
    "x15": "v(xcolumn.x15)",
    "x14": "v(xcolumn.x14)",
    "i15": "v(xcolumn.xjunction15.current)",
    "i14": "v(xcolumn.xjunction14.current)",
}
READ_VECTORS = {
    "rd": "v(rd)",
    "wl0": "v(xjewra.xarray.xcolumn0.wlm0)",
    "wl1": "v(xjewra.xarray.xcolumn0.wlm1)",
    "bl": "v(xjewra.xarray.xcolumn0.bl1)",
    "x0": "v(xjewra.xarray.xcolumn0.x0)",
    "x1": "v(xjewra.xarray.xcolumn0.x1)",
    "rl": "v(xjewra.xarray.xcolumn0.rl1)",
    "rlr": "v(xjewra.xarray.xcolumn0.rlr1)",
    "se": "v(se)",
    "dout": "v(dout0)",
}
STRESS_VECTORS = ["max_pair_trace", "v(wr)", "v(wl_on15)", "v(wl_on14)",
                  "v(xcolumn.bl15)", "v(xcolumn.sl15)"]


def footer(figure, text):
    figure.text(0.99, 0.005, f"{GENERATOR}, {text}", ha="right", va="bottom",
                fontsize=6, color="0.4")


def finish(figure, axes, source, path, legend=None, bottom=0.03):
    for axis in axes:
        if legend is not None:
            axis.legend(fontsize=6, **legend)
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    footer(figure, source)
    save(figure, path)


def save(figure, path):
    # A 64-colour palette keeps each plot near a third of its RGBA size.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path} ({pathlib.Path(path).stat().st_size // 1024} kB)")


def scaled(values, factor):
    return [value * factor for value in values]


def read_window(time, rd, vdd_half):
    """Times of the first read: from 2 ns before rd rises to the end of the run."""
    for index, value in enumerate(rd):
        if value > vdd_half:
            return max(time[index] - 2e-9, time[0]), time[-1]
    raise ValueError("rd never rises in the read waveforms")


# ----------------------------------------------------------------------------
# Write and read
# ----------------------------------------------------------------------------
def timing_plot(write_run, read_run, path):
    write_file = pathlib.Path(write_run) / "spec" / "write" / "tt" / "write_wave.txt"
    read_file = pathlib.Path(read_run) / "spec" / "energy" / "tt" / "read_wave.txt"
    write = run_files.waveform(write_file, WRITE_VECTORS.values())
    read = run_files.waveform(read_file, READ_VECTORS.values())
    figure, axes = plt.subplots(3, 2, figsize=(10, 6.6), sharex="col")

    time = scaled(write["time"], 1e9)
    column = axes[:, 0]
    for name, label in (("wl_on15", "wl, row 15"), ("wl_on14", "wl, row 14"), ("wr", "wr")):
        column[0].plot(time, write[WRITE_VECTORS[name]], label=label, lw=1)
    for name, label in (("bl", "bl"), ("sl", "sl"), ("x15", "X, row 15"), ("x14", "X, row 14")):
        column[1].plot(time, write[WRITE_VECTORS[name]], label=label, lw=1)
    for name, label in (("i15", "row 15, 1 to 0 (AP to P)"), ("i14", "row 14, 0 to 1 (P to AP)")):
        column[2].plot(time, scaled(write[WRITE_VECTORS[name]], 1e6), label=label, lw=1)
    column[0].set_title("Write 0 then write 1, one column, tt", fontsize=9)
    column[0].set_ylabel("V")
    column[1].set_ylabel("V")
    column[2].set_ylabel("junction current, uA")
    column[2].set_xlabel("time, ns")

    start, stop = read_window(read["time"], read[READ_VECTORS["rd"]],
                              0.5 * max(read[READ_VECTORS["rd"]]))
    keep = [index for index, value in enumerate(read["time"]) if start <= value <= stop]
    time = [read["time"][index] * 1e9 for index in keep]
    column = axes[:, 1]
    for name, label in (("rd", "rd"), ("se", "se"), ("dout", "dout[0]")):
        column[0].plot(time, [read[READ_VECTORS[name]][index] for index in keep], label=label, lw=1)
    for name, label in (("wl0", "wl, row 0 (P)"), ("wl1", "wl, row 1 (AP)"), ("bl", "bl"),
                        ("x0", "X, row 0"), ("x1", "X, row 1")):
        column[1].plot(time, [read[READ_VECTORS[name]][index] for index in keep], label=label, lw=1)
    for name, label in (("rl", "rl"), ("rlr", "rlr")):
        column[2].plot(time, [read[READ_VECTORS[name]][index] for index in keep], label=label, lw=1)
    column[0].set_title("Read-mode entry, a read of row 0, exit, and a burst, column 0, tt",
                        fontsize=9)
    column[0].set_ylabel("V")
    column[1].set_ylabel("V")
    column[2].set_ylabel("V")
    column[2].set_xlabel("time, ns")

    finish(figure, axes.flat, f"write bench in {write_run}, energy bench in {read_run}", path,
           legend={"loc": "best", "ncol": 2}, bottom=0.02)


# ----------------------------------------------------------------------------
# Stress at ff_hot
# ----------------------------------------------------------------------------
def stress_plot(stress_run, path):
    folder = pathlib.Path(stress_run) / "spec" / "stress" / "ff_hot"
    wave = run_files.waveform(folder / "stress_wave.txt", STRESS_VECTORS)
    pair = run_files.log_label(folder / "run.log", "worst pair").split()
    peak = run_files.figure(folder / "run.log", "max_pair_v")
    if len(pair) != 2:
        raise ValueError(f"{folder}/run.log names no pair of nets")
    magnitude = [abs(value) for value in wave["max_pair_trace"]]
    if abs(max(magnitude) - peak) > 1e-3 * peak:
        raise ValueError(f"stress waveform peaks at {max(magnitude):.4f} V, the bench printed {peak}")

    time = scaled(wave["time"], 1e9)
    figure, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                gridspec_kw={"height_ratios": [3, 2]})
    axes[0].plot(time, magnitude, lw=1, color="C3", label=f"|v({pair[0]}) - v({pair[1]})|")
    axes[0].axhline(STRESS_LIMIT_V, color="k", ls="--", lw=0.8, label="limit, 1.98 V")
    at = time[magnitude.index(max(magnitude))]
    axes[0].annotate(f"{peak:.3f} V at {at:.2f} ns", (at, peak), textcoords="offset points",
                     xytext=(12, -4), fontsize=7)
    axes[0].set_ylabel("pair voltage, V")
    axes[0].set_title("Largest nfet_01v8 terminal pair during writes, ff_hot, VDDH 3.6 V",
                      fontsize=9)
    for name, label in (("v(wl_on15)", "wl_on, row 15 (write 0)"),
                        ("v(wl_on14)", "wl_on, row 14 (write 1)"), ("v(wr)", "wr"),
                        ("v(xcolumn.bl15)", "bl"), ("v(xcolumn.sl15)", "sl")):
        axes[1].plot(time, wave[name], lw=1, label=label)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time, ns")
    finish(figure, axes, f"stress bench in {stress_run}", path,
           legend={"loc": "upper right"}, bottom=0.02)


# ----------------------------------------------------------------------------
# Separation, offset and the model by corner
# ----------------------------------------------------------------------------
def separation_plot(separation_run, path):
    by_corner = run_files.row_by_corner(run_files.values(separation_run), "separation")
    corners = [corner for corner in run_files.CORNERS if corner in by_corner]
    if not corners:
        raise ValueError(f"{separation_run} holds no separation figures")
    figure, axis = plt.subplots(figsize=(7, 4))
    markers = {}
    for position, corner in enumerate(corners):
        entries = by_corner[corner]
        worst = min(value for _, value in entries)
        for where, value in entries:
            case = " ".join(where.split()[1:]) or "nominal"
            marker = markers.setdefault(case, "osD^v<>"[len(markers) % 7])
            axis.plot(position, value, marker, ms=5, color="C0", mfc="none",
                      label=case if position == 0 else None)
        axis.plot(position, worst, "_", ms=20, color="C3", mew=2,
                  label="worst" if position == 0 else None)
        axis.annotate(f"{worst:.2f}", (position, worst), textcoords="offset points",
                      xytext=(12, -3), fontsize=7)
    axis.axhline(SEPARATION_LIMIT_UA, color="k", ls="--", lw=0.8, label="limit, 4 uA")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("cell against reference current, uA")
    axis.set_title("Separation by corner, R_P at +-3 sigma, 16 columns", fontsize=9)
    axis.set_ylim(bottom=0)
    finish(figure, [axis], f"separation bench in {separation_run}", path,
           legend={"loc": "lower right"})


def offset_plot(offset_run, path):
    samples = run_files.sample_figures(offset_run, "offset", "offset_over_sep")
    corners = [corner for corner in run_files.CORNERS if corner in samples]
    figure, axis = plt.subplots(figsize=(7, 4))
    for position, corner in enumerate(corners):
        values = samples[corner]
        if len(values) < 2:
            raise ValueError(f"{offset_run} holds fewer than two samples at {corner}")
        spread = [position - 0.25 + 0.5 * index / (len(values) - 1) for index in range(len(values))]
        axis.plot(spread, values, ".", ms=4, color="C0")
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        axis.errorbar(position + 0.35, mean, yerr=3 * sigma, fmt="o", ms=3, color="C3", capsize=3)
        axis.annotate(f"sigma {sigma:.3f}\n{len(values)} samples", (position, max(values)),
                      textcoords="offset points", xytext=(-18, 6), fontsize=6)
    axis.axhline(0, color="0.5", lw=0.5)
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("offset over the corner's worst separation")
    axis.set_title(f"Read-path offset, fixed-seed mismatch (sigma limit {OFFSET_SIGMA_LIMIT}, "
                   "mean +-3 sigma in red)", fontsize=9)
    finish(figure, [axis], f"offset bench in {offset_run}", path)


def model_plot(model_run, path):
    """The model's bit-error rate by corner, or None while the model has not run."""
    try:
        single = run_files.corner_figures(model_run, "model", "ber_log10")
        array = run_files.corner_figures(model_run, "model", "array_ber_log10")
    except (FileNotFoundError, ValueError) as error:
        print(f"model plot not made, not yet run: {error}")
        return None
    corners = [corner for corner in run_files.CORNERS if corner in single]
    figure, axis = plt.subplots(figsize=(7, 4))
    for position, corner in enumerate(corners):
        axis.bar(position - 0.18, single[corner][-1][1], width=0.34, color="C0",
                 label="one read, worse state" if position == 0 else None)
        if corner in array:
            axis.bar(position + 0.18, array[corner][-1][1], width=0.34, color="C1",
                     label="256 bits" if position == 0 else None)
    axis.axhline(BER_STRETCH_LOG10, color="k", ls="--", lw=0.8, label="stretch goal, 1e-6")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("log10 of bit-error rate")
    axis.set_title("Model bit-error rate by corner", fontsize=9)
    finish(figure, [axis], f"model bench in {model_run}", path,
           legend={"loc": "lower right"})
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", required=True)
    parser.add_argument("--read", required=True)
    parser.add_argument("--stress", required=True)
    parser.add_argument("--separation", required=True)
    parser.add_argument("--offset", required=True)
    parser.add_argument("--model")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    timing_plot(args.write, args.read, out / "datasheet_timing.png")
    stress_plot(args.stress, out / "datasheet_stress.png")
    separation_plot(args.separation, out / "datasheet_separation.png")
    offset_plot(args.offset, out / "datasheet_offset.png")
    if args.model:
        model_plot(args.model, out / "datasheet_ber.png")
    else:
        print("model plot not made, not yet run: no model run given")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")
