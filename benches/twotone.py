"""Input IP3 from a two-tone transient"""
import os
import sys

import numpy as np

try:
    from benches import wrdata
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import wrdata

F1 = 2.435e9
F2 = 2.445e9
R_PORT = 100.0
WINDOW = 200e-9      # the last 200 ns of the table: whole periods of F1, F2 and both products


def amplitude(t, v, f):
    """Amplitude of the component of v at f, over the whole window (a whole number of periods of f)."""
    span = t[-1] - t[0] + (t[1] - t[0])
    periods = f * span
    if abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"the window of {span * 1e9:.3f} ns holds {periods:.4f} periods of {f:g} Hz")
    return 2.0 * abs(np.mean(v * np.exp(-2j * np.pi * f * t)))


def iip3(table, f1=F1, f2=F2):
    t, vs, vout = wrdata.need(table, ["time", "vs", "vout"])
    dt = np.diff(t)
    if np.max(np.abs(dt - dt[0])) > 1e-3 * dt[0]:
        raise ValueError("time is not uniformly sampled")
    if t[-1] - t[0] + dt[0] < WINDOW * (1 - 1e-6):
        raise ValueError(f"the table spans less than the {WINDOW * 1e9:.0f} ns window")
    keep = t > t[-1] - WINDOW + dt[0] / 2
    t, vs, vout = t[keep], vs[keep], vout[keep]
    a_in = 0.5 * (amplitude(t, vs, f1) + amplitude(t, vs, f2))
    if a_in <= 0:
        raise ValueError("no input tone")
    fund = 0.5 * (amplitude(t, vout, f1) + amplitude(t, vout, f2))
    im3 = max(amplitude(t, vout, 2 * f1 - f2), amplitude(t, vout, 2 * f2 - f1))
    if fund <= 0 or im3 <= 0:
        raise ValueError("no output tone or no third-order product")
    pin_dbm = 10 * np.log10(a_in ** 2 / (8 * R_PORT) / 1e-3)
    return {
        "pin_dbm": pin_dbm,
        "gain_db": 20 * np.log10(2 * fund / a_in),
        "im3_dbc": 20 * np.log10(im3 / fund),
        "iip3_dbm": pin_dbm + 20 * np.log10(fund / im3) / 2,
    }


def main(argv):
    try:
        r = iip3(wrdata.read(wrdata.table_path(argv, "iip3.dat")))
    except ValueError as e:
        print(f"twotone: {e}", file=sys.stderr)
        return 1
    print(f"iip3_high_dbm = {r['iip3_dbm']:.2f}")
    print(f"tone_pin_dbm = {r['pin_dbm']:.2f}")
    print(f"tone_gain_db = {r['gain_db']:.2f}")
    print(f"im3_dbc = {r['im3_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
