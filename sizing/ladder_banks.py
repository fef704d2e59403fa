"""Ladder capacitor banks"""

import cmath
import math
import sys
from pathlib import Path

import numpy
from scipy import optimize, signal

ROOT = Path(__file__).resolve().parent.parent
# Read response figures as the benches do
sys.path.insert(0, str(ROOT))
from measure.response import cutoff_hz, peaking_db, stopband_db  # noqa: E402  (after the path)

# Elliptic prototype, R = 1 ohm, -3 dB at 1 rad/s
C1 = 1.2594
L2 = 1.3506
C2 = 0.1677

# Scaling to the 9.6 kohm unit resistor and a 4 MHz cutoff
R_UNIT = 9.6e3
F_CUTOFF = 4.0e6

# cap_cmim density and perimeter term from the kit's PCell (fF/um2, fF/um)
AREA_FF = 1.5
PERIMETER_FF = 0.04

# Bank of integrators 1 and 3, as the replica copies it
UNIT_C13_UM = 11.27

# Pre-distortion of every filter bank against the replica, for the op-amps' typical cutoff
# shift. It was 1.019 with estimated wire loads; the drawn banks' own plate and node
# parasitics, extracted, lowered the tuned cutoff by 1.46% at tt (tune bench), and take
# that part of the shift themselves.
PREDISTORTION = 1.0043
C0_C13_PF = 4.5625
FIXED_UNITS = 23
TYPICAL_CODE = 7

# Switch width per unit capacitor and its on-resistance width product (ss, -40 C, 1.08 V)
SWITCH_UM_PER_FF = 10.0 / 230.8
RON_W_OHM_UM = 5370.0


def cmim_ff(side_um):
    """Capacitance of a square cap_cmim in fF."""
    return AREA_FF * side_um ** 2 + PERIMETER_FF * 4 * side_um


def cmim_side(target_ff):
    """Side of a square cap_cmim for a capacitance, on the 5 nm grid."""
    side = (-4 * PERIMETER_FF + math.sqrt((4 * PERIMETER_FF) ** 2 + 4 * AREA_FF * target_ff)) / (2 * AREA_FF)
    return round(side / 0.005) * 0.005


def bank(name, nominal_pf, unit_side=None):
    """Print one bank: unit, fixed part, trim and switch sizes."""
    unit_ratio = cmim_ff(UNIT_C13_UM) / (C0_C13_PF * 1e3 + TYPICAL_CODE * cmim_ff(UNIT_C13_UM))
    fixed_ratio = C0_C13_PF * 1e3 / (C0_C13_PF * 1e3 + TYPICAL_CODE * cmim_ff(UNIT_C13_UM))
    if unit_side is None:
        unit_side = cmim_side(unit_ratio * nominal_pf * 1e3)
    unit = cmim_ff(unit_side)
    fixed = fixed_ratio * nominal_pf * 1e3
    trim_side = cmim_side(fixed - FIXED_UNITS * unit)
    trim = cmim_ff(trim_side)
    at_code = FIXED_UNITS * unit + trim + TYPICAL_CODE * unit
    print(f"{name}: nominal {nominal_pf:.4f} pF, unit {unit_side:.3f} um ({unit:.2f} fF), "
          f"trim {trim_side:.3f} um ({trim:.2f} fF)")
    print(f"  code 0 {FIXED_UNITS * unit + trim:.1f} fF, code 7 {at_code:.1f} fF, "
          f"code 15 {FIXED_UNITS * unit + trim + 15 * unit:.1f} fF, dC/C7 {unit / at_code * 100:.3f} %")
    for bit in range(4):
        width = SWITCH_UM_PER_FF * unit * 2 ** bit
        tau = RON_W_OHM_UM / width * unit * 2 ** bit * 1e-15
        print(f"  bit {bit}: {2 ** bit} units, switch w {width:.2f} um, Ron*C {tau * 1e9:.3f} ns")


# Fifth-order elliptic section
FIFTH_RIPPLE_DB = 0.1
FIFTH_STOPBAND_DB = 55.0
FIFTH_EDGE_HZ = 4.2e6
FIFTH_BIAS_SCALE = 0.8

