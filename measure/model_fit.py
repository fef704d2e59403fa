"""Model fit and comparison"""

import argparse
import math
import os
import re
import sys

import numpy

from measure.im3 import TONE_HIGH_HZ, TONE_LOW_HZ, last_window
from measure.response import TARGET_HZ, cutoff_hz, figures
from measure.table import TableError, print_figures, read_columns

CODES = range(16)
BANKS = ("c13", "l2", "c2")

# Band of the op-amp fit, around the 4 MHz cutoff
FIT_LOW_HZ = 2e6
FIT_HIGH_HZ = 8e6

# Keeper sweep used by its fit, node less virtual ground
KEEPER_SPAN_V = 0.3
# A keeper fit that misses by more than this share of the largest current is refused
KEEPER_FIT_LIMIT = 0.05

# Largest cutoff difference between the compiled model and its own equations
# A compiled model of nine internal nodes once read 0.4% below its equations.
EQUATION_LIMIT_PCT = 0.05

# Source resistance a side in the model deck
SOURCE_OHM = 100.0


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


def read_keeper(path):
    """Return the keeper sweep's node voltage, less the virtual ground, and its current."""
    _, node, current = read_columns(path, ["v-sweep", "node", "current"])
    return numpy.array(node), numpy.array(current)


def softplus_squared(x):
    """Return ln^2(1 + e^(x/2)), the EKV interpolation of the drain current."""
    return numpy.logaddexp(0.0, numpy.asarray(x, dtype=float) / 2.0) ** 2


def keeper_law(node, current, pinch, slope):
    """Return the keeper's current into the virtual ground at node volts above it."""
    return current * (softplus_squared(pinch + numpy.asarray(node) / slope) - softplus_squared(pinch))


def fit_keeper(node, current, span=KEEPER_SPAN_V):
    """Fit Is (F(xp + w/vt) - F(xp)) to a keeper sweep within span of the virtual ground.

    Return Is, xp, vt and the worst error as a share of the largest current.
    """
    node = numpy.asarray(node, dtype=float)
    current = numpy.asarray(current, dtype=float)
    inside = numpy.abs(node) <= span + 1e-9
    node, current = node[inside], current[inside]
    if node.size < 20 or node.min() > -0.8 * span or node.max() < 0.8 * span:
        raise TableError(f"the keeper sweep does not cover {span:g} V either side of the virtual ground")
    if numpy.any(numpy.diff(current) < 0):
        raise TableError("the keeper current falls as its node rises")
    if not current[0] < 0 < current[-1]:
        raise TableError("the keeper current does not change sign at the virtual ground")

    # Search the pinch and slope, solving the current scale at each
    def best_of(pinches, slopes):
        best = None
        for slope in slopes:
            basis = keeper_law(node[None, :], 1.0, pinches[:, None], slope)
            scales = basis @ current / numpy.sum(basis * basis, axis=1)
            errors = numpy.max(numpy.abs(current[None, :] - scales[:, None] * basis), axis=1)
            errors[scales <= 0] = numpy.inf
            index = int(numpy.argmin(errors))
            if best is None or errors[index] < best[0]:
                best = (errors[index], scales[index], pinches[index], slope)
        return best

    # Take a coarse grid, then a fine one around its best
    pinch_low, pinch_high, slope_low, slope_high = -12.0, 12.0, 0.01, 0.08
    error, scale, pinch, slope = best_of(numpy.arange(pinch_low, pinch_high + 1e-9, 0.25),
                                         numpy.arange(slope_low, slope_high + 1e-9, 0.001))
    error, scale, pinch, slope = best_of(numpy.arange(pinch - 0.25, pinch + 0.25 + 1e-9, 0.005),
                                         numpy.arange(max(slope - 0.001, slope_low), slope + 0.001 + 1e-9, 0.00002))

    # Refuse a fit at the grid's edge or one that misses the sweep
    if pinch <= pinch_low + 0.25 or pinch >= pinch_high - 0.25 or slope <= slope_low + 0.001 or slope >= slope_high - 0.001:
        raise TableError(f"the keeper fit ran to the edge of its search (xp {pinch:g}, vt {slope:g} V)")
    share = error / numpy.max(numpy.abs(current))
    if share > KEEPER_FIT_LIMIT:
        raise TableError(f"the keeper fit misses the sweep by {100 * share:.1f}% of its largest current")
    return scale, pinch, slope, share


