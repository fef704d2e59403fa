"""Model fit and comparison"""

import argparse
import math
import os
import re
import sys

import numpy

from measure.response import TARGET_HZ, figures
from measure.table import TableError, print_figures, read_columns

CODES = range(16)
BANKS = ("c13", "l2", "c2")

# Band of the op-amp fit, around the 4 MHz cutoff
FIT_LOW_HZ = 2e6
FIT_HIGH_HZ = 8e6


def read_blocks(path):
    """Return the resistor, the cross capacitance and every bank's capacitance by code."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    blocks, banks = {}, {name: {} for name in BANKS}
    for line in lines:
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "block":
                blocks[words[1]] = float(words[2])
            elif len(words) == 4 and words[0] == "bank" and words[1] in banks:
                banks[words[1]][int(words[2])] = float(words[3])
        except ValueError as error:
            raise TableError(f"{path}: unparsed line {line!r}") from error
    for name in ("resistor_ohm", "cross_farad"):
        if name not in blocks or not math.isfinite(blocks[name]) or blocks[name] <= 0:
            raise TableError(f"{path}: no positive {name}")
    for name, caps in banks.items():
        missing = [code for code in CODES if code not in caps]
        if missing:
            raise TableError(f"{path}: bank {name} has no capacitance at codes {missing}")
    return blocks["resistor_ohm"], blocks["cross_farad"], banks


def fit_bank(caps):
    """Return the fixed and unit capacitance of C = C0 + n dC, and the worst residual."""
    codes = numpy.array(sorted(caps), dtype=float)
    values = numpy.array([caps[code] for code in sorted(caps)])
    unit, fixed = numpy.polyfit(codes, values, 1)
    if fixed <= 0 or unit <= 0:
        raise TableError(f"the bank fit gave C0 = {fixed:g} F and dC = {unit:g} F")
    residual = numpy.max(numpy.abs(values - (fixed + unit * codes)))
    return fixed, unit, residual


def fit_opamp(freq, gain, low_hz=FIT_LOW_HZ, high_hz=FIT_HIGH_HZ):
    """Fit A0 / ((1 + s/w1)(1 + s/w2)) to a complex gain, with A0 at the lowest frequency.

    Return A0 and both poles in Hz, lower first, and the worst magnitude error in the band.
    """
    freq = numpy.asarray(freq, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if freq[0] > low_hz / 100:
        raise TableError(f"the op-amp sweep starts at {freq[0]:g} Hz, too high for its DC gain")
    gain_dc = abs(gain[0])
    inside = (freq >= low_hz) & (freq <= high_hz)
    if numpy.count_nonzero(inside) < 4:
        raise TableError("fewer than four op-amp points in the fit band")

    # Solve A0/A - 1 = s b1 + s^2 b2, weighted to relative error
    s = 2j * math.pi * freq[inside]
    target = gain_dc / gain[inside] - 1.0
    weight = 1.0 / numpy.abs(gain_dc / gain[inside])
    matrix = numpy.vstack([s, s ** 2]).T * weight[:, None]
    right = target * weight
    (b1, b2), *_ = numpy.linalg.lstsq(numpy.vstack([matrix.real, matrix.imag]),
                                      numpy.concatenate([right.real, right.imag]), rcond=None)

    # Take both poles, which must be real and in the left half plane
    discriminant = b1 * b1 - 4 * b2
    if b2 <= 0 or b1 <= 0 or discriminant < 0:
        raise TableError(f"the op-amp fit gave no pair of real poles (b1 {b1:g}, b2 {b2:g})")
    root = math.sqrt(discriminant)
    pole_low = 1.0 / ((b1 + root) / 2) / (2 * math.pi)
    pole_high = 1.0 / ((b1 - root) / 2) / (2 * math.pi)

    # Worst magnitude error of the fit in its band
    fitted = gain_dc / ((1 + s / (2 * math.pi * pole_low)) * (1 + s / (2 * math.pi * pole_high)))
    error = numpy.max(numpy.abs(numpy.abs(fitted) / numpy.abs(gain[inside]) - 1.0))
    return gain_dc, pole_low, pole_high, error


def read_transfer(path):
    """Return the op-amp's differential input and output at each step of the transfer run."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = [line.split() for line in handle if line.startswith("transfer ")]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    points = []
    for words in lines[1:]:
        try:
            points.append((float(words[1]), float(words[2])))
        except (IndexError, ValueError) as error:
            raise TableError(f"{path}: unparsed line {' '.join(words)!r}") from error
    if len(points) < 5:
        raise TableError(f"{path}: fewer than five transfer points")
    return [point[0] for point in points], [point[1] for point in points]


