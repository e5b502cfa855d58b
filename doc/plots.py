# Generates the datasheet's PNGs in doc/ from the model records in build/records/ and the transistor spectra of make spectrum: make plots
import argparse
import math
import os
import re
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, "scripts"))
from tone import MeasureError, decode_codes, read_columns  # noqa: E402
from sndr import spectrum  # noqa: E402

PERIOD = 3.125e-9
FULL_SCALE = 3.0
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32}
LIMIT_PCT = 1.5

# transistor spectrum of make spectrum
FIRST_EDGE = 1.0e-9
SETTLE = 64
POINTS = 2048
TONE_BIN = 513

SIZE = (6.4, 4.0)
DPI = 100
MODEL = "model"
TRANSISTORS = "transistors, extracted bank and OTA"


class PlotError(Exception):
    pass


# Reading

def read_summary(folder):
    path = os.path.join(folder, "summary.txt")
    summary = {}
    try:
        with open(path) as stream:
            for line in stream:
                if not line.strip():
                    continue
                match = re.fullmatch(r"(\w+) = (.+)", line.strip())
                if not match:
                    raise PlotError(f"garbled line in {path}: {line.strip()}")
                summary[match[1]] = match[2]
    except OSError:
        raise PlotError(f"no summary in {folder}")
    for name in ("corner", "commit", "date", "calibrated_code", "notch_before_pct", "notch_after_pct", "done_cycle"):
        if name not in summary:
            raise PlotError(f"{path} has no {name}")
    return summary


def read_table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    if data.shape[1] != columns or not np.all(np.isfinite(data)) or len(data) == 0:
        raise PlotError(f"{path} must hold {columns} numbers a line")
    return data


def read_codes(path, points):
    try:
        codes = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    if codes.ndim != 1 or len(codes) != points or not np.all(np.isin(codes, (-3, -1, 1, 3))):
        raise PlotError(f"{path} must hold {points} codes of -3, -1, 1 or 3")
    return codes


def read_poles(path):
    poles = {}
    try:
        with open(path) as stream:
            for line in stream:
                fields = line.split()
                if fields and fields[0] == "code":
                    poles[int(fields[1])] = float(fields[2])
    except (OSError, ValueError, IndexError) as error:
        raise PlotError(f"cannot read the bank codes of {path}: {error}")
    if sorted(poles) != list(range(32)):
        raise PlotError(f"{path} does not hold all 32 bank codes")
    return [poles[code] for code in range(32)]


def records(folder):
    """Every readable run under folder, corners first; failed runs are listed apart."""
    runs, failed = {}, []
    names = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    order = [name for name in CORNERS if name in names]
    order += sorted((name for name in names if name.startswith("tt_sample")), key=lambda name: int(name[9:] or 0))
    for name in order:
        try:
            runs[name] = read_summary(os.path.join(folder, name))
        except PlotError as error:
            failed.append(f"{name} ({error})")
    return runs, failed


def transistor_codes(spectra, corner, level):
    path = os.path.join(spectra, f"{corner}_{level}", "spec", "spectrum", corner, "dout.txt")
    try:
        data = read_columns(path, 3)
        codes = decode_codes(data, PERIOD, FIRST_EDGE, SETTLE + POINTS, VDD[corner.split("_")[0]])
    except MeasureError as error:
        raise PlotError(f"transistor record {path}: {error}")
    code = ""
    try:
        with open(os.path.join(os.path.dirname(path), "command.log")) as stream:
            found = re.search(r"(?m)^trim_code = (\d+)$", stream.read())
            code = found[1] if found else ""
    except OSError:
        pass
    return codes[SETTLE:], path, code


def transistor_run(corner, level, sndr):
    """Date and commit of the make spectrum row in doc/spectrum.md that reads this SNDR."""
    path = os.path.join(root, "doc", "spectrum.md")
    found = None
    with open(path) as stream:
        for line in stream:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 12 and cells[2] == corner and cells[3] == str(level) and cells[11] == "ran":
                try:
                    if abs(float(cells[5]) - sndr) < 0.01:
                        found = (cells[1], cells[0])
                except ValueError:
                    pass
    return found


# Spectra