def phasor(time, signal, frequency):
    """Return the complex amplitude of one frequency by a single-bin DFT."""
    return 2.0 * numpy.mean(numpy.asarray(signal) * numpy.exp(-2j * math.pi * frequency * numpy.asarray(time)))


def error_cubic(time, output, error, transfer, low_hz=TONE_LOW_HZ, high_hz=TONE_HIGH_HZ):
    """Return an op-amp's cubic error coefficient k3 at the lower and the upper third-order product.

    The op-amp in circuit gives e = u/H - k3 u^3, where H is its output over its error voltage
    from the AC run, taken at each product's frequency in transfer. Both are complex.
    """
    time, output = last_window(time, output)
    _, error = last_window(numpy.asarray(time), error)
    steps = numpy.diff(time)
    cycles = (steps.mean() * time.size) * (high_hz - low_hz)
    if numpy.ptp(steps) > 1e-6 * steps.mean() or abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise TableError("the op-amp record is not a uniform window of whole tone-spacing periods")
    tone_low = phasor(time, output, low_hz)
    tone_high = phasor(time, output, high_hz)
    if min(abs(tone_low), abs(tone_high)) <= 0.0:
        raise TableError("a tone is missing from the op-amp output")

    # Error voltage that the linear op-amp does not explain, at each product
    coefficients = []
    for product, main, other in ((2 * low_hz - high_hz, tone_low, tone_high), (2 * high_hz - low_hz, tone_high, tone_low)):
        if product not in transfer:
            raise TableError(f"no AC ratio of the op-amp at {product:g} Hz")
        residual = phasor(time, error, product) - phasor(time, output, product) / transfer[product]
        coefficients.append(-residual / (0.75 * main * main * numpy.conj(other)))
    return coefficients[0], coefficients[1]


def read_opamp_distortion(folder):
    """Return the op-amp distortion run's time, outputs, errors and AC ratios of all three op-amps."""
    names = [f"{kind}{number}_{part}" for number in (1, 2, 3) for kind in ("u", "e") for part in ("re", "im")]
    columns = read_columns(os.path.join(folder, "opamp_distortion_ac.txt"), ["frequency"] + names)
    values = dict(zip(names, columns[1:]))
    transfers = []
    for number in (1, 2, 3):
        output = numpy.array(values[f"u{number}_re"]) + 1j * numpy.array(values[f"u{number}_im"])
        error = numpy.array(values[f"e{number}_re"]) + 1j * numpy.array(values[f"e{number}_im"])
        if numpy.any(error == 0):
            raise TableError("an op-amp's AC error voltage is zero")
        transfers.append({round(freq): ratio for freq, ratio in zip(columns[0], output / error)})
    columns = read_columns(os.path.join(folder, "opamp_distortion.txt"), ["time", "u1", "u2", "u3", "e1", "e2", "e3"])
    return columns[0], columns[1:4], columns[4:7], transfers


def fit_opamp_distortion(time, outputs, errors, transfers):
    """Return the model's k3, the mean real part over three op-amps and both products, and each op-amp's."""
    rows = []
    for output, error, transfer in zip(outputs, errors, transfers):
        transfer = {float(freq): ratio for freq, ratio in transfer.items()}
        rows.append(error_cubic(time, output, error, transfer))
    mean = float(numpy.mean([coefficient.real for row in rows for coefficient in row]))
    return mean, rows


def read_gain(path):
    """Read the op-amp's complex gain table."""
    freq, real, imag = read_columns(path, ["frequency", "gain_re", "gain_im"])
    return freq, [complex(re_part, im_part) for re_part, im_part in zip(real, imag)]


