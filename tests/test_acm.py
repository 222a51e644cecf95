"""ACM sizing tests"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import acm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
KNOWN = os.path.join(CASES, "acm_params_known.txt")
PHIT_300 = 1.380649e-23 * 300.15 / 1.602176634e-19     # kT/q at 27 C, typed independently
K_B = 1.380649e-23
T_DEV = 300.15                  # 27 C, the device and the coils
T_REF = 290.0


@pytest.fixture
def p():
    return acm.read_params(KNOWN)


def test_gm_over_id_weak_inversion_limit():
    # i_f = 0: gm/ID = 1/(n phi_t)
    n = 1.4
    assert acm.gm_over_id(0.0, n, PHIT_300) == pytest.approx(1.0 / (n * PHIT_300), rel=1e-12)
    assert acm.gm_over_id(0.0, n, PHIT_300) == pytest.approx(27.61, rel=1e-3)


def test_gm_over_id_at_if_8_is_half():
    # i_f = 8: sqrt(9) = 3, gm/ID = 2/(n phi_t 4) = 1/(2 n phi_t)
    n = 1.4
    assert acm.gm_over_id(8.0, n, PHIT_300) == pytest.approx(1.0 / (2.0 * n * PHIT_300), rel=1e-12)
    assert acm.gm_over_id(8.0, n, PHIT_300) == pytest.approx(13.81, rel=1e-3)


def test_phi_t():
    assert acm.phi_t(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_ft_at_if_3(p):
    # i_f = 3: q_s = 1, Cgs_int/(W coxl) = 2*1*4/(3*9) = 8/27
    # gm/W = gm/ID * I_SQ * i_f / L = 2/(n phi_t 3) * 3 I_SQ / L = 2 I_SQ/(n phi_t L)
    gm_w = 2 * 1e-7 / (1.5 * PHIT_300 * 1e-7)               # 51.55 S/m
    c_w = 1e-9 * 8 / 27 + 0.3e-9 + 0.2e-9                    # 0.7963 nF/m
    ft = gm_w / (2 * math.pi * c_w)
    assert float(acm.ft_of_if(p, 3.0)) == pytest.approx(ft, rel=1e-9)
    assert float(acm.ft_of_if(p, 3.0)) == pytest.approx(10.30e9, rel=5e-3)
    # the device-level figure agrees: W = 100 um at ID = 3 I_S
    w = 100e-6
    d = acm.device(p, w, 3.0 * p["i_sq"] * w / p["l"])
    assert d["i_f"] == pytest.approx(3.0, rel=1e-12)
    assert d["ft"] == pytest.approx(ft, rel=1e-9)


def test_cgs_shape_limits():
    assert float(acm.cgs_shape(1e8)) == pytest.approx(2.0 / 3.0, rel=1e-3)
    assert float(acm.cgs_shape(3.0)) == pytest.approx(8.0 / 27.0, rel=1e-12)
    assert float(acm.gamma_acm(0.0)) == pytest.approx(0.5, rel=1e-12)
    assert float(acm.gamma_acm(1e8)) == pytest.approx(2.0 / 3.0, rel=1e-3)


def _clean_design(**kw):
    d = dict(acm.DESIGN)
    d.update(l_bw=0.0, r_bw=0.0, c_par_gate=0.0, miller=0.0, cin=math.inf, cin_ratio=None)
    d.update(kw)
    return d


def _per_metre(p, i_f):
    """Hand-typed ACM per-width figures at i_f: gm per metre, Cg per metre (no Miller, no parasitic),
    channel-noise gamma."""
    qs = math.sqrt(1 + i_f) - 1
    g = 2 / (p["n"] * PHIT_300 * (1 + math.sqrt(1 + i_f))) * p["i_sq"] * i_f / p["l"]
    c = p["coxl"] * 2 * qs * (qs + 3) / (3 * (qs + 2) ** 2) + p["cgso"]
    gam = (2 * qs + 3) / (3 * (qs + 2))
    return g, c, gam


@pytest.mark.parametrize("i_f, g_typed, c_typed, gam_typed", [
    (3.0, 2 / (1.5 * PHIT_300), 1e-9 * 8 / 27 + 0.3e-9, 5 / 9),
    (8.0, 4 / (1.5 * PHIT_300), 1e-9 * 5 / 12 + 0.3e-9, 7 / 12),
])
def test_noise_factor_lossless_closed_form(p, i_f, g_typed, c_typed, gam_typed):
    """Lossless coils, no bondwire, no Cin, no Miller or parasitic, Ls = Rs/wT, Lg from resonance:
    at match the drain noise reaches the output halved, and F - 1 = gamma gm Rs (w0/wT)^2 with
    gamma = (T/T0) n gamma_ACM k_noise. Channel noise only, no induced gate noise; the result is the one
    for the inductively degenerated (narrowband) LNA in T. H. Lee, "The Design of CMOS Radio-Frequency
    Integrated Circuits", 2nd ed., Cambridge University Press, the LNA design chapter's section on its
    noise figure."""
    design = _clean_design(q_ind=1e12)
    rs = design["rs"]
    w0 = 2 * math.pi * design["f0"]
    w = 1000e-6
    gm, cg = g_typed * w, c_typed * w
    wt = gm / cg

    # hand figures
    expected = 1 + (T_DEV / T_REF) * p["n"] * gam_typed * p["k_noise"] * gm * rs * (w0 / wt) ** 2
    ls = rs / wt
    lg = 1 / (w0 ** 2 * cg) - ls
    print(f"i_f = {i_f}: gm = {gm*1e3:.2f} mS, Cg = {cg*1e12:.3f} pF, F = {expected:.6f}")

    # script at the same network
    dev = acm.device(p, w, i_f * p["i_sq"] * w / p["l"], design)
    assert dev["gm"] == pytest.approx(gm, rel=1e-12)
    assert dev["c_gate"] == pytest.approx(cg, rel=1e-12)
    assert acm.lg_for_resonance(design["f0"], dev, ls, math.inf, design) == pytest.approx(lg, rel=1e-6)
    assert abs(complex(acm.z_in(design["f0"], dev, lg, ls, math.inf, design)) - rs) < 1e-6 * rs
    f = float(acm.noise_factor(design["f0"], dev, lg, ls, math.inf, design))
    assert f == pytest.approx(expected, rel=1e-6)
    s = acm.sweep_w(p, i_f, np.array([w]), design)
    assert s["F"][0] == pytest.approx(expected, rel=1e-6)


def test_noise_factor_known_optimum(p):
    """No bondwire, no Cin, no Miller or parasitic: Ls = Rs/wT, Lg from resonance, Q = 10, per metre
    gm = g W and Cg = c W. Resonance leaves Im(Rs + Zg + Zs + 1/(jw Cg)) = R_ls wT/w0 = Rs/Q, and
    R_loss = 1/(Q w0 c W) + Rs/Q^2. With a = Rs + Rs/Q^2, b = Rs/Q, u = 1/(Q w0 c) and
    K = n gamma k_noise w0^2 c^2/(g Rs):
    F - 1 = t [1/Q^2 + 2 K a u + (u/Rs + K u^2)/W + K (a^2 + b^2) W],
    W* = sqrt((u/Rs + K u^2)/(K (a^2 + b^2)))."""
    design = _clean_design()
    i_f = 4.0
    rs, q = design["rs"], design["q_ind"]
    w0 = 2 * math.pi * design["f0"]
    t = T_DEV / T_REF
    g, c, gam = _per_metre(p, i_f)
    k = p["n"] * gam * p["k_noise"] * w0 ** 2 * c ** 2 / (g * rs)
    u = 1 / (q * w0 * c)
    a = rs + rs / q ** 2
    b = rs / q
    w_opt = math.sqrt((u / rs + k * u ** 2) / (k * (a ** 2 + b ** 2)))
    f_opt = 1 + t * (1 / q ** 2 + 2 * k * a * u + 2 * math.sqrt((u / rs + k * u ** 2) * k * (a ** 2 + b ** 2)))
    print(f"W* = {w_opt*1e6:.1f} um, NF* = {10*math.log10(f_opt):.4f} dB")

    # sweep minimum at the closed form
    widths = np.linspace(0.3 * w_opt, 3 * w_opt, 2701)
    s = acm.sweep_w(p, i_f, widths, design)
    kmin = int(np.argmin(s["F"]))
    assert widths[kmin] == pytest.approx(w_opt, abs=2 * (widths[1] - widths[0]))
    assert s["F"][kmin] == pytest.approx(f_opt, rel=1e-6)
    s1 = acm.sweep_w(p, i_f, np.array([w_opt]), design)
    assert s1["F"][0] == pytest.approx(f_opt, rel=1e-9)
    assert s["F"][0] > f_opt and s["F"][-1] > f_opt

    # split F at W* into loss and channel: their slopes have opposite signs and cancel
    dw = 1e-3 * w_opt
    around = acm.sweep_w(p, i_f, np.array([w_opt - dw, w_opt + dw]), design)
    loss = t * (u / (np.array([w_opt - dw, w_opt + dw]) * rs) + 1 / q ** 2)
    chan = around["F"] - 1 - loss
    loss_slope = (loss[1] - loss[0]) / (2 * dw)
    chan_slope = (chan[1] - chan[0]) / (2 * dw)
    assert loss_slope < 0 < chan_slope
    assert chan_slope == pytest.approx(-loss_slope, rel=1e-3)


def test_budget_sweep_closed_form(p):
    """At ID = id_high, the network of test_noise_factor_known_optimum with i_f = ID L/(I_SQ W) at each W:
    F - 1 = t [1/Q^2 + 2 K a u + (u/Rs + K u^2)/W + K (a^2 + b^2) W] and
    Lg = (1/(w0 Cg) + Rs/Q)/w0 - Rs/wT, with K and u at that i_f. Widths whose Lg exceeds lg_max give inf."""
    widths = np.linspace(200e-6, 2000e-6, 91)
    rs, q = acm.DESIGN["rs"], acm.DESIGN["q_ind"]
    w0 = 2 * math.pi * acm.DESIGN["f0"]
    t = T_DEV / T_REF
    i_d = acm.DESIGN["id_high"]
    expected, lg = [], []
    for w in widths:
        g, c, gam = _per_metre(p, i_d * p["l"] / (p["i_sq"] * w))
        k = p["n"] * gam * p["k_noise"] * w0 ** 2 * c ** 2 / (g * rs)
        u = 1 / (q * w0 * c)
        a, b = rs + rs / q ** 2, rs / q
        expected.append(1 + t * (1 / q ** 2 + 2 * k * a * u + (u / rs + k * u ** 2) / w + k * (a ** 2 + b ** 2) * w))
        lg.append((1 / (w0 * c * w) + rs / q) / w0 - rs * c / g)
    expected, lg = np.array(expected), np.array(lg)
    lg_max = 0.5 * (lg[29] + lg[30])
    s = acm.sweep_budget(p, widths, _clean_design(lg_max=lg_max))
    print(f"least F at W = {widths[int(np.argmin(expected))]*1e6:.0f} um, lg_max = {lg_max*1e9:.2f} nH")
    assert s["lg"] == pytest.approx(lg, rel=1e-6)
    assert np.all(np.isinf(s["F"][:30]))
    assert s["F"][30:] == pytest.approx(expected[30:], rel=1e-6)
    assert int(np.argmin(s["F"])) == int(np.argmin(expected)) > 30


# ---------------------------------------------------------------- ngspice .noise of the input network
NOISE_VECTORS = ("inoise_spectrum", "onoise_spectrum", "onoise_rs", "onoise_rn")


def _noise_case(p, name, i_f, w, design, lg_scale=1.0, ls_scale=1.0):
    """Network of one side: the script's device at i_f, Ls = Rs Cg/gm and Lg from resonance, scaled."""
    dev = acm.device(p, w, i_f * p["i_sq"] * w / p["l"], design)
    ls = ls_scale * design["rs"] * dev["c_gate"] / dev["gm"]
    lg = lg_scale * acm.lg_for_resonance(design["f0"], dev, ls, design["cin"], design)
    return dict(name=name, i_f=i_f, dev=dev, lg=lg, ls=ls, design=design)