def dbfs_spectrum(codes):
    points = len(codes)
    window = np.hanning(points + 1)[:points]
    magnitude = np.abs(np.fft.rfft(codes * window))
    frequency = np.arange(len(magnitude)) / (points * PERIOD) / 1e6
    return frequency, 20 * np.log10(np.maximum(magnitude, 1e-12) / (FULL_SCALE / 2 * np.sum(window)))


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.5)
    return fig, axes


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def plot_spectra(runs, record_folder, spectra, out):
    if "tt" not in runs:
        raise PlotError("no model record at tt")
    tt = os.path.join(record_folder, "tt")
    long_codes = read_codes(os.path.join(tt, "long_m6.txt"), 65536)
    short_codes = read_codes(os.path.join(tt, "short_m6.txt"), POINTS)
    transistor, path, trim_code = transistor_codes(spectra, "tt", -6)
    measured = spectrum(transistor, TONE_BIN, PERIOD)
    model_short = spectrum(short_codes, TONE_BIN, PERIOD)
    run = transistor_run("tt", -6, measured["in_band_sndr_db"])
    code = runs["tt"]["calibrated_code"]

    curves = [
        (long_codes, f"{MODEL}, 65536 points, code {code}", "0.6", 0.4),
        (short_codes, f"{MODEL}, 2048 points, code {code}, SNDR {model_short['in_band_sndr_db']:.1f} dB", "tab:blue", 0.9),
        (transistor, f"{TRANSISTORS}, 2048 points, code {trim_code or '?'}, SNDR {measured['in_band_sndr_db']:.1f} dB", "tab:orange", 0.9),
    ]
    made = []
    for name, span, title in (("spectrum_model_transistors.png", (70, 90), "70 to 90 MHz"),
                              ("spectrum_model_transistors_full.png", (0, 160), "full span")):
        fig, axes = figure()
        for codes, label, colour, width in curves:
            frequency, level = dbfs_spectrum(codes)
            keep = (frequency >= span[0]) & (frequency <= span[1])
            axes.plot(frequency[keep], level[keep], color=colour, linewidth=width, label=label)
        axes.axvspan(79, 81, color="tab:green", alpha=0.08, linewidth=0)
        axes.set_xlim(*span)
        axes.set_ylim(-140, 5)
        axes.set_xlabel("Frequency (MHz)")
        axes.set_ylabel("dBFS a bin, Hann window")
        axes.set_title(f"Output spectrum at tt, -6 dBFS, {title} (model and transistors)", fontsize=10)
        axes.legend(fontsize=7, loc="lower right" if span[0] else "lower center")
        made.append(save(fig, out, name))

    words = f"commit {run[0]}, {run[1]}" if run else "commit not found in doc/spectrum.md"
    source = (f"{TRANSISTORS}: make spectrum CORNER=tt LEVEL=-6, {words} (build/spectrum/{os.path.relpath(path, spectra)}); "
              f"{MODEL}: make records at tt, commit {runs['tt']['commit']}, {runs['tt']['date']}")
    return made, source


# Model curves at every corner

def model_source(runs, names):
    used = sorted({(runs[name]["commit"], runs[name]["date"]) for name in names})
    commands = [command for command, chosen in (("make records", any(name in CORNERS for name in names)),
                                                 ("make records-samples", any(name not in CORNERS for name in names)))
                if chosen]
    return f"{MODEL}: {' and '.join(commands)}, " + "; ".join(
        f"commit {commit}, {date}" for commit, date in used) + f" ({', '.join(names)})"


