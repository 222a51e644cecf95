#!/usr/bin/env python3
"""ACM sizing of the LNA core"""
import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

# Model: Cunha, Schneider and Galup-Montoro, "An MOS transistor model for analog circuit design",
# IEEE JSSC, 1998 (all regions, saturation)

K_B = 1.380649e-23
Q_E = 1.602176634e-19
T0 = 290.0                      # noise-figure reference temperature (K)
HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_PARAMS = os.path.join(HERE, "acm_params.txt")
DECK = os.path.join(HERE, "characterise.sp")
GEN_LINE = ("# generated file, do not edit: made by `python3 sizing/acm.py --characterise` "
            "(ngspice -b sizing/characterise.sp, kit lv NMOS, tt, 27 C)")

REQUIRED = ("n", "i_sq", "vt0", "l", "coxl", "cgso", "cgdo", "cgbo", "cjd", "k_noise", "temp_c")
POSITIVE = ("n", "i_sq", "l", "coxl", "cgso", "cgdo", "cjd", "k_noise")

# Design inputs (architecture.md budgets and interfaces); all per side of the differential pair.
DESIGN = dict(
    f0=2.44e9,              # centre (Hz)
    band=(2.40e9, 2.48e9),  # IEEE 802.15.4 2.4 GHz band
    rs=50.0,                # port resistance per side (100 Ohm differential)
    q_ind=10.0,             # Q of Lg, Ls, Ld (ind_q10)
    l_bw=1.0e-9,            # bondwire per side
    r_bw=0.2,               # bondwire loss
    id_high=3.2e-3,         # core current per side, high mode
    id_low=1.07e-3,         # low mode, a third of the high mode
    lg_max=7.0e-9,          # Lg ceiling (loss budget)
    c_par_gate=0.12e-12,    # fast-charge switch (about 0.1 pF) + wire on the gate node
    miller=2.0,             # Cgd multiplier: cascode node gain about -gm1/gm2 = -1
    cin_ratio=None,         # step 3 only: Cin = cin_ratio * C_gate (None: Cin = 2 pF fixed)
    cin=3.0e-12,            # Cin (MIM) used in step 3; step 4 searches it up to this value
    s11_goal_db=-13.0,      # step 4: least high-mode NF among the networks whose worse mode meets this
    finger_w=2.0e-6,        # finger width of M1 (gate resistance, layout)
    ng_unit=16,             # ng of M1 is a multiple of 16 (replica = ng/16)
    w_sweep=(100e-6, 2500e-6, 241),
    if_grid=(0.3, 30.0, 40),
    # output tank (step 5)
    ld_margin=1.5,          # Ld = 1.5 x the least Ld that reaches the gain at loaded Q with Rd open
    q_load=5.0,             # loaded Q of the drain tank
    s21_high_db=15.0,       # gain target, high mode
    c_drain_wire=30e-15,    # wire load on DP/DN
    w2_ratio=1.0,           # cascode M2 width / M1 width (Miller factor 2 above)
    c_out_par=0.17e-12,     # RFOUT: wire 30 fF + mixer quad (about 140 fF of gate and junction)
)


class ParamError(Exception):
    """Missing, unreadable or garbled parameter file."""


