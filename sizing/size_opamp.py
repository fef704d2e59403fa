#!/usr/bin/env python3
"""Filter op-amp sizing from gm/ID tables."""

import math
import sys
from pathlib import Path

import numpy as np

from ladder_banks import R_UNIT

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

# Op-amp budgets in the filter
GBW_MIN_HZ = 300e6
NOISE_MAX_NV = 9.7
SUPPLY_MAX_A = 0.9e-3
CUTOFF_HZ = 4e6
CROSSING_RATIO = 11.9
BIAS_A = 10e-6
VCM_RATIO = 0.30
VCM = VCM_RATIO * 1.2
SENSE_ZERO_HZ = 13.8e6

# Integrator around one side, heaviest case
# The ladder's capacitors scale as 1/R_UNIT, so the loads follow the unit resistor.
FEEDBACK_C = 7.1e-12 * 8e3 / R_UNIT
PORT_C = (1.0e-12 + 0.83e-12) * 8e3 / R_UNIT + 0.07e-12
SENSE_R = 4 * R_UNIT
LOAD_R = 1.0 / (2 / R_UNIT + 1.6 / R_UNIT + 1 / R_UNIT + 1 / SENSE_R)

# Kit passives (rppd 1 um wide adds about 55 ohm of heads)
RPPD_OHM_SQUARE = 260.0
RPPD_HEAD_OHM = 55.0
CMIM_F_UM2 = 1.5e-15
KT4 = 4 * 1.380649e-23 * 298.15
GAMMA = 2.0 / 3.0
NOISE_TARGET_NV = 9.5

# Margins set in the bench
# With Rz's zero above p2 nothing lifts the phase at the crossing, so the crossing sits at
# p2/2.18, and the loop gain above the zero stays 11 dB below unity for the gain margin.
P2_OVER_CROSSING = 2.18
FLAT_GAIN_DB = -11.0
CANCEL = 0.69
# Excess noise of the pair, loads and CMFB over 8kT/(3 gm1), from the bench at tt
EXCESS_NOISE = 2.4
# Drains of the output stage, sense network and wiring at each output
OUTPUT_PARASITIC_C = 0.3e-12
LOAD_FINGER_A = 5e-6
# A single narrow finger carries less than the 5 um table says (narrow-width Vth rise);
# the bench operating point of a 0.95 um device gives this factor.
NARROW_WIDTH = 1.58


def fail(message):
    print(f"size_opamp: error: {message}", file=sys.stderr)
    sys.exit(1)


