"""Wake-up figures from the tone envelope"""
import os
import sys

import numpy as np

try:
    from benches import wrdata
except ImportError:  # run as a script from the repository root
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import wrdata

F0 = 2.44e9          # tone frequency, Hz
CYCLES = 4           # demodulation window, RF cycles
TAIL = 100e-9        # final-gain window at the end of a segment, s
BAND_DB = 1.0        # the 1 dB of the specification


def demodulate(t, v, f0=F0, cycles=CYCLES):
    """Amplitude of the f0 component of v(t), a centred moving I/Q average over `cycles` RF periods."""
    dt = np.diff(t)
    step = float(np.median(dt))
    if step <= 0 or np.max(np.abs(dt - step)) > 1e-3 * step:
        raise ValueError("time is not uniformly sampled (linearize before wrdata)")
    n = int(round(cycles / (f0 * step)))
    if n < 8:
        raise ValueError(f"{n} samples per window: the table is too coarse for {f0:g} Hz")
    z = v * np.exp(-2j * np.pi * f0 * t)
    kernel = np.ones(n) / n
    return 2.0 * np.abs(np.convolve(z, kernel, mode="same")), n


def edges(t, x, level, rising=True):
    """Times at which x crosses level upward (rising) or downward, by linear interpolation."""
    above = x > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if bool(above[i + 1]) != rising:
            continue
        frac = (level - x[i]) / (x[i + 1] - x[i])
        out.append(t[i] + frac * (t[i + 1] - t[i]))
    return out


def segments(t, en, mode, level):
    """Stretches to judge, in time order: each EN-high stretch that starts inside the table opens a wake-up
    ("wake", from EN rising); each MODE edge while EN is high ends the stretch before it and opens a mode
    change ("mode", from the MODE edge). Each is (kind, t_on, t_off)."""
    ons = edges(t, en, level, rising=True)
    offs = edges(t, en, level, rising=False)
    flips = sorted(edges(t, mode, level, rising=True) + edges(t, mode, level, rising=False))
    out = []
    for t_on in ons:
        later = [x for x in offs if x > t_on]
        t_off = later[0] if later else t[-1]
        starts = [("wake", t_on)] + [("mode", x) for x in flips if t_on < x < t_off]
        for k, (kind, start) in enumerate(starts):
            end = starts[k + 1][1] if k + 1 < len(starts) else t_off
            out.append((kind, start, end))
    return out


def judge_segment(t, gain_db, ready, level, t_on, t_off, guard, kind="wake"):
    """Figures of one stretch: dict with settle_ns, ready_ns (None if none), wake_ns, final_db, length_ns.
    For a wake-up READY is its first rising edge after EN (READY already high at EN counts as 0). For a mode
    change READY is the first rising edge after READY has fallen (READY may stay 1 for up to three CLK
    cycles after the MODE edge, which users ignore); READY that never falls, or never rises again, is none."""
    inside = (t >= t_on) & (t <= t_off - guard)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"segment at {t_on * 1e9:.1f} ns is too short")
    length = t_off - t_on
    if length < TAIL + guard:
        raise ValueError(f"segment at {t_on * 1e9:.1f} ns is shorter than the final-gain window")
    high_at_start = ready[np.searchsorted(t, t_on)] > level
    ups = [x for x in edges(t, ready, level, rising=True) if t_on <= x < t_off]
    if kind == "mode" and high_at_start:
        downs = [x for x in edges(t, ready, level, rising=False) if t_on <= x < t_off]
        ups = [x for x in ups if downs and x > downs[0]]
    t_ready = ups[0] - t_on if ups else None
    if kind == "wake" and high_at_start:
        t_ready = 0.0           # READY already high when EN rose: it promises a gain that is not there
    tail_start = t_off - guard - TAIL
    if t_ready is not None:
        tail_start = max(tail_start, t_on + t_ready)
    tail = (t >= tail_start) & (t <= t_off - guard)
    if np.count_nonzero(tail) < 10 or (t_off - guard - tail_start) < 10e-9:
        raise ValueError(f"segment at {t_on * 1e9:.1f} ns has no settled stretch after READY")
    final = float(np.median(gain_db[tail]))
    outside = inside & (np.abs(gain_db - final) > BAND_DB)
    t_settle = (t[outside][-1] - t_on) if np.any(outside) else 0.0
    if t_ready is None or t_ready < t_settle:
        wake = length
    else:
        wake = t_ready
    return {
        "settle_ns": t_settle * 1e9,
        "ready_ns": None if t_ready is None else t_ready * 1e9,
        "wake_ns": wake * 1e9,
        "final_db": final,
        "length_ns": length * 1e9,
    }


def analyse(table):
    t, vs, vout, en, mode, ready = wrdata.need(table, ["time", "vs", "vout", "en", "mode", "ready"])
    level = 0.5 * float(np.max(en))
    if level <= 0.1:
        raise ValueError("EN never rises")
    a_s, n = demodulate(t, vs)
    a_o, _ = demodulate(t, vout)
    if np.median(a_s) <= 0:
        raise ValueError("no source tone")
    gain_db = 20 * np.log10(2 * np.maximum(a_o, 1e-30) / np.maximum(a_s, 1e-30))
    guard = n * float(np.median(np.diff(t)))
    segs = segments(t, en, mode, level)
    if not segs:
        raise ValueError("no EN rising edge in the table")
    results = []
    for kind, t_on, t_off in segs:
        r = judge_segment(t, gain_db, ready, level, t_on, t_off, guard, kind)
        r["kind"] = kind
        r["high"] = bool(mode[min(np.searchsorted(t, t_on + guard), len(t) - 1)] > level)
        results.append(r)
    if not any(r["high"] and r["kind"] == "wake" for r in results):
        raise ValueError("no high-mode wake-up: gain_db cannot be taken")
    return results


def report(results):
    """wake_ns for each wake-up and mode_ns for each mode change, in time order; then the parts of each, and
    the gain after READY (gain_db: high-mode wake-ups; gain_low_db: low-mode ones)."""
    lines = []
    for r in results:
        name = "wake_ns" if r["kind"] == "wake" else "mode_ns"
        lines.append(f"{name} = {r['wake_ns']:.2f}")
    for r in results:
        tag = ("high" if r["high"] else "low") + ("" if r["kind"] == "wake" else "_mode")
        ready = r["ready_ns"] if r["ready_ns"] is not None else r["length_ns"]
        lines.append(f"settle_{tag}_ns = {r['settle_ns']:.2f}")
        lines.append(f"ready_{tag}_ns = {ready:.2f}")
    for r in results:
        if r["kind"] == "wake":
            lines.append(f"{'gain_db' if r['high'] else 'gain_low_db'} = {r['final_db']:.3f}")
    return lines


def main(argv):
    try:
        results = analyse(wrdata.read(wrdata.table_path(argv, "wake.dat")))
    except ValueError as e:
        print(f"envelope: {e}", file=sys.stderr)
        return 1
    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
