"""Edwards-Sinsky stability factor"""
import os
import sys

import numpy as np

try:
    from benches import wrdata
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import wrdata


def mu(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


F_ABOVE = 0.3e9      # above the sweep's reactive low end, where mu is only 1/|S22|


def mu_min(table, f_from=0.0):
    """Least mu and its frequency, over the points at or above f_from."""
    f, s11, s21, s12, s22 = wrdata.need(table, ["frequency", "s11", "s21", "s12", "s22"])
    for name, s in (("s11", s11), ("s21", s21), ("s12", s12), ("s22", s22)):
        if not np.iscomplexobj(s):
            raise ValueError(f"{name} is not complex (one column where two were expected)")
    f = np.real(f)
    keep = f >= f_from
    if not np.any(keep):
        raise ValueError(f"no point at or above {f_from / 1e9:g} GHz")
    m = mu(s11, s21, s12, s22)[keep]
    i = int(np.argmin(m))
    return float(m[i]), float(f[keep][i])


def main(argv):
    d = os.environ.get("SIGNOFF_DIR", ".")
    tables = ["stab_high_dm.dat", "stab_high_cm.dat", "stab_low_dm.dat", "stab_low_cm.dat"]
    paths = argv[1:] or [os.path.join(d, t) for t in tables]
    out = []
    try:
        for p in paths:
            table = wrdata.read(p)
            out.append(mu_min(table) + mu_min(table, F_ABOVE))
    except ValueError as e:
        print(f"mu: {e}", file=sys.stderr)
        return 1
    for m, f, _, _ in out:
        print(f"mu_min = {m:.4f}")
    for m, f, _, _ in out:
        print(f"mu_min_at_ghz = {f / 1e9:.3f}")
    for _, _, m, f in out:
        print(f"mu_above_300mhz = {m:.4f}")
    for _, _, m, f in out:
        print(f"mu_above_300mhz_at_ghz = {f / 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