# Op-amp two-pole fits, A0 / ((1 + s/w1)(1 + s/w2)) from 2 to 8 MHz, with each input's
# capacitance to AC ground at 4 MHz
# From benches/opamp_gain.sp (the loaded gain in the heaviest lossy integrator), run as
# signoff sim signoff/cascade.toml opamp_gain --corner tt,slow,fast --at bias_current=8u,10u
# at commit eb2bfd6, the reworked op-amp extracted. Keys are (corner, bias scale).
OPAMP_FITS = {
    ("tt", 0.8): (554.4, 5.7021e5, 7.8134e6, 1193.1e-15),
    ("slow", 0.8): (341.37, 5.7568e5, 7.4161e6, 1069.0e-15),
    ("fast", 0.8): (736.45, 6.3123e5, 8.6153e6, 1364.8e-15),
    ("tt", 1.0): (695.48, 5.6381e5, 7.7451e6, 1239.8e-15),
    ("slow", 1.0): (411.4, 5.9656e5, 7.3768e6, 1113.6e-15),
    ("fast", 1.0): (916.8, 6.2376e5, 8.5369e6, 1421.5e-15),
}

# Virtual-ground wiring and the beta capacitors of an integrator whose only feedback is its
# L bank, each to AC ground in the half circuit (two 0.84 pF across the pair count four times)
WIRE_VG_F = 15e-15
BETA_PF = 0.84
BETA_VG_F = 4 * BETA_PF * 1e-12

# Figures of the cascade
HIGH_SHARE = 1.05

# Weight of the stopband's log gain against the passband's relative complex error
# 0.01 matched the passband best but kept 46.5 dB in the section alone at tt, 1 kept 52.7 dB
# but pulled the cascade's cutoff 10% low; 0.1 keeps the cutoff and 48 to 50 dB.
STOPBAND_WEIGHT = 0.1

# Frequency pre-distortion of every fifth-order bank, on top of the fit at tt
# The fit leaves the op-amps' corner spread: the cascade's cutoff read +0.11% at tt, +6.02%
# at slow and -1.55% at fast (cascade tune bench, commit 076c0fa). Larger banks move the
# section's Q-enhanced peak down and take the cascade's cutoff down most at slow: 4% larger
# read +4.56% at slow and -2.10% at fast, 7% larger +3.07% and -2.80%. 5% leaves room at
# slow for mismatch and at fast for seeds whose search lands one code higher.
FIFTH_PREDISTORTION = 1.05


def fifth_target():
    """Return the zeros, poles and gain of the fifth-order prototype, ripple edge at 1 rad/s."""
    return signal.ellip(5, FIFTH_RIPPLE_DB, FIFTH_STOPBAND_DB, 1, analog=True, output="zpk")


def ladder_gain(values, s):
    """Return 2 V5/Vs of the doubly terminated ladder, R = 1 (shunt C1, L2 || C2, shunt C3,
    L4 || C4, shunt C5)."""
    c1, l2, c2, c3, l4, c4, c5 = values
    one, zero = numpy.ones_like(s), numpy.zeros_like(s)

    # Chain the two-ports from the source resistor
    def chain(left, right):
        return (left[0] * right[0] + left[1] * right[2], left[0] * right[1] + left[1] * right[3],
                left[2] * right[0] + left[3] * right[2], left[2] * right[1] + left[3] * right[3])
    series2 = s * l2 / (1 + s * s * l2 * c2)
    series4 = s * l4 / (1 + s * s * l4 * c4)
    matrix = (one, one, zero, one)
    for section in ((one, zero, s * c1, one), (one, series2, zero, one), (one, zero, s * c3, one),
                    (one, series4, zero, one), (one, zero, s * c5, one)):
        matrix = chain(matrix, section)
    return 2 / (matrix[0] + matrix[1])