def fit_limit(inputs, outputs):
    """Fit x = (u + u^3 / (3 vlimit^2)) / A0 to the transfer, the small-signal form of
    u = vlimit tanh(A0 x / vlimit). Return A0 and vlimit."""
    inputs = numpy.asarray(inputs, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    matrix = numpy.vstack([outputs, outputs ** 2, outputs ** 3, numpy.ones_like(outputs)]).T
    (linear, _, cubic, _), *_ = numpy.linalg.lstsq(matrix, inputs, rcond=None)
    if linear <= 0:
        raise TableError(f"the transfer fit gave a gain of {1 / linear if linear else math.inf:g}")
    if cubic <= 0:
        raise TableError("the op-amp's gain rises with its output swing, which the soft limit cannot model")
    return 1.0 / linear, math.sqrt(linear / (3.0 * cubic))


def read_gain(path):
    """Read the op-amp's complex gain table."""
    freq, real, imag = read_columns(path, ["frequency", "gain_re", "gain_im"])
    return freq, [complex(re_part, im_part) for re_part, im_part in zip(real, imag)]


def fit(folder):
    """Fit every parameter from a run folder, write parameters.txt and return the figures."""
    resistor, cross, banks = read_blocks(os.path.join(folder, "passives.log"))
    gain_dc, pole1, pole2, opamp_error = fit_opamp(*read_gain(os.path.join(folder, "opamp_gain.txt")))
    parameters = {"r_unit": resistor, "c_cross2": cross, "gain_dc": gain_dc, "pole1_hz": pole1, "pole2_hz": pole2}
    result = {"resistor_kohm": resistor / 1e3, "cross_pf": cross * 1e12, "opamp_gain_dc": gain_dc,
              "opamp_pole1_mhz": pole1 / 1e6, "opamp_pole2_mhz": pole2 / 1e6, "opamp_fit_error_pct": 100 * opamp_error}
    for name in BANKS:
        fixed, unit, residual = fit_bank(banks[name])
        parameters[f"{name}_fixed"] = fixed
        parameters[f"{name}_unit"] = unit
        result[f"{name}_fixed_pf"] = fixed * 1e12
        result[f"{name}_unit_ff"] = unit * 1e15
        result[f"{name}_residual_ff"] = residual * 1e15

    # Write the model card's parameters
    with open(os.path.join(folder, "parameters.txt"), "w", encoding="ascii") as handle:
        handle.write(" ".join(f"{name}={value:.8g}" for name, value in parameters.items()) + "\n")
    return result


def fit_distortion(folder):
    """Add the soft output limit to the fitted parameters, as parameters_distortion.txt."""
    gain_dc, limit = fit_limit(*read_transfer(os.path.join(folder, "distortion.log")))
    try:
        with open(os.path.join(folder, "parameters.txt"), encoding="ascii") as handle:
            parameters = handle.read().strip()
    except OSError as error:
        raise TableError(f"parameters.txt: {error.strerror}") from error
    with open(os.path.join(folder, "parameters_distortion.txt"), "w", encoding="ascii") as handle:
        handle.write(f"{parameters} v_limit={limit:.8g}\n")
    return {"transfer_gain_dc": gain_dc, "v_limit": limit}


def compare(folder, codes=CODES):
    """Return the worst cutoff error of the model against the transistors, and each code's figures."""
    rows = []
    for code in codes:
        model = figures(os.path.join(folder, f"model_code{code}.txt"))
        transistor = figures(os.path.join(folder, f"transistor_code{code}.txt"))
        error = 100.0 * (model["fc_mhz"] / transistor["fc_mhz"] - 1.0)
        rows.append({"code": code, "model": model, "transistor": transistor, "error_pct": error})
    if not rows:
        raise TableError("no code to compare")
    return rows


def write_codes(path, rows):
    """Write each code's figures as a CSV table for the records."""
    names = ("fc_mhz", "peaking_db", "stopband_db")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("code," + ",".join(f"model_{name}" for name in names) + ","
                     + ",".join(f"transistor_{name}" for name in names) + ",error_pct\n")
        for row in rows:
            values = [row["model"][name] for name in names] + [row["transistor"][name] for name in names]
            handle.write(f"{row['code']}," + ",".join(f"{value:.6g}" for value in values) + f",{row['error_pct']:.6g}\n")


def summary(rows, target_hz=TARGET_HZ):
    """Return the bench's figures: worst agreement, and the model at its code nearest the target."""
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    nearest = min(rows, key=lambda row: abs(row["model"]["fc_mhz"] * 1e6 - target_hz))
    model = nearest["model"]
    return {
        "fc_error_pct": abs(worst["error_pct"]),
        "worst_code": worst["code"],
        "nearest_code": nearest["code"],
        "fc_mhz": model["fc_mhz"],
        "cutoff_error_pct": model["fc_error_pct"],
        "peaking_db": model["peaking_db"],
        "stopband_db": model["stopband_db"],
        "transistor_fc_mhz": nearest["transistor"]["fc_mhz"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the filter model to its blocks, or compare it with the transistors")
    parser.add_argument("step", choices=("fit", "distortion", "compare"))
    parser.add_argument("folder", nargs="?", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--codes", default="0-15", help="codes to compare, as 0-15 or 3,7")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Fit or compare, then print the figures
    try:
        if arguments.step == "fit":
            result = fit(folder)
        elif arguments.step == "distortion":
            result = fit_distortion(folder)
        else:
            rows = compare(folder, parse_codes(arguments.codes))
            write_codes(os.path.join(folder, "codes.csv"), rows)
            for row in rows:
                print(f"code {row['code']}: model {row['model']['fc_mhz']:.5f} MHz, "
                      f"transistors {row['transistor']['fc_mhz']:.5f} MHz, {row['error_pct']:+.3f}%")
            result = summary(rows)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


def parse_codes(text):
    """Read a code list such as 0-15 or 3,7."""
    match = re.fullmatch(r"(\d+)-(\d+)", text)
    codes = range(int(match[1]), int(match[2]) + 1) if match else [int(word) for word in text.split(",")]
    if not codes or any(code not in CODES for code in codes):
        raise SystemExit(f"error: codes {text!r} are not within 0 to 15")
    return list(codes)


if __name__ == "__main__":
    sys.exit(main())
