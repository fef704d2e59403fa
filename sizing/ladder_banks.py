"""Ladder capacitor banks"""

import math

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

# Pre-distortion of every filter bank against the replica, for the op-amps' and the
# parasitics' typical cutoff shift (+1.9% at code 7, tune bench at tt)
PREDISTORTION = 1.019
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


def main():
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


if __name__ == "__main__":
    main()