def _deck(case, p):
    """Rs at 290 K, bondwire, Lg and Ls with their series loss at 27 C, Cin, Cg, an ideal gm, and the
    drain noise as the noise current of Rn (shorted by Vn) copied by Fn; the drain current is read
    through Vd by the noiseless Hout."""
    d, dev = case["design"], case["dev"]
    w0 = 2 * math.pi * d["f0"]
    _, _, gam = _per_metre(p, case["i_f"])
    rn = 1 / (p["n"] * gam * p["k_noise"] * dev["gm"])
    lossy = d["q_ind"] < 1e6
    cin = d["cin"]
    lines = [f"input network noise, {case['name']}",
             "Vs src 0 dc 0 ac 1",
             f"Rs src a {d['rs']:.12g} dtemp=-10.15"]
    node = "a"
    if d["l_bw"] > 0:
        lines += [f"Rbw {node} bw {d['r_bw']:.12g}", f"Lbw bw lg1 {d['l_bw']:.12g}"]
        node = "lg1"
    if lossy:
        lines += [f"Rlg {node} lg2 {w0 * case['lg'] / d['q_ind']:.12g}"]
        node = "lg2"
    lines += [f"Lg {node} e {case['lg']:.12g}"]
    if math.isfinite(cin):
        lines += [f"Cin e g {cin:.12g}", "Lhold g s 1e6"]
    else:
        lines += ["Vcin e g 0"]
    lines += [f"Cg g s {dev['c_gate']:.12g}",
              f"Gm dr s g s {dev['gm']:.12g}",
              "Fn dr s Vn 1",
              f"Rn nn 0 {rn:.12g}",
              "Vn nn 0 0",
              "Vd dr 0 0",
              "Hout out 0 Vd 1"]
    if lossy:
        lines += [f"Rls s ls {w0 * case['ls'] / d['q_ind']:.12g}", f"Ls ls 0 {case['ls']:.12g}"]
    else:
        lines += [f"Ls s 0 {case['ls']:.12g}"]
    vectors = NOISE_VECTORS + (("onoise_rbw",) if d["l_bw"] > 0 else ()) + \
        (("onoise_rlg", "onoise_rls") if lossy else ())
    lines += [".control", "set num_threads=1",
              f"noise v(out) Vs lin 1 {d['f0']:.12g} {d['f0']:.12g} 1"]
    lines += [f"print {v}" for v in vectors]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