def plot_sndr(runs, record_folder, out):
    fig, axes = figure()
    names = []
    sampled = False
    for name in runs:
        rows = read_table(os.path.join(record_folder, name, "linearity.txt"), 4)
        if name in CORNERS:
            axes.plot(rows[:, 0], rows[:, 1], marker=".", markersize=4, linewidth=1, label=name)
        else:
            axes.plot(rows[:, 0], rows[:, 1], color="0.6", linewidth=0.6,
                      label=None if sampled else "tt mismatch samples")
            sampled = True
        names.append(name)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("In-band SNDR (dB), 79 to 81 MHz")
    axes.set_title("SNDR against input level at the calibrated code (model)", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    return save(fig, out, "sndr_vs_level.png"), model_source(runs, names)


def plot_notch(runs, out):
    fig, axes = figure()
    names = list(runs)
    x = np.arange(len(names))
    before = [float(runs[name]["notch_before_pct"]) for name in names]
    after = [float(runs[name]["notch_after_pct"]) for name in names]
    axes.plot(x, before, "o", color="tab:red", label="before, reset code 16")
    axes.plot(x, after, "s", color="tab:blue", label="after calibration")
    for position, name in zip(x, names):
        axes.annotate(runs[name]["calibrated_code"], (position, float(runs[name]["notch_after_pct"])),
                      textcoords="offset points", xytext=(6, -3), fontsize=7)
    for limit in (-LIMIT_PCT, LIMIT_PCT):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xticks(x, [name.replace("tt_sample", "tt s") for name in names], fontsize=8, rotation=30)
    axes.set_ylabel("Notch against 80 MHz (%)")
    axes.set_title("Notch before and after calibration, limit ±1.5% dashed (model)", fontsize=10)
    axes.legend(fontsize=7)
    return save(fig, out, "notch_calibration.png"), model_source(runs, names)


def plot_f0(runs, record_folder, out):
    fig, axes = figure()
    names = [name for name in runs if name in CORNERS]
    for name in names:
        poles = read_poles(os.path.join(record_folder, name, "parameters.txt"))
        axes.plot(range(32), np.array(poles) / 1e6, marker=".", markersize=4, linewidth=1, label=name)
    axes.axhline(80, color="black", linestyle="--", linewidth=0.8, label="80 MHz")
    axes.set_xlabel("Bank code")
    axes.set_ylabel("Resonator pole f0 (MHz)")
    axes.set_title("Pole against bank code, AC of the extracted bank and OTA with the other blocks", fontsize=9)
    axes.legend(fontsize=7)
    source = model_source(runs, names).replace(f"{MODEL}: ", "transistors, extracted bank and OTA and the other blocks' "
                                              "schematics, the AC runs of the characterization in ", 1)
    return save(fig, out, "f0_vs_code.png"), source


def plot_calibration(runs, record_folder, out):
    fig, axes = figure()
    names = [name for name in runs if name in CORNERS]
    for name in names:
        path = os.path.join(record_folder, name, "calibration_steps.txt")
        steps = read_table(path, 2)
        done = int(runs[name]["done_cycle"])
        # drawn on for 320 cycles past done, so the held code shows
        cycles = np.concatenate(([0], steps[:, 0], [done + 320]))
        codes = np.concatenate(([16], steps[:, 1], [steps[-1, 1]]))
        line, = axes.step(cycles * PERIOD * 1e6, codes, where="post", linewidth=1, label=name)
        axes.plot(done * PERIOD * 1e6, codes[-1], "v", color=line.get_color(), markersize=6)
    axes.set_xlabel("Time from reset release (us), done at the triangles")
    axes.set_ylabel("Bank code")
    axes.set_ylim(-1, 32)
    axes.set_title("Bank code during calibration without input (model)", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    return save(fig, out, "calibration_code.png"), model_source(runs, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves into doc/.")
    parser.add_argument("--records", default=os.path.join(root, "build", "records"))
    parser.add_argument("--spectra", default=os.path.join(root, "build", "spectrum"))
    parser.add_argument("--out", default=os.path.join(root, "doc"))
    args = parser.parse_args(argv)

    runs, failed = records(args.records)
    if not runs:
        print(f"plots.py: no model records under {args.records}", file=sys.stderr)
        return 1

    made, errors = [], []
    steps = [
        lambda: plot_spectra(runs, args.records, args.spectra, args.out),
        lambda: plot_sndr(runs, args.records, args.out),
        lambda: plot_notch(runs, args.out),
        lambda: plot_f0(runs, args.records, args.out),
        lambda: plot_calibration(runs, args.records, args.out),
    ]
    for step in steps:
        try:
            paths, source = step()
        except (PlotError, MeasureError) as error:
            errors.append(str(error))
            continue
        for path in [paths] if isinstance(paths, str) else paths:
            made.append((os.path.relpath(path, root), source))

    lines = ["Generated by doc/plots.py (make plots) from the text records of make records and make records-samples",
             "(build/records/) and the transistor records of make spectrum. Each picture and the runs of its data:", ""]
    lines += [f"{path}: {source}" for path, source in made]
    if failed:
        lines += ["", "Runs without a result, left out: " + "; ".join(failed)]
    with open(os.path.join(args.out, "plots.txt"), "w") as stream:
        stream.write("\n".join(lines) + "\n")

    for path, _ in made:
        print(f"wrote {path} ({os.path.getsize(os.path.join(root, path)) // 1024} kB)")
    for error in errors:
        print(f"plots.py: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
