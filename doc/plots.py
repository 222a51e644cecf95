"""Generator of the datasheet's PNG plots (doc/*.png), from the tables of a sign-off run.

Reads, from the run folder of `signoff run signoff/lna.toml` (default build/signoff/lna) at the typical corner:
  spec/stability/tt/stab_high_dm.dat, stab_low_dm.dat   differential S-parameters of lna_rf, each mode
  spec/wake/tt/wake.dat   the wake-up transient of lna_top (RTL in d_cosim)
and writes doc/sparams.png and doc/wake.png, each titled with the run and the corner it comes from.
Usage: python3 doc/plots.py [RUN_FOLDER]   (needs matplotlib: python3 -m pip install matplotlib)
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import envelope, wrdata  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def finish(fig, ax, xlabel, ylabel, title, out):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def sparams(run, out):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for mode, style in (("high", "-"), ("low", "--")):
        t = wrdata.read(os.path.join(run, "spec/stability/tt", f"stab_{mode}_dm.dat"))
        f = np.real(t["frequency"]) / 1e9
        ax.plot(f, 20 * np.log10(np.abs(t["s21"])), "C0" + style, label=f"S21, {mode} mode")
        ax.plot(f, 20 * np.log10(np.abs(t["s11"])), "C3" + style, label=f"S11, {mode} mode")
    ax.axvspan(2.40, 2.48, color="0.9")
    ax.set_xlim(1.0, 4.0)
    ax.set_ylim(-30, 20)
    finish(fig, ax, "frequency (GHz)", "dB",
           "lna_rf, extracted leaves, tt: stability bench of signoff run signoff/lna.toml", out)


def wake(run, out):
    t = wrdata.read(os.path.join(run, "spec/wake/tt/wake.dat"))
    time = t["time"]
    a_s, _ = envelope.demodulate(time, t["vs"])
    a_o, _ = envelope.demodulate(time, t["vout"])
    gain = 20 * np.log10(2 * np.maximum(a_o, 1e-30) / a_s)
    level = 0.5 * np.max(t["en"])
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    wakes = [(a, b) for kind, a, b in envelope.segments(time, t["en"], t["mode"], level) if kind == "wake"]
    for k, (t_on, t_off) in enumerate(wakes[:4]):      # the four wake-ups: two modes, two EN phases
        sel = (time >= t_on - 20e-9) & (time <= t_on + 400e-9)
        high = t["mode"][np.searchsorted(time, t_on)] > level
        ax.plot((time[sel] - t_on) * 1e9, gain[sel], f"C{k}", lw=1,
                label=f"{'high' if high else 'low'} mode, EN phase {k % 2}")
        up = envelope.edges(time, t["ready"], level)
        up = [x for x in up if t_on <= x < t_off]
        if up:
            ax.axvline((up[0] - t_on) * 1e9, color=f"C{k}", ls=":", lw=1)
    ax.set_ylim(-10, 20)
    finish(fig, ax, "time after EN rises (ns); dotted: READY", "gain at 2.44 GHz (dB)",
           "lna_top, extracted leaves, tt: wake bench of signoff run signoff/lna.toml", out)


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/lna"
    here = os.path.dirname(os.path.abspath(__file__))
    sparams(run, os.path.join(here, "sparams.png"))
    wake(run, os.path.join(here, "wake.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