def read_params(path):
    """Read `key = value` lines ('#' starts a comment). Raise ParamError on any defect."""
    if not os.path.isfile(path):
        raise ParamError(f"parameter file not found: {path}")
    p = {}
    with open(path, encoding="utf-8", errors="strict") as fh:
        for num, raw in enumerate(fh, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            if line.count("=") != 1:
                raise ParamError(f"{path}:{num}: not a 'key = value' line: {raw.strip()!r}")
            key, val = (s.strip() for s in line.split("="))
            if not key or key in p:
                raise ParamError(f"{path}:{num}: empty or repeated key {key!r}")
            try:
                v = float(val)
            except ValueError:
                raise ParamError(f"{path}:{num}: value of {key!r} is not a number: {val!r}") from None
            if not math.isfinite(v):
                raise ParamError(f"{path}:{num}: value of {key!r} is not finite")
            p[key] = v
    missing = [k for k in REQUIRED if k not in p]
    if missing:
        raise ParamError(f"{path}: missing keys {missing}")
    bad = [k for k in POSITIVE if p[k] <= 0]
    if bad:
        raise ParamError(f"{path}: keys must be positive: {bad}")
    if not 1.0 <= p["n"] <= 3.0:
        raise ParamError(f"{path}: slope factor n = {p['n']} outside 1..3")
    return p


# ---------------------------------------------------------------- ACM closed forms
def phi_t(temp_c):
    return K_B * (temp_c + 273.15) / Q_E


def qs_of(i_f):
    return np.sqrt(1.0 + np.asarray(i_f, dtype=float)) - 1.0


def gm_over_id(i_f, n, phit):
    """ACM saturation gm/ID: 1/(n phi_t) at i_f = 0, 1/(2 n phi_t) at i_f = 8."""
    return 2.0 / (n * phit * (1.0 + np.sqrt(1.0 + np.asarray(i_f, dtype=float))))


def cgs_shape(i_f):
    """Intrinsic Cgs / (W coxl): 2 q_s (q_s + 3) / (3 (q_s + 2)^2); 2/3 in strong inversion."""
    q = qs_of(i_f)
    return 2.0 * q * (q + 3.0) / (3.0 * (q + 2.0) ** 2)


def gamma_acm(i_f):
    """Channel-noise factor S_id / (4 k T n gm): 1/2 in weak, 2/3 in strong inversion."""
    q = qs_of(i_f)
    return (2.0 * q + 3.0) / (3.0 * (q + 2.0))


def device(p, w, i_d, design=DESIGN):
    """Small-signal quantities of one M1 of width w at drain current i_d."""
    phit = phi_t(p["temp_c"])
    i_s = p["i_sq"] * w / p["l"]
    i_f = i_d / i_s
    gmid = gm_over_id(i_f, p["n"], phit)
    gm = gmid * i_d
    cgs = w * (p["coxl"] * cgs_shape(i_f) + p["cgso"])
    cgd = w * p["cgdo"]
    cgb = w * p["cgbo"]
    c_gate = cgs + cgb + design["miller"] * cgd + design["c_par_gate"]
    temp = p["temp_c"] + 273.15
    sid = 4.0 * K_B * temp * p["n"] * gm * gamma_acm(i_f) * p["k_noise"]
    ft = gm / (2.0 * math.pi * (cgs + cgd))
    return dict(w=w, id=i_d, i_f=float(i_f), gmid=float(gmid), gm=float(gm), cgs=float(cgs),
                cgd=float(cgd), cgb=float(cgb), c_gate=float(c_gate), ft=float(ft), sid=float(sid),
                temp=temp)


def ft_of_if(p, i_f):
    """fT of the bare device at inversion level i_f (width cancels)."""
    phit = phi_t(p["temp_c"])
    gm_per_w = gm_over_id(i_f, p["n"], phit) * p["i_sq"] * i_f / p["l"]
    c_per_w = p["coxl"] * cgs_shape(i_f) + p["cgso"] + p["cgdo"]
    return gm_per_w / (2.0 * math.pi * c_per_w)


# ---------------------------------------------------------------- input network
def series_c(a, b):
    if b is None or b == math.inf:
        return a
    return a * b / (a + b)


def z_gate(f, lg, cin, design=DESIGN):
    """Series gate-side impedance Zg = Zbw + Zlg + 1/(jw Cin), per side."""
    w = 2.0 * np.pi * np.asarray(f, dtype=float)
    w0 = 2.0 * math.pi * design["f0"]
    z = design["r_bw"] + 1j * w * design["l_bw"]
    z = z + w0 * lg / design["q_ind"] + 1j * w * lg
    if cin is not None:
        c = np.asarray(cin, dtype=float)
        z = z + np.where(np.isfinite(c), 1.0 / (1j * w * np.where(np.isfinite(c), c, 1.0)), 0.0)
    return z


def z_source(f, ls, design=DESIGN):
    """Zs = R_ls + jw Ls."""
    w = 2.0 * np.pi * np.asarray(f, dtype=float)
    w0 = 2.0 * math.pi * design["f0"]
    return w0 * ls / design["q_ind"] + 1j * w * ls


def z_in(f, dev, lg, ls, cin, design=DESIGN):
    """Input impedance at the package plane (bondwire included), per side.
    Zin = Zg + 1/(jw Cg) + Zs (1 + gm/(jw Cg))."""
    w = 2.0 * np.pi * np.asarray(f, dtype=float)
    cg = dev["c_gate"]
    zs = z_source(f, ls, design)
    return z_gate(f, lg, cin, design) + 1.0 / (1j * w * cg) + zs * (1.0 + dev["gm"] / (1j * w * cg))


def loss_r(lg, ls, design=DESIGN):
    w0 = 2.0 * math.pi * design["f0"]
    return design["r_bw"] + w0 * (lg + ls) / design["q_ind"]


def gm_eff(f, dev, lg, ls, cin, design=DESIGN):
    """Drain current per volt of source EMF (one side): gm / (jw Cg (Rs + Zin))."""
    w = 2.0 * np.pi * np.asarray(f, dtype=float)
    return dev["gm"] / (1j * w * dev["c_gate"] * (design["rs"] + z_in(f, dev, lg, ls, cin, design)))


def noise_factor(f, dev, lg, ls, cin, design=DESIGN):
    """F = 1 + (T/T0)(R_bw + R_lg + R_ls)/Rs + S_id |1 + jw Cg (Rs + Zg + Zs)|^2 / (gm^2 4 k T0 Rs).
    The drain noise current i_n reaches the drain current as i_n (Rs + Zg + Zs + 1/(jw Cg)) / (Rs + Zin),
    because the degeneration returns part of it through the gate loop; the source EMF reaches it as
    gm / (jw Cg (Rs + Zin)). At resonance and match, lossless, that is i_n/2 and
    F - 1 = S_id Rs (w0/wT)^2 / (4 k T0)."""
    rs = design["rs"]
    w = 2.0 * np.pi * np.asarray(f, dtype=float)
    cg, gm = dev["c_gate"], dev["gm"]
    zg = z_gate(f, lg, cin, design)
    zs = z_source(f, ls, design)
    f_loss = (dev["temp"] / T0) * loss_r(lg, ls, design) / rs
    f_chan = dev["sid"] * np.abs(1.0 + 1j * w * cg * (rs + zg + zs)) ** 2 / (gm ** 2 * 4 * K_B * T0 * rs)
    return 1.0 + f_loss + f_chan


def lg_for_resonance(f, dev, ls, cin, design=DESIGN):
    """Lg that makes Im Zin = 0 at f (can come out negative: then no Lg fits)."""
    w = 2.0 * math.pi * f
    x = float(np.imag(z_in(f, dev, 0.0, ls, cin, design)))
    return -x / w


def s11(f, dev, lg, ls, cin, design=DESIGN):
    z = z_in(f, dev, lg, ls, cin, design)
    return (z - design["rs"]) / (z + design["rs"])


def db20(x):
    return 20.0 * np.log10(np.abs(x))


# ---------------------------------------------------------------- step 3: W sweep per i_f
def sweep_w(p, i_f, widths, design=DESIGN):
    """For one i_f: ID = I_SQ (W/L) i_f; Ls from wT Ls = Rs (wT = gm/Cg); Lg from resonance;
    returns arrays (F, Lg, Ls, ID) over widths."""
    f0 = design["f0"]
    out = {"F": [], "lg": [], "ls": [], "id": []}
    for w in widths:
        i_d = p["i_sq"] * w / p["l"] * i_f
        dev = device(p, w, i_d, design)
        ls = design["rs"] * dev["c_gate"] / dev["gm"]
        cin = design["cin"] if design["cin_ratio"] is None else design["cin_ratio"] * dev["c_gate"]
        lg = lg_for_resonance(f0, dev, ls, cin, design)
        f = noise_factor(f0, dev, lg, ls, cin, design) if lg > 0 else np.inf
        out["F"].append(float(f))
        out["lg"].append(lg)
        out["ls"].append(ls)
        out["id"].append(i_d)
    return {k: np.array(v) for k, v in out.items()}


def sweep_budget(p, widths, design=DESIGN):
    """At ID = id_high: the same network as sweep_w over widths; F is inf where Lg is out of
    0 < Lg <= lg_max. Returns arrays (F, Lg, Ls, i_f)."""
    f0 = design["f0"]
    out = {"F": [], "lg": [], "ls": [], "i_f": []}
    for w in widths:
        dev = device(p, w, design["id_high"], design)
        ls = design["rs"] * dev["c_gate"] / dev["gm"]
        cin = design["cin"] if design["cin_ratio"] is None else design["cin_ratio"] * dev["c_gate"]
        lg = lg_for_resonance(f0, dev, ls, cin, design)
        fits = 0 < lg <= design["lg_max"]
        out["F"].append(float(noise_factor(f0, dev, lg, ls, cin, design)) if fits else np.inf)
        out["lg"].append(lg)
        out["ls"].append(ls)
        out["i_f"].append(dev["i_f"])
    return {k: np.array(v) for k, v in out.items()}


def choose_w(p, i_f, widths, design=DESIGN):
    """W at the minimum of F; widened to the least W with Lg <= lg_max if the minimum exceeds it."""
    s = sweep_w(p, i_f, widths, design)
    if not np.isfinite(s["F"]).any():
        return None
    k = int(np.argmin(s["F"]))
    limited = False
    if s["lg"][k] > design["lg_max"]:
        ok = np.nonzero(s["lg"] <= design["lg_max"])[0]
        ok = ok[ok > k]
        if len(ok):
            k = int(ok[0])
            limited = True
        else:
            return None
    return dict(i_f=i_f, w=widths[k], F=s["F"][k], lg=s["lg"][k], ls=s["ls"][k], id=s["id"][k],
                lg_limited=limited)


# ---------------------------------------------------------------- step 4: both modes
def two_mode_match(p, w, design=DESIGN, ls_grid=None, lg_grid=None, cin_grid=None):
    """Search Ls, Lg, Cin (Lg <= lg_max, Cin <= cin): among the networks whose worse mode's largest
    in-band |S11| meets s11_goal_db, take the least high-mode NF at f0; if none meets it, the least
    worst-mode |S11|."""
    devs = {m: device(p, w, design["id_" + m], design) for m in ("high", "low")}
    if ls_grid is None:
        ls_grid = np.linspace(0.05e-9, 1.5e-9, 59)
    if lg_grid is None:
        lg_grid = np.linspace(0.5e-9, design["lg_max"], 131)
    if cin_grid is None:
        cin_grid = np.linspace(0.6e-12, design["cin"], 25)
    freqs = np.linspace(design["band"][0], design["band"][1], 9)
    LS, LG, CI = np.meshgrid(ls_grid, lg_grid, cin_grid, indexing="ij")
    worst = np.zeros(LS.shape)
    for dev in devs.values():
        for f in freqs:
            worst = np.maximum(worst, np.abs(s11(f, dev, LG, LS, CI, design)))
    ok = db20(worst) <= design["s11_goal_db"]
    if ok.any():
        cost = np.where(ok, noise_factor(design["f0"], devs["high"], LG, LS, CI, design), np.inf)
    else:
        cost = worst
    i = np.unravel_index(np.argmin(cost), cost.shape)
    return dict(ls=LS[i], lg=LG[i], cin=CI[i], s11_worst_db=float(db20(worst[i])), devs=devs)


def resonance(dev, lg, ls, cin, design=DESIGN):
    """Frequency where Im Zin crosses zero (bisection over 1-5 GHz)."""
    def im(f):
        return float(np.imag(z_in(f, dev, lg, ls, cin, design)))
    a, b = 1.0e9, 5.0e9
    if im(a) * im(b) > 0:
        return float("nan")
    for _ in range(80):
        c = 0.5 * (a + b)
        if im(a) * im(c) <= 0:
            b = c
        else:
            a = c
    return 0.5 * (a + b)


# ---------------------------------------------------------------- step 5: output tank and tap
def tank_response(f, ld, rd, cd1, cd2, c_dpar, c_opar, design=DESIGN):
    """Transimpedance v(RFOUT)/i(drain) per side and the drain admittance, for the Ld-Rd-Cd1/Cd2 tap
    loaded by the port resistance."""
    w = 2.0 * np.pi * np.asarray(f, dtype=float)
    w0 = 2.0 * math.pi * design["f0"]
    z_ld = w0 * ld / design["q_ind"] + 1j * w * ld
    z_out = 1.0 / (1j * w * (cd2 + c_opar) + 1.0 / design["rs"])
    z_tap = 1.0 / (1j * w * cd1) + z_out
    y_d = 1.0 / z_ld + 1.0 / rd + 1j * w * c_dpar + 1.0 / z_tap
    return (1.0 / y_d) * z_out / z_tap, y_d


def fit_tap(ld, gm_high, c_dpar, design=DESIGN):
    """Cd1, Cd2, Rd for a given Ld so that the tank resonates at f0 with loaded Q = q_load and
    S21 = 2 |Gm| |Ztr| = the high-mode target. Start from the high-Q tap formulas, then Newton.
    Raise ValueError if no tap fits."""
    f0 = design["f0"]
    w0 = 2.0 * math.pi * f0
    ql, rl = design["q_load"], design["rs"]
    c_opar = design["c_out_par"]
    target = 10 ** (design["s21_high_db"] / 20.0)
    r_tot = ql * w0 * ld
    ptap = target / (2.0 * abs(gm_high) * r_tot)
    c_tot = 1.0 / (w0 ** 2 * ld)
    c_series = c_tot - c_dpar
    if c_series <= 0 or not 0 < ptap < 1:
        raise ValueError("no tap fits: Ld too large for the drain capacitance or gain out of reach")
    cd1 = c_series / (1.0 - ptap)
    cd2 = max(cd1 * (1.0 - ptap) / ptap - c_opar, 1e-15)
    r_ldp = design["q_ind"] * w0 * ld
    r_prime = rl / ptap ** 2
    g_rd = 1.0 / r_tot - 1.0 / r_ldp - 1.0 / r_prime
    rd = 1.0 / g_rd if g_rd > 0 else 1e6
    x = np.log([cd1, cd2, rd])

    def resid(xv):
        c1, c2, r = np.exp(xv)
        ztr, y_d = tank_response(f0, ld, r, c1, c2, c_dpar, c_opar, design)
        q_meas = 1.0 / (np.real(y_d) * w0 * ld)
        return np.array([np.imag(y_d) * w0 * ld,
                         math.log(2.0 * abs(gm_high) * abs(ztr) / target),
                         math.log(q_meas / ql)])

    # Newton in log space; a singular step means the targets cannot all be met at this Ld
    try:
        for _ in range(50):
            r0 = resid(x)
            if np.max(np.abs(r0)) < 1e-9:
                break
            jac = np.zeros((3, 3))
            for j in range(3):
                dx = np.zeros(3)
                dx[j] = 1e-6
                jac[:, j] = (resid(x + dx) - r0) / 1e-6
            x = x - np.linalg.solve(jac, r0)
        ok = np.max(np.abs(resid(x))) <= 1e-6
    except (np.linalg.LinAlgError, ValueError, OverflowError):
        ok = False
    if not ok:
        raise ValueError(f"no tap fits at Ld = {ld*1e9:.2f} nH: the tap design did not converge")
    cd1, cd2, rd = np.exp(x)
    return dict(ld=ld, rd=rd, cd1=cd1, cd2=cd2, c_dpar=c_dpar, c_opar=c_opar)


def design_tap(gm_high, c_dpar, design=DESIGN):
    """Ld = ld_margin x the least Ld, in 0.1 nH steps; the tap from fit_tap.
    The least Ld leaves the drain capacitance out, so a wide cascode can leave no tap at the margin:
    then Ld is lowered step by step towards the least until a tap fits."""
    w0 = 2.0 * math.pi * design["f0"]
    ql, rl, qi = design["q_load"], design["rs"], design["q_ind"]
    target = 10 ** (design["s21_high_db"] / 20.0)
    # least Ld: Rd open, the tank loaded by Ld's own loss and the tapped port only:
    # Ztr = sqrt(Q_L X R_L (Q - Q_L) / Q), X = w0 Ld
    ztr = target / (2.0 * abs(gm_high))
    x_min = ztr ** 2 * qi / (ql * rl * (qi - ql))
    ld_min = x_min / w0
    start = round(design["ld_margin"] * ld_min * 1e10)
    steps = start
    error = None
    while steps * 1e-10 >= ld_min:
        try:
            tap = fit_tap(steps * 1e-10, gm_high, c_dpar, design)
        except ValueError as e:
            error = e
            steps -= 1
            continue
        tap.update(ld_min=ld_min, ld_start=start * 1e-10)
        return tap
    raise ValueError(f"no tap fits for any Ld from {design['ld_margin']} x the least "
                     f"({ld_min*1e9:.2f} nH) down to the least: {error}")


# ---------------------------------------------------------------- whole method
def size(p, design=DESIGN):
    f0 = design["f0"]
    lo, hi, num = design["if_grid"]
    if_grid = np.geomspace(lo, hi, int(num))
    widths = np.linspace(*design["w_sweep"][:2], int(design["w_sweep"][2]))
    rows = []
    for i_f in if_grid:
        c = choose_w(p, i_f, widths, design)
        if c is not None:
            c["ft"] = ft_of_if(p, i_f)
            rows.append(c)
    if not rows:
        raise ValueError("no inversion level has a width with Lg <= lg_max")

    # Pick the least F at the budget current, then round to fingers, ng a multiple of ng_unit
    budget = sweep_budget(p, widths, design)
    if not np.isfinite(budget["F"]).any():
        raise ValueError("no width fits Lg <= lg_max at the budget current")
    k = int(np.argmin(budget["F"]))
    pick = dict(w=widths[k], F=budget["F"][k], i_f=budget["i_f"][k], lg=budget["lg"][k],
                ls=budget["ls"][k], id=design["id_high"])
    unit = design["ng_unit"] * design["finger_w"]
    ng = int(design["ng_unit"] * max(1, round(pick["w"] / unit)))
    w = ng * design["finger_w"]
    pick["F_rounded"] = float(sweep_budget(p, [w], design)["F"][0])

    match = two_mode_match(p, w, design)
    ld_par = None
    dev_h = match["devs"]["high"]
    w2 = w * design["w2_ratio"]
    c_dpar = w2 * (p["cjd"] + p["cgdo"]) + design["c_drain_wire"]
    gmh = gm_eff(f0, dev_h, match["lg"], match["ls"], match["cin"], design)
    tap = design_tap(gmh, c_dpar, design)
    return dict(rows=rows, pick=pick, ng=ng, w=w, match=match, tap=tap, ld_par=ld_par)


def report(p, res, design=DESIGN, out=sys.stdout):
    f0 = design["f0"]
    pr = lambda s="": print(s, file=out)
    pr("ACM sizing, Cerulean-wake LNA core (per side); kit lv NMOS parameters at tt:")
    pr(f"  n = {p['n']:.3f}  I_SQ = {p['i_sq']*1e9:.1f} nA  VT0 = {p['vt0']:.3f} V  L = {p['l']*1e6:.2f} um"
       f"  coxl = {p['coxl']*1e9:.3f} fF/um  cgso = {p['cgso']*1e9:.3f} fF/um  cgdo = {p['cgdo']*1e9:.3f} fF/um"
       f"  k_noise = {p['k_noise']:.2f}")
    pr()
    pr("Steps 2-3: per inversion level, W at the minimum of F (Cin = %.2f pF, Lg <= %.1f nH, '*' = widened for Lg)"
       % (design["cin"] * 1e12, design["lg_max"] * 1e9))
    pr(f"{'i_f':>6} {'gm/ID':>6} {'fT':>6} {'W':>6} {'ng':>5} {'ID':>6} {'Cgs':>6} {'Ls':>5} {'Lg':>5} {'NF':>5}")
    pr(f"{'':>6} {'1/V':>6} {'GHz':>6} {'um':>6} {'':>5} {'mA':>6} {'pF':>6} {'nH':>5} {'nH':>5} {'dB':>5}")
    phit = phi_t(p["temp_c"])
    for r in res["rows"]:
        mark = "*" if r["lg_limited"] else " "
        cgs = r["w"] * (p["coxl"] * float(cgs_shape(r["i_f"])) + p["cgso"])
        pr(f"{r['i_f']:6.2f} {float(gm_over_id(r['i_f'], p['n'], phit)):6.1f} {float(r['ft'])/1e9:6.1f} "
           f"{r['w']*1e6:6.0f} {r['w']/design['finger_w']:5.0f} {r['id']*1e3:6.2f} {cgs*1e12:6.3f} "
           f"{r['ls']*1e9:5.2f} {r['lg']*1e9:5.2f} "
           f"{10*math.log10(r['F']):5.2f}{mark}")
    pk = res["pick"]
    pr(f"Pick: the least NF at the budget current, {design['id_high']*1e3:.1f} mA, on the same network: "
       f"{10*math.log10(pk['F']):.2f} dB at W = {pk['w']*1e6:.0f} um (i_f = {pk['i_f']:.2f}); rounded to fingers "
       f"of {design['finger_w']*1e6:.1f} um, ng a multiple of {design['ng_unit']}: ng = {res['ng']}, "
       f"W = {res['w']*1e6:.0f} um, {10*math.log10(pk['F_rounded']):.2f} dB")
    m = res["match"]
    pr()
    pr(f"Step 4: both modes, least high-mode NF with worst in-band S11 <= {design['s11_goal_db']:.0f} dB:")
    pr(f"  Ls = {m['ls']*1e9:.3f} nH, Lg = {m['lg']*1e9:.3f} nH, Cin = {m['cin']*1e12:.2f} pF"
       f" (worst in-band S11 {m['s11_worst_db']:.1f} dB)")
    pr(f"{'mode':>5} {'ID':>5} {'i_f':>5} {'gm':>5} {'gm/ID':>5} {'fT':>5} {'Cgs':>5} {'Cg':>5} "
       f"{'f_res':>6} {'Zin(f0)':>14} {'S11 band':>8} {'NF':>5} {'|Gm|':>5}")
    pr(f"{'':>5} {'mA':>5} {'':>5} {'mS':>5} {'1/V':>5} {'GHz':>5} {'pF':>5} {'pF':>5} "
       f"{'GHz':>6} {'Ohm':>14} {'dB':>8} {'dB':>5} {'mS':>5}")
    freqs = np.linspace(design["band"][0], design["band"][1], 17)
    gms = {}
    for mode in ("high", "low"):
        d = m["devs"][mode]
        z = complex(z_in(f0, d, m["lg"], m["ls"], m["cin"], design))
        sb = float(np.max(db20(s11(freqs, d, m["lg"], m["ls"], m["cin"], design))))
        nf = 10 * math.log10(float(noise_factor(f0, d, m["lg"], m["ls"], m["cin"], design)))
        g = complex(gm_eff(f0, d, m["lg"], m["ls"], m["cin"], design))
        gms[mode] = g
        fr = resonance(d, m["lg"], m["ls"], m["cin"], design)
        pr(f"{mode:>5} {d['id']*1e3:5.2f} {d['i_f']:5.2f} {d['gm']*1e3:5.1f} {d['gmid']:5.1f} "
           f"{d['ft']/1e9:5.1f} {d['cgs']*1e12:5.3f} {d['c_gate']*1e12:5.3f} {fr/1e9:6.3f} "
           f"{z.real:6.1f}{z.imag:+6.1f}j {sb:8.1f} {nf:5.2f} {abs(g)*1e3:5.1f}")
    t = res["tap"]
    pr()
    margin = t["ld"] / t["ld_min"]
    lowered = "" if t["ld"] >= t["ld_start"] else \
        f", lowered from {t['ld_start']*1e9:.2f} nH for a tap beside the drain capacitance"
    pr(f"Step 5: Ld = {t['ld']*1e9:.2f} nH ({margin:.2f} x the least, {t['ld_min']*1e9:.2f} nH{lowered}), "
       f"Rd = {t['rd']:.0f} Ohm, Cd1 = {t['cd1']*1e12:.3f} pF, "
       f"Cd2 = {t['cd2']*1e12:.3f} pF (drain parasitic {t['c_dpar']*1e15:.0f} fF, RFOUT parasitic "
       f"{t['c_opar']*1e15:.0f} fF, loaded Q {design['q_load']:.1f})")
    for mode in ("high", "low"):
        ztr, _ = tank_response(freqs, t["ld"], t["rd"], t["cd1"], t["cd2"], t["c_dpar"], t["c_opar"], design)
        d = m["devs"][mode]
        g = gm_eff(freqs, d, m["lg"], m["ls"], m["cin"], design)
        s21 = db20(2.0 * g * ztr)
        pr(f"  S21 {mode}: {float(np.min(s21)):.1f} .. {float(np.max(s21)):.1f} dB over the band")
    pr(f"Replica for bias_gen: W_M1a/16 = {res['w']/16*1e6:.1f} um, ng = {res['ng']//16}, "
       f"finger {design['finger_w']*1e6:.1f} um, L = {p['l']*1e6:.2f} um")


# ---------------------------------------------------------------- step 1: characterisation
def parse_characterisation(text):
    """Parse the lines printed by characterise.sp; return the parameter dict."""
    dc, dev, pts = {}, {}, []
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] in ("dc", "dev") and len(t) == 4 and t[2] == "=":
            (dc if t[0] == "dc" else dev)[t[1]] = float(t[3])
        elif t[0] == "pt" and len(t) == 11:
            pts.append([float(x) for x in t[1:]])
    need_dc = ("gmid_max", "vg_if3", "id_if3")
    need_dev = ("w", "l", "temp_c")
    if any(k not in dc for k in need_dc) or any(k not in dev for k in need_dev) or len(pts) < 5:
        raise ParamError("characterisation output incomplete")
    a = np.array(pts)
    vg, i_d, gm, cgs, cgd, cgb, cgsol, cgdol, sid, cjd = a.T
    w, l = dev["w"], dev["l"]
    phit = phi_t(dev["temp_c"])
    temp = dev["temp_c"] + 273.15
    n = 1.0 / (phit * dc["gmid_max"])
    i_s = dc["id_if3"] / 3.0
    i_f = i_d / i_s
    sel = (i_f >= 1.0) & (i_f <= 30.0)
    if sel.sum() < 3:
        raise ParamError("too few characterisation points in 1 <= i_f <= 30")
    g = cgs_shape(i_f[sel])
    coxl = float(np.sum(cgs[sel] / w * g) / np.sum(g * g))
    gam = gamma_acm(i_f[sel])
    k_noise = float(np.mean(sid[sel] / (4 * K_B * temp * n * gm[sel] * gam)))
    fit_err = float(np.max(np.abs(coxl * g * w / cgs[sel] - 1.0)))
    gmid_err = float(np.max(np.abs(gm_over_id(i_f[sel], n, phit) / (gm[sel] / i_d[sel]) - 1.0)))
    return dict(n=n, i_sq=i_s * l / w, vt0=dc["vg_if3"], l=l, coxl=coxl,
                cgso=float(np.mean(cgsol[sel] / w)), cgdo=float(np.mean((cgdol[sel] + cgd[sel]) / w)),
                cgbo=float(np.mean(cgb[sel] / w)), cjd=float(np.mean(cjd[sel] / w)),
                k_noise=k_noise, temp_c=dev["temp_c"], vds=dev.get("vds", float("nan")),
                fit_cgs_err=fit_err, fit_gmid_err=gmid_err)


