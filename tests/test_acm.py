"""ACM sizing tests"""
import math
import os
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


def test_noise_factor_known_optimum(p):
    """No bondwire, no Cin, no Miller or parasitic: Ls = Rs/wT, Lg from resonance, Q = 10.
    Then R_loss = 1/(Q w0 c W) + Rs/Q^2, |Rs + Zin| = 2 Rs + R_loss and
    F - 1 = t [1/Q^2 + 2 K A0 u + (u/Rs + K u^2)/W + K A0^2 W]:  W* = sqrt((u/Rs + K u^2)/(K A0^2))."""
    design = _clean_design()
    i_f = 4.0
    rs, q = design["rs"], design["q_ind"]
    w0 = 2 * math.pi * design["f0"]
    t = 300.15 / 290.0
    qs = math.sqrt(1 + i_f) - 1
    c = p["coxl"] * 2 * qs * (qs + 3) / (3 * (qs + 2) ** 2) + p["cgso"]        # Cg per metre
    g = 2 / (p["n"] * PHIT_300 * (1 + math.sqrt(1 + i_f))) * p["i_sq"] * i_f / p["l"]   # gm per metre
    gam = (2 * qs + 3) / (3 * (qs + 2))
    k = p["n"] * gam * p["k_noise"] * w0 ** 2 * c ** 2 / (g * rs)
    u = 1 / (q * w0 * c)
    a0 = 2 * rs + rs / q ** 2
    w_opt = math.sqrt((u / rs + k * u ** 2) / (k * a0 ** 2))
    f_opt = 1 + t * (1 / q ** 2 + 2 * k * a0 * u + 2 * math.sqrt((u / rs + k * u ** 2) * k * a0 ** 2))
    widths = np.linspace(0.3 * w_opt, 3 * w_opt, 2701)
    s = acm.sweep_w(p, i_f, widths, design)
    kmin = int(np.argmin(s["F"]))
    assert widths[kmin] == pytest.approx(w_opt, abs=2 * (widths[1] - widths[0]))
    assert s["F"][kmin] == pytest.approx(f_opt, rel=1e-6)
    # and F at W* itself from the script equals the closed form
    s1 = acm.sweep_w(p, i_f, np.array([w_opt]), design)
    assert s1["F"][0] == pytest.approx(f_opt, rel=1e-9)
    # losses and channel pull the optimum in opposite directions (sign check)
    assert s["F"][0] > f_opt and s["F"][-1] > f_opt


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