def fit_fifth_ladder():
    """Fit the ladder's seven values to the elliptic response, from several starts.

    The ladder and its mirror image give the same response. Return the one whose first
    series branch resonates at the lower zero, which kept 3 dB more stopband with the
    fitted op-amp at every corner.
    """
    zeros, poles, gain = fifth_target()
    omega = numpy.logspace(-1.5, 0.6, 240)
    _, target = signal.freqs_zpk(zeros, poles, gain, omega)

    # Match the complex response
    def residual(logs):
        error = ladder_gain(numpy.exp(logs), 1j * omega) / target - 1
        return numpy.concatenate([error.real, error.imag])
    starts = numpy.random.default_rng(1).uniform(0.05, 2.5, (200, 7))
    best = None
    for start in starts:
        solution = optimize.least_squares(residual, numpy.log(start), xtol=1e-14, ftol=1e-14)
        if best is None or solution.cost < best.cost:
            best = solution
        if best.cost < 1e-18:
            break
    if best.cost > 1e-12:
        raise RuntimeError(f"the ladder fit kept a residual of {best.cost:g}")
    ladder = numpy.exp(best.x)

    # Put the lower zero first
    if ladder[1] * ladder[2] < ladder[4] * ladder[5]:
        ladder = ladder[[6, 4, 5, 3, 1, 2, 0]]
    return ladder


def opamp_gain(fit, freq):
    """Return the fitted two-pole gain at each frequency, or an ideal one for no fit."""
    if fit is None:
        return numpy.full(len(freq), numpy.inf)
    gain_dc, pole1, pole2, _ = fit
    s = 2j * math.pi * freq
    return gain_dc / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def leapfrog_gain(integrators, freq, fit, r_unit=R_UNIT):
    """Return the last integrator's output over the input of a leapfrog section.

    Each integrator is (feedback capacitance in F, resistor inputs, capacitor inputs, beta),
    and each input is (source, sign, value): source 0 is the section's input, k the output
    of integrator k, value a share of 1/R or a capacitance in F. Each op-amp inverts with
    the fitted gain, and its virtual ground carries the op-amp's input, the wiring and beta.
    """
    count = len(integrators)
    result = []
    gains = opamp_gain(fit, freq)
    input_f = fit[3] if fit is not None else 0.0
    for f, gain in zip(freq, gains):
        s = 2j * math.pi * f
        matrix = numpy.zeros((count, count), dtype=complex)
        right = numpy.zeros(count, dtype=complex)
        for row, (feedback, resistors, capacitors, beta) in enumerate(integrators):
            # Sum every input current
            total = s * feedback + s * (WIRE_VG_F + input_f + (BETA_VG_F if beta else 0.0))
            for source, sign, value in resistors:
                total += value / r_unit
                if source == 0:
                    right[row] -= sign * value / r_unit
                else:
                    matrix[row, source - 1] += sign * value / r_unit
            for source, sign, value in capacitors:
                total += s * value
                matrix[row, source - 1] += sign * s * value
            # Feedback capacitor and the virtual ground, x = -U/A
            matrix[row, row] += s * feedback + total / gain
        result.append(numpy.linalg.solve(matrix, right)[-1])
    return numpy.array(result)


def third_integrators(scale):
    """Return the third-order section's integrators at its bank values."""
    c13, l2, c2 = (C1 + C2) * scale, L2 * scale, C2 * scale
    return [
        (c13, [(0, 1, 2.0), (1, 1, 1.0), (2, -1, 1.0)], [(3, 1, c2)], False),
        (l2, [(1, 1, 1.0), (3, 1, 1.0)], [], True),
        (c13, [(2, -1, 1.0), (3, 1, 1.0)], [(1, 1, c2)], False),
    ]


def fifth_integrators(banks):
    """Return the fifth-order section's integrators from its seven bank values in F.

    U1 = -V1, U2 = R I2, U3 = V3, U4 = R I4, U5 = V5, so that the output is V5 with the
    sign of the input. Both coupling banks C2 and C4 carry a sign: C2 from U1 into node 3
    straight, C4 from U3 into node 5 and from U5 into node 3 crossed.
    """
    c1, l2, c3, l4, c5, c2, c4 = banks
    return [
        (c1, [(0, 1, 2.0), (1, 1, 1.0), (2, -1, 1.0)], [(3, 1, c2)], False),
        (l2, [(1, 1, 1.0), (3, 1, 1.0)], [], True),
        (c3, [(2, -1, 1.0), (4, 1, 1.0)], [(1, 1, c2), (5, -1, c4)], False),
        (l4, [(3, -1, 1.0), (5, 1, 1.0)], [], True),
        (c5, [(4, -1, 1.0), (5, 1, 1.0)], [(3, -1, c4)], False),
    ]


