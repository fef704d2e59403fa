"""Model records"""

import argparse
import csv
import glob
import math
import os
import re
import sys

from measure.im3 import im3_dbc, last_window
from measure.response import TARGET_HZ
from measure.table import TableError, read_columns

TEMPERATURE_FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[0-9.]+)$")
AMPLITUDE_FOLDER = re.compile(r"^tt_im3_amplitude_(?P<volts>[0-9.]+)$")


def read_codes(path):
    """Read a model bench's codes.csv as a list of rows of floats, by code."""
    try:
        with open(path, encoding="ascii", newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    try:
        table = {int(row["code"]): {name: float(value) for name, value in row.items() if name != "code"} for row in rows}
    except (KeyError, ValueError) as error:
        raise TableError(f"{path}: unparsed row") from error
    if sorted(table) != list(range(16)):
        raise TableError(f"{path}: the codes are not 0 to 15")
    return table


def nearest_code(table, target_hz=TARGET_HZ):
    """Return the code whose model cutoff is nearest the target."""
    return min(table, key=lambda code: abs(table[code]["model_fc_mhz"] * 1e6 - target_hz))


def corners_table(folder, corners):
    """Return a table of the model's and the transistors' cutoff at every code and corner."""
    tables = {corner: read_codes(os.path.join(folder, "spec", "model", corner, "codes.csv")) for corner in corners}
    lines = ["| Code | " + " | ".join(f"{corner} model | {corner} transistors" for corner in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    for code in range(16):
        cells = []
        for corner in corners:
            row = tables[corner][code]
            cells += [f"{row['model_fc_mhz']:.3f} MHz", f"{row['transistor_fc_mhz']:.3f} MHz"]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    worst = {corner: max(abs(row["error_pct"]) for row in tables[corner].values()) for corner in corners}
    lines.append("")
    lines.append("Worst disagreement: " + ", ".join(f"{corner} {worst[corner]:.2f}%" for corner in corners))
    for corner in corners:
        code = nearest_code(tables[corner])
        row = tables[corner][code]
        lines.append(f"Nearest code at {corner}: {code}, model {row['model_fc_mhz']:.4f} MHz, "
                     f"peaking {row['model_peaking_db']:.2f} dB, stopband {row['model_stopband_db']:.1f} dB")
    return "\n".join(lines)


def drift_rows(folder, reference_temp=25.0):
    """Return the held code and, at each temperature, the model's and the transistors' cutoff at it."""
    found = {}
    for path in glob.glob(os.path.join(folder, "spec", "model", "*", "codes.csv")):
        match = TEMPERATURE_FOLDER.match(os.path.basename(os.path.dirname(path)))
        if match:
            found[float(match["temp"])] = read_codes(path)
    if reference_temp not in found:
        raise TableError(f"no run at {reference_temp:g} C under {folder}")
    held = nearest_code(found[reference_temp])
    rows = []
    for temp in sorted(found):
        row = found[temp][held]
        rows.append((temp, row["model_fc_mhz"], row["transistor_fc_mhz"], nearest_code(found[temp])))
    return held, rows


def drift_table(folder, reference_temp=25.0, target_hz=TARGET_HZ):
    """Return the drift table with the code held after a tune at the reference temperature."""
    held, rows = drift_rows(folder, reference_temp)
    reference = next(row for row in rows if row[0] == reference_temp)
    lines = [f"Code held after a tune at {reference_temp:g} C: {held}", "",
             "| Temperature | Model cutoff | Error from 4 MHz | Drift from 25 C, model | Drift from 25 C, transistors "
             "| Model code nearest 4 MHz there |",
             "|---|---|---|---|---|---|"]
    for temp, model_mhz, transistor_mhz, code in rows:
        error = 100 * (model_mhz * 1e6 / target_hz - 1)
        model_drift = 100 * (model_mhz / reference[1] - 1)
        transistor_drift = 100 * (transistor_mhz / reference[2] - 1)
        lines.append(f"| {temp:g} C | {model_mhz:.4f} MHz | {error:+.2f}% | {model_drift:+.2f}% | {transistor_drift:+.2f}% | {code} |")
    return "\n".join(lines)


def transistor_im3(folder):
    """Return (amplitude in volts, IM3 in dBc) of each transistor im3 run under folder."""
    points = []
    for path in glob.glob(os.path.join(folder, "spec", "tuned", "*", "im3.txt")):
        match = AMPLITUDE_FOLDER.match(os.path.basename(os.path.dirname(path)))
        if not match:
            continue
        time, signal = read_columns(path, ["time", "vout"])
        time, signal = last_window(time, signal)
        points.append((float(match["volts"]), im3_dbc(time, signal)[0]))
    if not points:
        raise TableError(f"no transistor im3 run under {folder}")
    return sorted(points)


def model_im3(log):
    """Return the model's IM3 and floor points, as (amplitude in volts, dBc) lists, from a bench log."""
    line = re.compile(r"^im3_(floor_)?(\d+)mv_dbc = (\S+)$")
    model, floor = [], []
    try:
        with open(log, encoding="ascii", errors="replace") as handle:
            for text in handle:
                match = line.match(text.strip())
                if match:
                    (floor if match[1] else model).append((int(match[2]) / 1e3, float(match[3])))
    except OSError as error:
        raise TableError(f"{log}: {error.strerror}") from error
    if not model:
        raise TableError(f"{log}: no IM3 figures")
    return sorted(model), sorted(floor)


def slopes(points):
    """Return the slope in dB per dB between neighbouring points."""
    return [((low[0], high[0]), (high[1] - low[1]) / (20 * math.log10(high[0] / low[0])))
            for low, high in zip(points, points[1:])]


def im3_table(model, floor, transistor):
    """Return the IM3 table of the model and the transistors, with each step's slope."""
    lines = ["| Tone amplitude | Model | Model floor | Transistors | Model less transistors |", "|---|---|---|---|---|"]
    floors, measured = dict(floor), dict(transistor)
    for volts, value in model:
        other = f"{measured[volts]:.1f} dBc" if volts in measured else ""
        low = f"{floors[volts]:.1f} dBc" if volts in floors else ""
        difference = f"{value - measured[volts]:+.1f} dB" if volts in measured else ""
        lines.append(f"| {volts * 1e3:g} mV | {value:.1f} dBc | {low} | {other} | {difference} |")
    lines.append("")
    for name, points in (("Model", model), ("Transistors", transistor)):
        steps = ", ".join(f"{low * 1e3:g} to {high * 1e3:g} mV {slope:.2f}" for (low, high), slope in slopes(points))
        lines.append(f"{name} slope, dB per dB: {steps}")
    return "\n".join(lines)


def im3_agreement(model, transistor, amplitudes, within_db):
    """Return the worst difference in dB over the amplitudes, each of which both runs must hold."""
    models, measured = dict(model), dict(transistor)
    missing = [volts for volts in amplitudes if volts not in models or volts not in measured]
    if missing:
        raise TableError("no model or transistor IM3 at " + ", ".join(f"{volts * 1e3:g} mV" for volts in missing))
    worst = max(amplitudes, key=lambda volts: abs(models[volts] - measured[volts]))
    return worst, models[worst] - measured[worst], abs(models[worst] - measured[worst]) <= within_db


def plot_im3(path, model, transistor, title):
    """Draw the model's IM3 line and the transistor points."""
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.semilogx([volts * 1e3 for volts, _ in model], [value for _, value in model], "-", color="tab:blue",
                  label="model")
    axes.semilogx([volts * 1e3 for volts, _ in transistor], [value for _, value in transistor], "o", color="tab:red",
                  label="transistors")
    # label the run's amplitudes alone
    ticks = sorted({volts * 1e3 for volts, _ in model + transistor})
    axes.set_xticks(ticks)
    axes.set_xticklabels([f"{tick:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("tone amplitude, mV peak differential")
    axes.set_ylabel("IM3, dBc")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the model's records")
    sub = parser.add_subparsers(dest="record", required=True)
    corners = sub.add_parser("corners", help="cutoff at every code and corner")
    corners.add_argument("folder")
    corners.add_argument("--corners", default="tt,slow,fast")
    drift = sub.add_parser("drift", help="cutoff with the code held after a tune at 25 C")
    drift.add_argument("folder")
    im3 = sub.add_parser("im3", help="IM3 against tone amplitude")
    im3.add_argument("model_log", help="command.log of a model run with MODEL_IM3_AMPLITUDES")
    im3.add_argument("transistor_folder", help="out folder of the im3 bench at each amplitude")
    im3.add_argument("--plot", help="PNG to write")
    im3.add_argument("--title", default="IM3 against tone amplitude")
    im3.add_argument("--check", help="amplitudes in volts, as 0.05,0.1,0.2, where the model must agree")
    im3.add_argument("--within", type=float, default=3.0, help="agreement in dB at each checked amplitude")
    arguments = parser.parse_args(argv)

    # Print the record
    try:
        if arguments.record == "corners":
            print(corners_table(arguments.folder, arguments.corners.split(",")))
        elif arguments.record == "drift":
            print(drift_table(arguments.folder))
        else:
            model, floor = model_im3(arguments.model_log)
            transistor = transistor_im3(arguments.transistor_folder)
            print(im3_table(model, floor, transistor))
            if arguments.plot:
                plot_im3(arguments.plot, model, transistor, arguments.title)
                print(f"wrote {arguments.plot}")
            if arguments.check:
                amplitudes = [float(word) for word in arguments.check.split(",")]
                volts, difference, agrees = im3_agreement(model, transistor, amplitudes, arguments.within)
                print(f"worst difference at {', '.join(f'{a * 1e3:g}' for a in amplitudes)} mV: "
                      f"{difference:+.1f} dB at {volts * 1e3:g} mV, {'within' if agrees else 'outside'} "
                      f"{arguments.within:g} dB")
                if not agrees:
                    return 1
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
