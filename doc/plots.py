"""Datasheet plots"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import envelope, wrdata  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCE = "extracted die, tt, signoff run signoff/lna.toml"
WAKE_SOURCE = "extracted die, tt, signoff sim signoff/lna.toml wake"


def finish(fig, ax, xlabel, ylabel, title, out, legend="lower right"):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc=legend)
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"plots: wrote {out}", flush=True)


def table(run, bench, name):
    return wrdata.read(os.path.join(run, "spec", bench, "tt", name))


# S21 and S11 in band, both modes
def sparams(run, label, out):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for mode, style in (("high", "-"), ("low", "--")):
        t = table(run, "sparam", f"sp_{mode}.dat")
        f = np.real(t["frequency"]) / 1e9
        ax.plot(f, np.real(t["s21"]), "C0" + style, label=f"S21, {mode} mode")
        ax.plot(f, np.real(t["s11"]), "C3" + style, label=f"S11, {mode} mode")
        r = table(run, "sparam", f"sp_{mode}_rev.dat")
        ax.plot(np.real(r["frequency"]) / 1e9, np.real(r["s22"]), "C2" + style, label=f"S22, {mode} mode")
    ax.set_ylim(-25, 20)
    finish(fig, ax, "frequency (GHz)", "dB", f"lna_rf S-parameters\n{SOURCE}, {label}", out,
           "center right")


# Noise figure against frequency, both modes
def noise(run, label, out):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for mode, style in (("high", "-"), ("low", "--")):
        t = table(run, "noise", f"nf_{mode}.dat")
        ax.plot(np.real(t["frequency"]) / 1e9, np.real(t["nf"]), "C2" + style, label=f"NF, {mode} mode")
    ax.axvspan(2.40, 2.48, color="0.9")
    ax.set_ylim(0, 4)
    finish(fig, ax, "frequency (GHz)", "NF (dB)", f"lna_rf noise figure (.noise)\n{SOURCE}, {label}", out)


# Gain at 2.44 GHz after EN, four wake-ups
def wake_curves(path):
    """The first four wake-ups of a wake.dat, each as (label, ns after EN, gain in dB, READY in ns or None)."""
    time, vs, vout, en, mode, ready = wrdata.need(wrdata.read(path), ["time", "vs", "vout", "en", "mode", "ready"],
                                                   path)
    a_s, _ = envelope.demodulate(time, vs)
    a_o, _ = envelope.demodulate(time, vout)
    gain = 20 * np.log10(2 * np.maximum(a_o, 1e-30) / np.maximum(a_s, 1e-30))
    level = 0.5 * np.max(en)
    wakes = [(a, b) for kind, a, b in envelope.segments(time, en, mode, level) if kind == "wake"]
    if not wakes:
        raise ValueError(f"{path}: no EN rising edge, no wake-up to draw")
    curves = []
    for k, (t_on, t_off) in enumerate(wakes[:4]):
        sel = (time >= t_on - 20e-9) & (time <= t_on + 400e-9)
        high = mode[np.searchsorted(time, t_on)] > level
        up = [x for x in envelope.edges(time, ready, level) if t_on <= x < t_off]
        curves.append((f"{'high' if high else 'low'} mode, EN phase {k % 2}", (time[sel] - t_on) * 1e9, gain[sel],
                       (up[0] - t_on) * 1e9 if up else None))
    return curves


def wake(run, label, out, source=SOURCE):
    curves = wake_curves(os.path.join(run, "spec", "wake", "tt", "wake.dat"))
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for k, (name, time_ns, gain_db, ready_ns) in enumerate(curves):
        ax.plot(time_ns, gain_db, f"C{k}", lw=1, label=name)
        if ready_ns is not None:
            ax.axvline(ready_ns, color=f"C{k}", ls=":", lw=1)
    ax.set_ylim(-10, 20)
    finish(fig, ax, "time after EN rises (ns); dotted: READY", "gain at 2.44 GHz (dB)",
           f"lna_top wake-up, CNT = 4\n{source}, {label}", out)


def main(argv):
    # Draw the wake-up curve alone, for make wake
    if len(argv) == 5 and argv[1] == "--wake":
        try:
            wake(argv[3], argv[4], argv[2], WAKE_SOURCE)
        except ValueError as e:
            print(f"plots: {e}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3:
        print("usage: python3 doc/plots.py RUN_FOLDER LABEL\n"
              "       python3 doc/plots.py --wake PNG RUN_FOLDER LABEL", file=sys.stderr)
        return 2
    run, label = argv[1], argv[2]
    here = os.path.dirname(os.path.abspath(__file__))
    sparams(run, label, os.path.join(here, "sparams.png"))
    noise(run, label, os.path.join(here, "nf.png"))
    wake(run, label, os.path.join(here, "wake.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