def fit(folder):
    """Fit every parameter from a run folder, write parameters.txt and return the figures."""
    resistor, cross, banks = read_blocks(os.path.join(folder, "passives.log"))
    gain_dc, pole1, pole2, opamp_error = fit_opamp(*read_gain(os.path.join(folder, "opamp_gain.txt")))
    keeper_current, pinch, slope, keeper_error = fit_keeper(*read_keeper(os.path.join(folder, "keeper.txt")))
    parameters = {"r_unit": resistor, "c_cross2": cross, "gain_dc": gain_dc, "pole1_hz": pole1, "pole2_hz": pole2,
                  "keeper_current": keeper_current, "keeper_pinch": pinch, "keeper_slope": slope}
    result = {"resistor_kohm": resistor / 1e3, "cross_pf": cross * 1e12, "opamp_gain_dc": gain_dc,
              "opamp_pole1_mhz": pole1 / 1e6, "opamp_pole2_mhz": pole2 / 1e6, "opamp_fit_error_pct": 100 * opamp_error,
              "keeper_saturation_na": 1e9 * float(keeper_law(-1.0, keeper_current, pinch, slope) * -1),
              "keeper_resistance_mohm": 1e-6 * 1e-3 / float(keeper_law(1e-3, keeper_current, pinch, slope)),
              "keeper_pinch": pinch, "keeper_slope_mv": 1e3 * slope, "keeper_fit_error_pct": 100 * keeper_error}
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
    """Add the op-amps' cubic error coefficient to the fitted parameters, as parameters_distortion.txt."""
    cubic, rows = fit_opamp_distortion(*read_opamp_distortion(folder))
    try:
        with open(os.path.join(folder, "parameters.txt"), encoding="ascii") as handle:
            parameters = handle.read().strip()
    except OSError as error:
        raise TableError(f"parameters.txt: {error.strerror}") from error
    with open(os.path.join(folder, "parameters_distortion.txt"), "w", encoding="ascii") as handle:
        handle.write(f"{parameters} error_cubic={cubic:.8g}\n")
    result = {"error_cubic": cubic}
    for number, (low, high) in enumerate(rows, start=1):
        result[f"opamp{number}_cubic_low"] = abs(low)
        result[f"opamp{number}_cubic_low_deg"] = math.degrees(numpy.angle(low))
        result[f"opamp{number}_cubic_high"] = abs(high)
        result[f"opamp{number}_cubic_high_deg"] = math.degrees(numpy.angle(high))
    return result


def read_parameters(path):
    """Read a model card's name=value words as floats."""
    try:
        with open(path, encoding="ascii") as handle:
            words = handle.read().split()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    parameters = {}
    for word in words:
        name, _, value = word.partition("=")
        try:
            parameters[name] = float(value)
        except ValueError as error:
            raise TableError(f"{path}: unparsed parameter {word!r}") from error
    return parameters