def _read_noise(text, vectors):
    """Values of `name = value` lines; raise ValueError on a missing, repeated or non-finite one."""
    found = {}
    for line in text.splitlines():
        t = line.split()
        if len(t) == 3 and t[1] == "=" and t[0] in vectors:
            if t[0] in found:
                raise ValueError(f"{t[0]} printed twice")
            v = float(t[2])
            if not math.isfinite(v) or v <= 0:
                raise ValueError(f"{t[0]} = {t[2]}")
            found[t[0]] = v
    missing = [v for v in vectors if v not in found]
    if missing:
        raise ValueError(f"ngspice printed no {missing}")
    return found


def _run_ngspice(deck, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    path = folder / "noise.sp"
    path.write_text(deck)
    r = subprocess.run([ngspice, "-b", "-n", str(path)], cwd=folder, capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return r.stdout


def _lossy_design(**kw):
    d = dict(acm.DESIGN)
    d.update(cin_ratio=None)
    d.update(kw)
    return d


NOISE_CASES = [
    ("lossless, i_f 2", 2.0, 2000e-6, "lossless", 1.0, 1.0),
    ("lossless, i_f 10", 10.0, 2000e-6, "lossless", 1.0, 1.0),
    ("Q 10, bondwire, Cin, Miller, i_f 2", 2.0, 300e-6, "lossy", 1.0, 1.0),
    ("Q 10, bondwire, Cin, Miller, i_f 10, off match", 10.0, 300e-6, "lossy", 0.8, 1.5),
]


@pytest.mark.parametrize("name, i_f, w, kind, lg_scale, ls_scale", NOISE_CASES)
def test_noise_factor_against_ngspice(p, tmp_path, name, i_f, w, kind, lg_scale, ls_scale):
    """F of the script against ngspice .noise on the same network at f0, within 0.01 dB."""
    design = _clean_design(q_ind=1e12) if kind == "lossless" else _lossy_design()
    case = _noise_case(p, name, i_f, w, design, lg_scale, ls_scale)
    assert case["lg"] > 0
    deck, vectors = _deck(case, p)
    v = _read_noise(_run_ngspice(deck, tmp_path), vectors)
    rs = design["rs"]

    # drain noise density and Rs at 290 K as the deck meant them
    gain2 = v["onoise_spectrum"] ** 2 / v["inoise_spectrum"] ** 2
    assert v["onoise_rs"] ** 2 / gain2 == pytest.approx(4 * K_B * T_REF * rs, rel=1e-4)
    _, _, gam = _per_metre(p, i_f)
    assert case["dev"]["sid"] == pytest.approx(4 * K_B * T_DEV * p["n"] * gam * p["k_noise"] * case["dev"]["gm"],
                                               rel=1e-9)

    # F at the output and at the input
    f_out = v["onoise_spectrum"] ** 2 / v["onoise_rs"] ** 2
    f_in = v["inoise_spectrum"] ** 2 / (4 * K_B * T_REF * rs)
    assert f_in == pytest.approx(f_out, rel=1e-4)
    f_chan = v["onoise_rn"] ** 2 / v["onoise_rs"] ** 2
    f_loss = sum(v[k] ** 2 for k in ("onoise_rbw", "onoise_rlg", "onoise_rls") if k in v) / v["onoise_rs"] ** 2
    assert 1 + f_chan + f_loss == pytest.approx(f_out, rel=1e-6)

    # the loss resistors sit in the gate loop: (T/T0) R_loss/Rs
    if kind == "lossy":
        assert f_loss == pytest.approx((T_DEV / T_REF) * acm.loss_r(case["lg"], case["ls"], design) / rs, rel=1e-4)

    # the case must tell a channel term four times too large
    nf_spice = 10 * math.log10(f_out)
    assert 10 * math.log10(1 + f_loss + 4 * f_chan) - nf_spice > 0.3

    f_script = float(acm.noise_factor(design["f0"], case["dev"], case["lg"], case["ls"], design["cin"], design))
    nf_script = 10 * math.log10(f_script)
    print(f"{name}: NF ngspice {nf_spice:.4f} dB, script {nf_script:.4f} dB "
          f"(channel {f_chan:.4f}, loss {f_loss:.4f})")
    assert abs(nf_script - nf_spice) < 0.01


@pytest.mark.parametrize("cut", ["onoise_rn", "inoise_spectrum"])
def test_read_noise_missing_or_garbled_fails(cut):
    text = "inoise_spectrum = 1.2e-09\nonoise_spectrum = 3.4e-08\nonoise_rs = 3.0e-08\nonoise_rn = 1.1e-08\n"
    assert _read_noise(text, NOISE_VECTORS)["onoise_rn"] == 1.1e-08
    with pytest.raises(ValueError):
        _read_noise("\n".join(l for l in text.splitlines() if not l.startswith(cut)), NOISE_VECTORS)
    with pytest.raises(ValueError):
        _read_noise(text.replace(f"{cut} = ", f"{cut} = nan#"), NOISE_VECTORS)
    with pytest.raises(ValueError):
        _read_noise(text + f"{cut} = 1e-9\n", NOISE_VECTORS)


def test_two_mode_case(p):
    """Both modes on one network: Re Zin = R_bw + w0 (Lg + Ls)/Q + gm Ls/Cg per mode, the low mode's
    i_f is id_low/id_high of the high mode's, and the reported worst in-band S11 is the worse mode's."""
    design = dict(acm.DESIGN)
    w = 800e-6
    m = acm.two_mode_match(p, w, design)
    h, lo = m["devs"]["high"], m["devs"]["low"]
    assert lo["i_f"] / h["i_f"] == pytest.approx(design["id_low"] / design["id_high"], rel=1e-12)
    w0 = 2 * math.pi * design["f0"]
    for d in (h, lo):
        re_hand = design["r_bw"] + w0 * (m["lg"] + m["ls"]) / design["q_ind"] + d["gm"] * m["ls"] / d["c_gate"]
        z = complex(acm.z_in(design["f0"], d, m["lg"], m["ls"], m["cin"], design))
        assert z.real == pytest.approx(re_hand, rel=1e-9)
    # the low mode has less gm per Cg: lower Re Zin and a higher input resonance
    zh = complex(acm.z_in(design["f0"], h, m["lg"], m["ls"], m["cin"], design))
    zl = complex(acm.z_in(design["f0"], lo, m["lg"], m["ls"], m["cin"], design))
    assert zl.real < zh.real
    assert acm.resonance(lo, m["lg"], m["ls"], m["cin"], design) > acm.resonance(h, m["lg"], m["ls"], m["cin"], design)
    freqs = np.linspace(design["band"][0], design["band"][1], 9)
    worst = max(float(np.max(acm.db20(acm.s11(freqs, d, m["lg"], m["ls"], m["cin"], design)))) for d in (h, lo))
    assert m["s11_worst_db"] == pytest.approx(worst, abs=1e-9)
    assert m["s11_worst_db"] <= design["s11_goal_db"]
    assert m["lg"] <= design["lg_max"] + 1e-15


def test_gm_eff_matched_limit(p):
    """Matched, lossless input at resonance: |Gm| = wT/(2 w0 Rs), wT = gm/Cg."""
    design = _clean_design(q_ind=1e12)
    w = 300e-6
    d = acm.device(p, w, 3.0 * p["i_sq"] * w / p["l"], design)
    ls = design["rs"] * d["c_gate"] / d["gm"]
    lg = acm.lg_for_resonance(design["f0"], d, ls, math.inf, design)
    g = abs(complex(acm.gm_eff(design["f0"], d, lg, ls, math.inf, design)))
    w0 = 2 * math.pi * design["f0"]
    assert g == pytest.approx(d["gm"] / d["c_gate"] / (2 * w0 * design["rs"]), rel=1e-6)


def test_tap_meets_its_targets(p):
    design = dict(acm.DESIGN)
    gm_h = 0.04
    t = acm.design_tap(gm_h, 0.2e-12, design)
    ztr, y = acm.tank_response(design["f0"], t["ld"], t["rd"], t["cd1"], t["cd2"], t["c_dpar"], t["c_opar"], design)
    w0 = 2 * math.pi * design["f0"]
    assert 20 * math.log10(2 * gm_h * abs(ztr)) == pytest.approx(design["s21_high_db"], abs=1e-6)
    assert abs(y.imag) * w0 * t["ld"] < 1e-6
    assert 1 / (y.real * w0 * t["ld"]) == pytest.approx(design["q_load"], rel=1e-6)
    assert t["ld"] > t["ld_min"] and t["cd1"] > 0 and t["cd2"] > 0 and t["rd"] > 0


def test_tap_lowers_ld_beside_a_large_drain_capacitance():
    """At 1.5 x the least Ld the drain capacitance leaves no tap; Ld comes down in 0.1 nH steps to the
    first that fits, and that tap still meets gain, resonance and loaded Q."""
    design = dict(acm.DESIGN)
    gm_h, c_dpar = 0.026, 0.357e-12
    w0 = 2 * math.pi * design["f0"]
    ztr = 10 ** (design["s21_high_db"] / 20) / (2 * gm_h)
    ld_least = ztr ** 2 * design["q_ind"] / (design["q_load"] * design["rs"] * (design["q_ind"] - design["q_load"])) / w0
    with pytest.raises(ValueError, match="no tap fits"):
        acm.fit_tap(round(1.5 * ld_least * 1e10) / 1e10, gm_h, c_dpar, design)
    t = acm.design_tap(gm_h, c_dpar, design)
    print(f"least Ld {ld_least*1e9:.2f} nH, Ld {t['ld']*1e9:.2f} nH")
    assert t["ld_min"] == pytest.approx(ld_least, rel=1e-12)
    assert ld_least <= t["ld"] < 1.5 * ld_least
    with pytest.raises(ValueError, match="no tap fits"):
        acm.fit_tap(t["ld"] + 1e-10, gm_h, c_dpar, design)
    ztr, y = acm.tank_response(design["f0"], t["ld"], t["rd"], t["cd1"], t["cd2"], t["c_dpar"], t["c_opar"], design)
    assert 20 * math.log10(2 * gm_h * abs(ztr)) == pytest.approx(design["s21_high_db"], abs=1e-6)
    assert abs(y.imag) * w0 * t["ld"] < 1e-6
    assert 1 / (y.real * w0 * t["ld"]) == pytest.approx(design["q_load"], rel=1e-6)


def test_tap_out_of_reach_fails():
    with pytest.raises(ValueError, match="no tap fits"):
        acm.design_tap(0.026, 2e-12, dict(acm.DESIGN))


def test_parse_characterisation_known_answer():
    text = open(os.path.join(CASES, "acm_char_output.txt")).read()
    q = acm.parse_characterisation(text)
    dc = {l.split()[1]: float(l.split()[3]) for l in text.splitlines() if l.startswith("dc ")}
    assert q["n"] == pytest.approx(1.0 / (PHIT_300 * dc["gmid_max"]), rel=1e-9)
    assert q["i_sq"] == pytest.approx(dc["id_if3"] / 3 * 0.13e-6 / 32e-6, rel=1e-9)
    assert q["vt0"] == pytest.approx(dc["vg_if3"], rel=1e-12)
    assert 1.2 < q["n"] < 1.6 and 0.3 < q["vt0"] < 0.6


def test_parse_characterisation_incomplete_fails():
    text = open(os.path.join(CASES, "acm_char_output.txt")).read()
    cut = "\n".join(l for l in text.splitlines() if not l.startswith("dc id_if3"))
    with pytest.raises(acm.ParamError):
        acm.parse_characterisation(cut)


@pytest.mark.parametrize("name", ["acm_params_garbled.txt", "acm_params_missing_key.txt",
                                  "acm_params_truncated.txt", "no_such_file.txt"])
def test_bad_parameter_file_fails(name):
    path = os.path.join(CASES, name)
    with pytest.raises(acm.ParamError):
        acm.read_params(path)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "sizing", "acm.py"), "--params", path],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert "error" in r.stderr
    assert "Step 5" not in r.stdout


def test_default_run_from_repo_root():
    r = subprocess.run([sys.executable, "sizing/acm.py"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "Step 5" in r.stdout and "Replica for bias_gen" in r.stdout
    first = open(os.path.join(ROOT, "sizing", "acm_params.txt")).readline()
    assert first.startswith("# generated") and "acm.py --characterise" in first