def fifth_banks(ladder, scale):
    """Return the seven bank values in F of a prototype ladder: five integrators, C2, C4."""
    c1, l2, c2, c3, l4, c4, c5 = ladder
    return numpy.array([c1 + c2, l2, c2 + c3 + c4, l4, c4 + c5, c2, c4]) * scale


def fit_fifth_banks(ladder, scale, fit):
    """Pre-distort the seven banks so that the section with the fitted op-amp keeps the
    ideal ladder's response, frequency and Q alike (design review C1)."""
    ideal = fifth_banks(ladder, scale)
    freq = numpy.concatenate([numpy.linspace(0.2e6, 5.0e6, 49), [7e6, 8.1e6, 9e6, 10e6, 12.5e6, 16e6, 20e6]])
    target = leapfrog_gain(fifth_integrators(ideal), freq, None)
    passband = freq <= 5.0e6

    # Match the passband in complex gain and the stopband in dB
    def residual(shares):
        gain = leapfrog_gain(fifth_integrators(ideal * shares), freq, fit)
        error = gain[passband] / target[passband] - 1
        stop = STOPBAND_WEIGHT * (numpy.log(numpy.abs(gain[~passband])) - numpy.log(numpy.abs(target[~passband])))
        return numpy.concatenate([error.real, error.imag, stop])
    solution = optimize.least_squares(residual, numpy.ones(7), xtol=1e-12, ftol=1e-12)
    return ideal * solution.x


def response_figures(freq, gain):
    """Return the cutoff, the peaking below 3.6 MHz and the least attenuation from 8 to 20 MHz."""
    gain_db = 20 * numpy.log10(numpy.abs(gain))
    return cutoff_hz(freq, gain_db), peaking_db(freq, gain_db), float(stopband_db(freq, gain_db))


def cascade_gain(third, fifth, freq, third_fit, fifth_fit, share=1.0):
    """Return the cascade's gain with every capacitor scaled by 1/share, the filter share high."""
    third_part = leapfrog_gain([(c / share, r, [(k, g, v / share) for k, g, v in cc], b) for c, r, cc, b in third],
                               freq, third_fit)
    fifth_part = leapfrog_gain([(c / share, r, [(k, g, v / share) for k, g, v in cc], b) for c, r, cc, b in fifth],
                               freq, fifth_fit)
    return third_part * fifth_part


