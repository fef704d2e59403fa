"""Two-pole fit of the op-amp's gain"""

import cmath
import math
import sys

from measure.model_fit import fit_opamp, read_gain
from measure.table import table_main

SPOT_HZ = 4e6


def figures(path):
    """Return the two-pole fit of one gain table and the fitted gain at 4 MHz."""
    gain_dc, pole_low, pole_high, error = fit_opamp(*read_gain(path))
    s = 2j * math.pi * SPOT_HZ
    spot = gain_dc / ((1 + s / (2 * math.pi * pole_low)) * (1 + s / (2 * math.pi * pole_high)))
    return {
        "gain_dc": gain_dc,
        "pole1_hz": pole_low,
        "pole2_hz": pole_high,
        "fit_error_pct": 100 * error,
        "a4m_db": 20 * math.log10(abs(spot)),
        "a4m_phase_deg": math.degrees(cmath.phase(spot)),
    }


def main(argv=None):
    return table_main(argv, "Print the two-pole fit of an op-amp gain table", "wrdata file of frequency, gain_re and gain_im",
                      "opamp_gain.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
