"""Filter figures of merit"""

import argparse
import math
import sys

from measure.runs import figure, labelled
from measure.table import TableError

POLES = 3
IM3_TARGET_DBC = -60.0


def amplitude_at_im3(points, target_dbc=IM3_TARGET_DBC):
    """Return the tone amplitude where IM3 reaches target_dbc, interpolated in dB between two runs.

    points holds (amplitude, im3_dbc) pairs in any order. The target must lie between two of
    them: a line drawn past the runs could miss the onset of clipping.
    """
    ordered = sorted(points)
    if len(ordered) < 2:
        raise TableError("at least two tone amplitudes are needed")
    if any(amplitude <= 0 for amplitude, _ in ordered):
        raise TableError("a tone amplitude is not positive")
    for (low, low_dbc), (high, high_dbc) in zip(ordered, ordered[1:]):
        if low_dbc <= target_dbc <= high_dbc and high_dbc > low_dbc:
            share = (target_dbc - low_dbc) / (high_dbc - low_dbc)
            level_db = 20 * math.log10(low) + share * 20 * math.log10(high / low)
            return 10 ** (level_db / 20)
    span = ", ".join(f"{dbc:.1f} dBc at {amplitude:g} V" for amplitude, dbc in ordered)
    raise TableError(f"no two runs bracket {target_dbc:g} dBc ({span})")


def merit(power_w, cutoff_hz, noise_rms_v, tone_peak_v, poles=POLES):
    """Return the energy per pole, the dynamic range and P/(N fc DR).

    The dynamic range is the rms of one tone at the IM3 level against the integrated input
    noise, as a power ratio.
    """
    if min(power_w, cutoff_hz, noise_rms_v, tone_peak_v) <= 0:
        raise TableError("power, cutoff, noise and tone level must be positive")
    energy = power_w / (poles * cutoff_hz)
    ratio = (tone_peak_v / math.sqrt(2) / noise_rms_v) ** 2
    return {
        "energy_per_pole_pj": energy * 1e12,
        "dynamic_range_db": 10 * math.log10(ratio),
        "merit_aj": energy / ratio * 1e18,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the energy per pole, dynamic range and figure of merit")
    parser.add_argument("--power", required=True, help="power bench run folder")
    parser.add_argument("--power-figure", default="idle_mw", help="figure of the power bench to take")
    parser.add_argument("--tune", required=True, help="tune bench run folder, for the cutoff")
    parser.add_argument("--noise", required=True, help="noise sweep run folder")
    parser.add_argument("im3", nargs="+", help="AMPLITUDE=FOLDER of im3 bench runs, tone peak in V")
    arguments = parser.parse_args(argv)

    try:
        # Read every run
        power_mw = figure(arguments.power, arguments.power_figure)
        cutoff_mhz = figure(arguments.tune, "fc_mhz")
        noise_uv = figure(arguments.noise, "input_rms_uv")
        points = []
        for amplitude, folder in labelled(arguments.im3):
            dbc = figure(folder, "im3_dbc")
            print(f"im3 at {float(amplitude) * 1e3:g} mV a tone: {dbc:.2f} dBc", flush=True)
            points.append((float(amplitude), dbc))

        # Interpolate the tone level and combine
        tone_v = amplitude_at_im3(points)
        result = merit(power_mw * 1e-3, cutoff_mhz * 1e6, noise_uv * 1e-6, tone_v)
    except (TableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"power_mw = {power_mw:.6g}")
    print(f"fc_mhz = {cutoff_mhz:.6g}")
    print(f"input_rms_uv = {noise_uv:.6g}")
    print(f"tone_at_im3_mv = {tone_v * 1e3:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