def fifth_section(scale_pf, ratio):
    """Fit and print the fifth-order section, and return its bank values in pF."""
    print("fifth-order section")
    zeros, poles, _ = fifth_target()
    for pole in poles:
        if pole.imag > 0:
            print(f"  pole pair at {abs(pole) * FIFTH_EDGE_HZ / 1e6:.3f} MHz, Q {abs(pole) / (-2 * pole.real):.2f}")
    print("  zeros at " + ", ".join(f"{z.imag * FIFTH_EDGE_HZ / 1e6:.3f} MHz" for z in zeros if z.imag > 0))

    # Prototype with its ripple edge at 1 rad/s
    ladder = fit_fifth_ladder()
    names = ("C1", "L2", "C2", "C3", "L4", "C4", "C5")
    print("  prototype, R = 1, ripple edge 1 rad/s: " + ", ".join(f"{n} = {v:.4f}" for n, v in zip(names, ladder)))
    print(f"  series resonances {1 / math.sqrt(ladder[1] * ladder[2]) * FIFTH_EDGE_HZ / 1e6:.3f} and "
          f"{1 / math.sqrt(ladder[4] * ladder[5]) * FIFTH_EDGE_HZ / 1e6:.3f} MHz")

    # Scale to the unit resistor and the ripple edge, then pre-distort with the op-amp at tt
    scale = 1.0 / (R_UNIT * 2 * math.pi * FIFTH_EDGE_HZ)
    ideal = fifth_banks(ladder, scale)
    fit_tt = OPAMP_FITS[("tt", FIFTH_BIAS_SCALE)]
    fitted = fit_fifth_banks(ladder, scale, fit_tt) * FIFTH_PREDISTORTION
    bank_names = ("c1", "l2", "c3", "l4", "c5", "c2", "c4")
    print(f"  banks at code 7, op-amp fitted at tt at {FIFTH_BIAS_SCALE} of the bias, "
          f"then {(FIFTH_PREDISTORTION - 1) * 100:+.1f}% for the corner spread:")
    for name, plain, value in zip(bank_names, ideal, fitted):
        print(f"    {name}: ideal {plain * 1e12:.4f} pF, fitted {value * 1e12:.4f} pF ({(value / plain - 1) * 100:+.2f} %)")

    # Gain at 4 MHz with the fitted op-amp at each corner
    spot = numpy.array([4e6])
    ideal_spot = abs(leapfrog_gain(fifth_integrators(ideal), spot, None)[0])
    print(f"  gain at 4 MHz, ideal integrators {20 * math.log10(ideal_spot):+.3f} dB")
    for corner in ("tt", "slow", "fast"):
        fit = OPAMP_FITS[(corner, FIFTH_BIAS_SCALE)]
        fitted_spot = abs(leapfrog_gain(fifth_integrators(fitted), spot, fit)[0])
        plain_spot = abs(leapfrog_gain(fifth_integrators(ideal), spot, fit)[0])
        print(f"  gain at 4 MHz, op-amp fitted at {corner}: {20 * math.log10(fitted_spot):+.3f} dB "
              f"(unfitted ladder {20 * math.log10(plain_spot):+.3f} dB)")

    # Cascade figures, ideal and with the fitted op-amps
    freq = numpy.logspace(math.log10(1e5), math.log10(40e6), 4001)
    third = third_integrators(scale_pf * 1e-12 * ratio)
    third_banked = third_integrators(scale_pf * 1e-12 * ratio * PREDISTORTION)
    print("  cascade: cutoff, peaking below 3.6 MHz, least attenuation from 8 to 20 MHz")
    cases = (("ideal", third, fifth_integrators(ideal), None, None),
             ("op-amps fitted at tt", third_banked, fifth_integrators(fitted), ("tt", 1.0), ("tt", FIFTH_BIAS_SCALE)),
             ("op-amps fitted at slow", third_banked, fifth_integrators(fitted), ("slow", 1.0), ("slow", FIFTH_BIAS_SCALE)),
             ("op-amps fitted at fast", third_banked, fifth_integrators(fitted), ("fast", 1.0), ("fast", FIFTH_BIAS_SCALE)))
    for label, third_case, fifth_case, third_key, fifth_key in cases:
        third_fit = OPAMP_FITS[third_key] if third_key else None
        fifth_fit = OPAMP_FITS[fifth_key] if fifth_key else None
        for share in (1.0, HIGH_SHARE):
            gain = cascade_gain(third_case, fifth_case, freq, third_fit, fifth_fit, share)
            cutoff, peaking, stopband = response_figures(freq, gain)
            high = f", whole filter {(share - 1) * 100:.0f}% high" if share != 1.0 else ""
            print(f"    {label}{high}: {cutoff / 1e6:.3f} MHz, {peaking:.3f} dB, {stopband:.1f} dB")
    return dict(zip(bank_names, fitted * 1e12))


# Fifth-order banks, with the integrator or coupling that each serves
FIFTH_BANKS = (
    ("c1", "integrator 1, C1 + C2"),
    ("l2", "integrator 2, L2"),
    ("c3", "integrator 3, C2 + C3 + C4"),
    ("l4", "integrator 4, L4"),
    ("c5", "integrator 5, C4 + C5"),
    ("c2", "coupling C2 between integrators 1 and 3"),
    ("c4", "coupling C4 between integrators 3 and 5"),
)

# Switch of bank_c13: 8.33 um for each 194.0 fF unit, Ron*C 0.13 ns at ss -40 C
SWITCH_UM_PER_UNIT_FF = 8.33 / 194.0
SWITCH_FINGER_UM = 8.33


def bank_layout(nominal_pf):
    """Return the unit and trim sides in um of a bank with the c13 bank's relative values."""
    code7_ff = C0_C13_PF * 1e3 + TYPICAL_CODE * cmim_ff(UNIT_C13_UM)
    unit_side = cmim_side(cmim_ff(UNIT_C13_UM) / code7_ff * nominal_pf * 1e3)
    fixed = C0_C13_PF * 1e3 / code7_ff * nominal_pf * 1e3
    trim_side = cmim_side(fixed - FIXED_UNITS * cmim_ff(unit_side))
    return unit_side, trim_side


