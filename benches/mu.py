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


def mu_min(table):
    f, s11, s21, s12, s22 = wrdata.need(table, ["frequency", "s11", "s21", "s12", "s22"])
    for name, s in (("s11", s11), ("s21", s21), ("s12", s12), ("s22", s22)):
        if not np.iscomplexobj(s):
            raise ValueError(f"{name} is not complex (one column where two were expected)")
    m = mu(s11, s21, s12, s22)
    i = int(np.argmin(m))
    return float(m[i]), float(np.real(f[i]))


def main(argv):
    d = os.environ.get("SIGNOFF_DIR", ".")
    tables = ["stab_high_dm.dat", "stab_high_cm.dat", "stab_low_dm.dat", "stab_low_cm.dat"]
    paths = argv[1:] or [os.path.join(d, t) for t in tables]
    out = []
    try:
        for p in paths:
            out.append(mu_min(wrdata.read(p)))
    except ValueError as e:
        print(f"mu: {e}", file=sys.stderr)
        return 1
    for m, f in out:
        print(f"mu_min = {m:.4f}")
    for m, f in out:
        print(f"mu_min_at_ghz = {f / 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