def write_params(p, path):
    notes = dict(n="slope factor, from max gm/ID", i_sq="A, sheet specific current at L (ID/3 at i_f = 3)",
                 vt0="V, gate voltage at i_f = 3, source at 0 V", l="m, drawn channel length",
                 coxl="F/m, Cox' x Leff per width, fitted to intrinsic Cgs over 1 <= i_f <= 30",
                 cgso="F/m, gate-source overlap", cgdo="F/m, gate-drain overlap + intrinsic",
                 cgbo="F/m, gate-bulk", cjd="F/m, drain junction at VDS = 0.6 V",
                 k_noise="channel noise / ACM 4kT n gm gamma", temp_c="C")
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(GEN_LINE + "\n")
        fh.write(f"# fit: worst Cgs error {p['fit_cgs_err']*100:.0f} %, worst gm/ID error "
                 f"{p['fit_gmid_err']*100:.0f} % over 1 <= i_f <= 30 (VDS = {p['vds']} V)\n")
        for k in REQUIRED:
            fh.write(f"{k} = {p[k]:.6g}    # {notes[k]}\n")


def characterise(path):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ParamError("PDK_ROOT is not set")
    init = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    run = tempfile.mkdtemp(prefix="acm_char_")
    try:
        shutil.copy(init, os.path.join(run, ".spiceinit"))
        env = dict(os.environ, PDK="ihp-sg13g2")
        r = subprocess.run(["ngspice", "-b", DECK], cwd=run, env=env, capture_output=True, text=True,
                           timeout=600)
        if r.returncode != 0:
            raise ParamError("ngspice failed:\n" + r.stderr[-2000:])
        p = parse_characterisation(r.stdout)
    finally:
        shutil.rmtree(run, ignore_errors=True)
    write_params(p, path)
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", default=DEFAULT_PARAMS, help="parameter file (default sizing/acm_params.txt)")
    ap.add_argument("--characterise", action="store_true", help="run characterise.sp and rewrite the file")
    a = ap.parse_args(argv)
    try:
        if a.characterise:
            characterise(a.params)
        p = read_params(a.params)
        res = size(p)
    except (ParamError, ValueError, OSError, UnicodeDecodeError) as e:
        print(f"acm.py: error: {e}", file=sys.stderr)
        return 2
    report(p, res)
    return 0


if __name__ == "__main__":
    sys.exit(main())