def bank_cell(name, about, nominal_pf):
    """Return the SPICE text of one fifth-order bank, built like bank_c13."""
    unit_side, trim_side = bank_layout(nominal_pf)
    unit, trim = cmim_ff(unit_side), cmim_ff(trim_side)
    code7 = FIXED_UNITS * unit + trim + TYPICAL_CODE * unit
    size = f"w={unit_side:.3f}u l={unit_side:.3f}u".replace(".000u", "u")
    lines = [
        f"* Capacitor bank of the fifth-order section, {about}",
        "* Generated by sizing/ladder_banks.py --write; change the script, not this file.",
        f".subckt bank5_{name} top bottom b0 b1 b2 b3 vss",
        "",
        "* Plate order",
        "* Every cap_cmim has its bottom plate (MINUS) at the op-amp output, which drives its",
        "* substrate capacitance, and its top plate toward the virtual ground and the switch.",
        "",
        "* Fixed part",
        f"xfixed1 bottom top cap_cmim {size} $ unit of {unit:.1f} fF, {unit / code7 * 100:.2f}% of "
        f"{code7 / 1e3:.3f} pF at code 7, fitted with the op-amp at tt",
    ]
    for index in range(2, FIXED_UNITS + 1):
        lines.append(f"xfixed{index} bottom top cap_cmim {size} $ fixed unit {index} of {FIXED_UNITS}")
    lines.append(f"xtrim bottom top cap_cmim w={trim_side:.3f}u l={trim_side:.3f}u $ {trim:.1f} fF, completes "
                 f"C0 = {(FIXED_UNITS * unit + trim) / 1e3:.3f} pF, {(FIXED_UNITS * unit + trim) / code7:.3f} of code 7")
    lines += [
        "",
        "* Switched bits",
        "* Keepers and gate resistors as in bank_c13, whose notes they follow.",
    ]
    for bit in range(4):
        count = 2 ** bit
        width = round(SWITCH_UM_PER_UNIT_FF * unit * count, 2)
        fingers = max(1, math.ceil(width / SWITCH_FINGER_UM - 1e-9))
        lines += [
            "",
            f"* Bit {bit}",
            f"xgate{bit} b{bit} gate{bit} vss rppd w=0.5u l=5u $ about 2.6 kohm, gives this bank its own gate net "
            "and softens the edge on the virtual ground",
        ]
        for index in range(1, count + 1):
            lines.append(f"xbit{bit}_{index} node{bit} top cap_cmim {size} $ unit {index} of {count}")
        lines += [
            f"xswitch{bit} node{bit} gate{bit} bottom vss sg13_lv_nmos w={width:.2f}u l=0.5u ng={fingers} $ "
            f"{SWITCH_UM_PER_UNIT_FF * unit:.3f} um for each unit capacitor, the c13 bank's width per fF",
            f"xkeeper{bit} node{bit} gate{bit} bottom bottom sg13_lv_pmos w=0.15u l=10u $ narrowest and long, "
            "2.8 Mohm or more when on",
        ]
    lines += ["", f".ends bank5_{name}", ""]
    return "\n".join(lines)


def main():
    write = "--write" in sys.argv[1:]
    scale_pf = 1e12 / (R_UNIT * 2 * math.pi * F_CUTOFF)
    print(f"capacitance per prototype farad: {scale_pf:.4f} pF")

    # Scale every bank to the c13 bank's value at code 7
    c13_code7 = (C0_C13_PF * 1e3 + TYPICAL_CODE * cmim_ff(UNIT_C13_UM)) / 1e3
    ratio = c13_code7 / ((C1 + C2) * scale_pf)
    print(f"c13 bank at code 7: {c13_code7:.4f} pF, {ratio:.5f} of C1 + C2")

    print(f"replica copy of the c13 bank: unit {UNIT_C13_UM:.3f} um")
    bank("bank_c13", c13_code7 * PREDISTORTION)
    bank("bank_l2", L2 * scale_pf * ratio * PREDISTORTION)
    bank("bank_c2", C2 * scale_pf * ratio * PREDISTORTION)
    fifth = fifth_section(scale_pf, ratio)

    # Fifth-order banks
    for name, about in FIFTH_BANKS:
        bank(f"bank5_{name}", fifth[name], bank_layout(fifth[name])[0])
        if write:
            path = ROOT / "cells" / f"bank5_{name}.spice"
            path.write_text(bank_cell(name, about, fifth[name]))
            print(f"  written {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