def equation_gain(parameters, code, freq, source_ohm=SOURCE_OHM):
    """Return the model's differential gain at a code, solved from its small-signal equations.

    Each bank's off bits load their op-amp output with the keepers' conductance in series
    with the off capacitance, into the virtual ground.
    """
    needed = ("r_unit", "c_cross2", "gain_dc", "pole1_hz", "pole2_hz", "keeper_current", "keeper_pinch",
              "keeper_slope", "c13_fixed", "c13_unit", "l2_fixed", "l2_unit", "c2_fixed", "c2_unit")
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise TableError("the model card has no " + ", ".join(missing))
    p = parameters
    conductance = 1.0 / p["r_unit"]
    bits_on = bin(code).count("1")
    c13 = p["c13_fixed"] + code * p["c13_unit"]
    cl2 = p["l2_fixed"] + code * p["l2_unit"]
    c2 = p["c2_fixed"] + code * p["c2_unit"]

    # Keepers' small-signal conductance at the virtual ground, all off bits together
    keepers = (4 - bits_on) * float(keeper_law(1e-6, p["keeper_current"], p["keeper_pinch"], p["keeper_slope"])
                                    - keeper_law(-1e-6, p["keeper_current"], p["keeper_pinch"], p["keeper_slope"])) / 2e-6

    s = 2j * math.pi * numpy.asarray(freq, dtype=float)
    gain = p["gain_dc"] / ((1 + s / (2 * math.pi * p["pole1_hz"])) * (1 + s / (2 * math.pi * p["pole2_hz"])))

    def off_path(unit):
        capacitance = (15 - code) * unit
        return 0 * s if keepers == 0 or capacitance == 0 else keepers * s * capacitance / (s * capacitance + keepers)

    y13, yl2, y2 = off_path(p["c13_unit"]), off_path(p["l2_unit"]), off_path(p["c2_unit"])
    # branches from an op-amp output to a virtual ground: resistors, banks and off paths
    b11 = conductance + s * c13 + y13
    b31 = s * c2 + y2
    b22 = s * cl2 + yl2
    b33 = conductance + s * c13 + y13
    b13 = s * c2 + y2

    # Unknowns vinp, vinn, e1, e2, e3, with each op-amp's u = -A e
    matrix = numpy.zeros((s.size, 5, 5), dtype=complex)
    right = numpy.zeros((s.size, 5), dtype=complex)
    # input pins, each through the source resistance and R/2 to its virtual ground
    matrix[:, 0, 0] = -1 / source_ohm - 2 * conductance
    matrix[:, 0, 2] = conductance
    right[:, 0] = -0.5 / source_ohm
    matrix[:, 1, 1] = -1 / source_ohm - 2 * conductance
    matrix[:, 1, 2] = -conductance
    right[:, 1] = 0.5 / source_ohm
    # integrator 1: input, its own output, -u2 through R and u3 through C2
    matrix[:, 2, 0] = 2 * conductance
    matrix[:, 2, 1] = -2 * conductance
    matrix[:, 2, 2] = -2 * conductance - b11 * (gain + 1) - conductance - b31
    matrix[:, 2, 3] = conductance * gain
    matrix[:, 2, 4] = -b31 * gain
    # integrator 2: u1 and u3 through R, its own bank, and the cross capacitors
    matrix[:, 3, 2] = -conductance * gain
    matrix[:, 3, 3] = -2 * conductance - b22 * (gain + 1) - 2 * s * p["c_cross2"]
    matrix[:, 3, 4] = -conductance * gain
    # integrator 3: -u2 through R, its own output, and u1 through C2
    matrix[:, 4, 2] = -b13 * gain
    matrix[:, 4, 3] = conductance * gain
    matrix[:, 4, 4] = -conductance - b33 * (gain + 1) - b13
    solution = numpy.linalg.solve(matrix, right[:, :, None])[:, :, 0]
    return -gain * solution[:, 4]


def equation_errors(folder, codes=CODES):
    """Return the worst cutoff difference in percent between the compiled model and its equations, and its code."""
    parameters = read_parameters(os.path.join(folder, "parameters.txt"))
    rows = []
    for code in codes:
        freq, simulated = read_columns(os.path.join(folder, f"model_code{code}.txt"), ["frequency", "gain"])
        solved = 20 * numpy.log10(numpy.abs(equation_gain(parameters, code, freq)))
        error = 100.0 * (cutoff_hz(freq, simulated) / cutoff_hz(freq, list(solved)) - 1.0)
        rows.append((abs(error), code, error))
    if not rows:
        raise TableError("no code to check")
    _, code, error = max(rows)
    return error, code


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
    parser.add_argument("step", choices=("fit", "distortion", "equations", "compare"))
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
        elif arguments.step == "equations":
            error, code = equation_errors(folder, parse_codes(arguments.codes))
            result = {"equation_error_pct": error, "equation_worst_code": code}
            if abs(error) > EQUATION_LIMIT_PCT:
                print_figures(result)
                print(f"error: the compiled model's cutoff lies {error:+.3f}% from its own equations at code {code}, "
                      f"beyond {EQUATION_LIMIT_PCT:g}%", file=sys.stderr)
                return 1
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