def load_table(name):
    path = TABLES / f"{name}.csv"
    if not path.exists():
        fail(f"missing table {path}; run sizing/gmid_tables.py first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0 or "gm_id" not in data.dtype.names:
        fail(f"empty or garbled table {path}")
    return data


def at_gm_id(table, length, gm_id):
    """Every column at one length and gm/ID, on the strong-inversion side of the peak."""
    rows = table[np.isclose(table["l_um"], length)]
    if rows.size == 0:
        fail(f"no rows at L = {length} um")
    rows = rows[rows["vgs"] >= rows["vgs"][np.argmax(rows["gm_id"])]]
    order = np.argsort(rows["gm_id"])
    return {c: float(np.interp(gm_id, rows["gm_id"][order], rows[c][order])) for c in rows.dtype.names}


def at_vgs(table, length, vgs):
    rows = table[np.isclose(table["l_um"], length)]
    return {c: float(np.interp(vgs, rows["vgs"], rows[c])) for c in rows.dtype.names}


def at_id_w(table, length, id_w):
    rows = table[np.isclose(table["l_um"], length)]
    order = np.argsort(rows["id_w_ua_um"])
    return {c: float(np.interp(id_w, rows["id_w_ua_um"][order], rows[c][order])) for c in rows.dtype.names}


def rppd_length(ohms):
    return (ohms - RPPD_HEAD_OHM) / RPPD_OHM_SQUARE


def cmim_side(farads):
    return math.sqrt(farads / CMIM_F_UM2)


def show(name, value, reason):
    print(f"  {name:<8} {value:<30} {reason}")


def main():
    print("size_opamp: reading gm/ID tables")
    nmos = load_table("nmos_vds0.5_vsb0")
    nmos_x = load_table("nmos_vds0.35_vsb0")
    pmos = load_table("pmos_vds0.5_vsb0")

    # PMOS mirror unit
    print("Bias mirror (PMOS, L = 0.5 um, 3 um fingers)")
    mirror = at_gm_id(pmos, 0.5, 12.0)
    finger_a = mirror["id_w_ua_um"] * 3.0 * 1e-6
    fingers_per_bias = round(BIAS_A / finger_a)
    unit_a = BIAS_A / fingers_per_bias
    show("xmpb", f"w={3 * fingers_per_bias}u l=0.5u ng={fingers_per_bias}",
         f"ib diode, {finger_a * 1e6:.1f} uA a finger at gm/ID 12, Vdsat {mirror['vdsat']:.3f} V")

    # Output stage from the second pole
    print("Output stage (NMOS common source, L = 0.25 um)")
    output_fingers = 64
    output_a = output_fingers * unit_a
    gm2_id = 18.75
    gm2 = gm2_id * output_a
    driver = at_gm_id(nmos, 0.25, gm2_id)
    driver_w = output_a * 1e6 / driver["id_w_ua_um"]
    show("xmn1,2", f"w={8 * round(driver_w / 8)}u l=0.25u ng=16",
         f"gm2 {gm2 * 1e3:.2f} mS at gm/ID {gm2_id}, VGS {driver['vgs']:.3f} V")
    show("xmpl1,2", f"w={3 * output_fingers}u l=0.5u ng={output_fingers}",
         f"{output_a * 1e6:.0f} uA a side, 4 times the 100 mV peak load current")

    # Input pair from the noise budget
    print("Input stage (PMOS pair, L = 1 um)")
    pair_gm_id = 15.0
    load = at_id_w(nmos_x, 1.0, LOAD_FINGER_A * 1e6)
    load_gm_id = load["gm_id"]
    noise_factor = 2 * KT4 * GAMMA * EXCESS_NOISE * (1 + load_gm_id / pair_gm_id)
    gm1_min = noise_factor / (NOISE_TARGET_NV * 1e-9) ** 2
    tail_fingers = math.ceil(2 * gm1_min / pair_gm_id / unit_a / 4) * 4
    tail_a = tail_fingers * unit_a
    gm1 = pair_gm_id * tail_a / 2
    pair = at_gm_id(pmos, 1.0, pair_gm_id)
    pair_w = tail_a / 2 * 1e6 / pair["id_w_ua_um"]
    pair_c = pair["cgg_w_ff_um"] * pair_w * 1e-15
    show("xmpt", f"w={3 * tail_fingers}u l=0.5u ng={tail_fingers}",
         f"{tail_a * 1e6:.0f} uA tail, gm1 >= {gm1_min * 1e3:.2f} mS from the noise budget")
    show("xmp1,2", f"w={12 * round(pair_w / 12)}u l=1u ng={round(pair_w / 12)}",
         f"gm1 {gm1 * 1e3:.2f} mS at gm/ID {pair_gm_id}, VSG {pair['vgs']:.3f} V, "
         f"Cgg {pair_c * 1e15:.0f} fF")
    tail_vds = 1.08 - VCM_RATIO * 1.08 - pair["vgs"]
    show("headroom", f"{(tail_vds - mirror['vdsat']) * 1e3:.0f} mV", "tail Vds above Vdsat at 1.08 V, tt")

    # Loads and gain enhancement
    print("First-stage loads (NMOS, L = 1 um, 1 um fingers)")
    load_fingers = round(tail_a / 2 / LOAD_FINGER_A)
    diode_fingers = 4
    show("xml1,2", f"w={load_fingers}u l=1u ng={load_fingers}",
         f"{tail_a / 2 * 1e6:.0f} uA at gm/ID {load_gm_id:.1f}, Vdsat {load['vdsat']:.3f} V, "
         "all under the CMFB")
    show("xmd1,2", f"w={diode_fingers}u l=1u ng={diode_fingers}",
         f"CMFB diodes at 1/{load_fingers / diode_fingers:.1f} of a load")
    gds_load = load_gm_id * tail_a / 2 / load["gm_gds"]
    gds_pair = gm1 / at_gm_id(pmos, 1.0, pair_gm_id)["gm_gds"]
    gm_cross = CANCEL * (gds_load + gds_pair)
    cross = at_vgs(nmos_x, 0.25, driver["vgs"])
    cross_a = gm_cross / cross["gm_id"]
    cross_w = NARROW_WIDTH * cross_a * 1e6 / cross["id_w_ua_um"]
    show("xmx1,2", f"w={cross_w:.2f}u l=0.25u",
         f"gm {gm_cross * 1e6:.1f} uS cancels {CANCEL:.0%} of {1e6 * (gds_load + gds_pair):.1f} uS at x")
    show("xmk1,2", "w=3u l=0.5u", "one mirror finger lifts x when the pair starves")
    gain1 = gm1 / ((gds_load + gds_pair) * (1 - CANCEL))
    gain2 = gm2 / (1 / LOAD_R + gm2 / driver["gm_gds"])
    dc_gain = 20 * math.log10(gain1 * gain2)
    show("gain", f"{dc_gain:.1f} dB", f"{20 * math.log10(gain1):.1f} dB + "
         f"{20 * math.log10(gain2):.1f} dB into {LOAD_R:.0f} ohm")

    # Split Miller network
    print("Split Miller network (cap_cmim, rppd)")
    beta = FEEDBACK_C / (FEEDBACK_C + pair_c)
    output_c = PORT_C + pair_c * beta + OUTPUT_PARASITIC_C
    p2 = gm2 / (2 * math.pi * output_c)
    crossing = p2 / P2_OVER_CROSSING
    cc = beta * gm1 / (2 * math.pi * crossing)
    cc1 = 2 * cc

    # Round the side to half a micron
    side = round(2 * cmim_side(cc1)) / 2
    cc1 = side ** 2 * CMIM_F_UM2
    cc = cc1 / 2
    split = CROSSING_RATIO * CUTOFF_HZ
    r1 = 1 / (2 * math.pi * split * cc1)
    rz = 1 / gm2 + 10 ** (FLAT_GAIN_DB / 20) / (beta * gm1)
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm2))
    gbw = gm1 / (2 * math.pi * cc)
    show("p2", f"{p2 / 1e6:.0f} MHz", f"gm2 over {output_c * 1e12:.2f} pF, loop crossing "
         f"{crossing / 1e6:.0f} MHz at beta {beta:.2f}")
    show("xcc", f"w={side}u l={side}u", f"CC1 = CC2 = {cc1 * 1e12:.2f} pF, twice Cc; "
         f"gm1/Cc {gbw / 1e6:.0f} MHz")
    show("xr11,12", f"w=1u l={rppd_length(r1):.1f}u",
         f"R1 {r1:.0f} ohm, 1/(2 pi R1 CC1) at {split / 1e6:.0f} MHz")
    show("xrz1,2", f"w=1u l={rppd_length(rz):.1f}u",
         f"Rz {rz:.0f} ohm, loop gain {FLAT_GAIN_DB:.0f} dB above its zero at {zero / 1e6:.0f} MHz")
    r2 = 20e3
    show("xr2", f"w=1u l={rppd_length(r2):.0f}u", f"R2 {r2:.0f} ohm shared, 2 R2 >> R1 for the common mode")

    # Common-mode loop
    print("Common-mode loop")
    sense_c = 1 / (2 * math.pi * SENSE_ZERO_HZ * SENSE_R)
    show("xrs", "4 unit_res a side", f"{SENSE_R / 1e3:.0f} kohm, light against {LOAD_R:.0f} ohm")
    show("xcs", f"w={cmim_side(sense_c):.1f}u l={cmim_side(sense_c):.1f}u",
         f"{sense_c * 1e15:.0f} fF, zero at {SENSE_ZERO_HZ / 1e6:.1f} MHz")
    show("xmpc", "w=24u l=0.5u ng=8", f"{8 * unit_a * 1e6:.0f} uA CMFB tail")
    show("xmc1,2", "w=12u l=0.5u ng=3", f"{4 * unit_a * 1e6:.0f} uA a side, gates at vcm = {VCM:.2f} V")

    # Figures to check in the bench
    print("Estimates for the bench")
    gain_cutoff = gm1 / (2 * math.pi * CUTOFF_HZ * cc1) * gain2
    noise = math.sqrt(noise_factor / gm1) * 1e9
    supply = (fingers_per_bias + tail_fingers + 2 * output_fingers + 8) * unit_a
    show("|A|", f"{20 * math.log10(gain_cutoff):.1f} dB", "at 4 MHz in the two-pole region")
    show("noise", f"{noise:.1f} nV/rtHz", f"at 1 MHz, budget {NOISE_MAX_NV}")
    show("supply", f"{supply * 1e3:.3f} mA", f"budget {SUPPLY_MAX_A * 1e3:.1f} mA")
    if supply > SUPPLY_MAX_A:
        fail("supply over budget")
    if noise > NOISE_MAX_NV:
        fail("noise over budget")
    print("size_opamp: done")


if __name__ == "__main__":
    main()
