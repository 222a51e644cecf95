"""IIP3 and stability factor tests"""
import numpy as np
import pytest

from benches import mu, twotone, wrdata
from tests.test_envelope import write_table

F1, F2 = twotone.F1, twotone.F2


def two_tone(a1, a3, amp, extra=None):
    t = np.arange(0, 200e-9, 5e-12)        # 200 ns: whole periods of all four tones (5 MHz grid)
    vs = amp * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    vout = a1 * vs + a3 * vs ** 3
    for f, a in (extra or {}).items():
        vout = vout + a * np.cos(2 * np.pi * f * t)
    return {"time": t, "vs": vs, "vout": vout}


def expected_iip3_dbm(a1, a3):
    a_ip3 = np.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * np.log10(a_ip3 ** 2 / 800 / 1e-3)


def test_cubic_known_iip3(tmp_path):
    r = twotone.iip3(wrdata.read(write_table(tmp_path / "t.dat", two_tone(3.0, -40.0, 0.01))))
    assert r["iip3_dbm"] == pytest.approx(expected_iip3_dbm(3.0, -40.0), abs=0.1)   # -9.03 dBm
    assert r["gain_db"] == pytest.approx(20 * np.log10(6.0), abs=0.05)


def test_stronger_nonlinearity_lowers_iip3_by_known_step(tmp_path):
    r1 = twotone.iip3(wrdata.read(write_table(tmp_path / "a.dat", two_tone(3.0, -40.0, 0.01))))
    r2 = twotone.iip3(wrdata.read(write_table(tmp_path / "b.dat", two_tone(3.0, -160.0, 0.01))))
    assert r1["iip3_dbm"] - r2["iip3_dbm"] == pytest.approx(10 * np.log10(4), abs=0.1)


@pytest.mark.parametrize("low,high", [(2e-4, 2e-5), (2e-5, 2e-4)])
def test_worse_side_is_taken_in_both_orders(tmp_path, low, high):
    sig = two_tone(3.0, 0.0, 0.01, extra={2 * F1 - F2: low, 2 * F2 - F1: high})
    r = twotone.iip3(wrdata.read(write_table(tmp_path / "t.dat", sig)))
    fund = 0.03
    pin = 10 * np.log10(0.01 ** 2 / 800 / 1e-3)
    assert r["iip3_dbm"] == pytest.approx(pin + 20 * np.log10(fund / 2e-4) / 2, abs=0.05)


def test_window_not_whole_periods_fails(tmp_path):
    sig = two_tone(3.0, -40.0, 0.01)
    keep = sig["time"] < 173e-9
    sig = {k: v[keep] for k, v in sig.items()}
    assert twotone.main(["twotone.py", str(write_table(tmp_path / "t.dat", sig))]) == 1


def test_only_last_window_is_taken(tmp_path):
    """A start-up stretch before the last 200 ns (here: no output at all) must not count."""
    sig = two_tone(3.0, -40.0, 0.01)
    t = np.concatenate([sig["time"], sig["time"] + 200e-9])
    pre = {"time": t, "vs": np.concatenate([sig["vs"], sig["vs"]]),
           "vout": np.concatenate([0 * sig["vout"], sig["vout"]])}
    r = twotone.iip3(wrdata.read(write_table(tmp_path / "t.dat", pre)))
    assert r["gain_db"] == pytest.approx(20 * np.log10(6.0), abs=0.05)


def test_twotone_missing_file_fails(tmp_path):
    assert twotone.main(["twotone.py", str(tmp_path / "none.dat")]) == 1


def sp_table(path, freqs, s):
    with open(path, "w") as f:
        f.write("frequency " + " ".join(f"{n} {n}" for n in ("s11", "s21", "s12", "s22")) + "\n")
        for k, fr in enumerate(freqs):
            vals = []
            for n in ("s11", "s21", "s12", "s22"):
                vals += [s[n][k].real, s[n][k].imag]
            f.write(f"{fr:.6e} " + " ".join(f"{v:.9e}" for v in vals) + "\n")
    return path


def test_mu_unilateral_is_one_over_s22():
    assert mu.mu(0.5 + 0j, 3 + 0j, 0j, 0.5j) == pytest.approx(2.0)
    assert mu.mu(0.5 + 0j, 3 + 0j, 0j, -1.25 + 0j) == pytest.approx(0.8)


def test_mu_matched_attenuator():
    assert mu.mu(0j, 0.5 + 0j, 0.5 + 0j, 0j) == pytest.approx(4.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_mu_min_over_frequency_both_orders(tmp_path, order):
    s22 = [0.5 + 0j, -1.25 + 0j]
    s22 = [s22[i] for i in order]
    s = {"s11": np.array([0.5, 0.5], complex), "s21": np.array([3, 3], complex),
         "s12": np.zeros(2, complex), "s22": np.array(s22)}
    m, f = mu.mu_min(wrdata.read(sp_table(tmp_path / "s.dat", [1e9, 2e9], s)))
    assert m == pytest.approx(0.8)
    assert f == [1e9, 2e9][order.index(1)]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_mu_above_skips_low_end_both_orders(tmp_path, order):
    """The least mu at 0.1 GHz is left out above 0.3 GHz; the next least is found wherever it stands."""
    freqs = [0.1e9, 1e9, 2e9]
    s22 = {0.1e9: -1.25 + 0j, 1e9: 0.5 + 0j, 2e9: 1 / 1.1 + 0j}
    fs = [freqs[i] for i in order]
    s = {"s11": np.full(3, 0.5, complex), "s21": np.full(3, 3, complex), "s12": np.zeros(3, complex),
         "s22": np.array([s22[x] for x in fs])}
    table = wrdata.read(sp_table(tmp_path / "s.dat", fs, s))
    assert mu.mu_min(table) == (pytest.approx(0.8), 0.1e9)
    assert mu.mu_min(table, mu.F_ABOVE) == (pytest.approx(1.1), 2e9)


def test_mu_above_with_no_point_fails(tmp_path):
    s = {"s11": np.full(2, 0.5, complex), "s21": np.full(2, 3, complex), "s12": np.zeros(2, complex),
         "s22": np.full(2, 0.5, complex)}
    p = sp_table(tmp_path / "s.dat", [0.1e9, 0.2e9], s)
    assert mu.main(["mu.py", str(p)]) == 1


def test_mu_real_columns_fail(tmp_path):
    p = tmp_path / "s.dat"
    p.write_text("frequency s11 s21 s12 s22\n1e9 0.1 2 0 0.2\n2e9 0.1 2 0 0.2\n")
    assert mu.main(["mu.py", str(p)]) == 1


def test_mu_garbled_fails(tmp_path):
    p = tmp_path / "s.dat"
    p.write_text("frequency s11 s11 s21 s21 s12 s12 s22 s22\n1e9 0.1 0 2 0 0 0 0.2\n")
    assert mu.main(["mu.py", str(p)]) == 1
