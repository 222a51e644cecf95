"""Known-answer tests of benches/envelope.py (the wake bench's measurement)."""
import numpy as np
import pytest

from benches import envelope, wrdata

F0 = envelope.F0
DT = 20e-12
VDD = 1.2


def write_table(path, cols):
    names = list(cols)
    n = len(cols[names[0]])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for i in range(n):
            f.write(" ".join(f"{cols[k][i]:.9e}" for k in names) + "\n")
    return path


def wake_signal(segs, t_end=None, vs_amp=8.94e-3):
    """segs: list of (t_on, t_off, high, gain_db, tau, t_ready_after_on or None)."""
    t_end = t_end or segs[-1][1] + 50e-9
    t = np.arange(0, t_end, DT)
    vs = vs_amp * np.sin(2 * np.pi * F0 * t)
    vout = np.zeros_like(t)
    en = np.zeros_like(t)
    mode = np.zeros_like(t)
    ready = np.zeros_like(t)
    for t_on, t_off, high, g_db, tau, t_rdy in segs:
        on = (t >= t_on) & (t < t_off)
        en[on] = VDD
        mode[(t >= t_on - 50e-9) & (t < t_off)] = VDD if high else 0.0
        amp = 10 ** (g_db / 20) * vs_amp / 2 * (1 - np.exp(-(t - t_on) / tau))
        vout[on] = amp[on] * np.sin(2 * np.pi * F0 * t[on] + 0.7)
        if t_rdy is not None:
            ready[(t >= t_on + t_rdy) & (t < t_off)] = VDD
    return {"time": t, "vs": vs, "vout": vout, "en": en, "mode": mode, "ready": ready}


def t1db(tau):
    return tau * np.log(1 / (1 - 10 ** (-1 / 20)))


def test_settling_sine_known_1db_time(tmp_path):
    tau = 40e-9                        # 1 dB point at 88.7 ns
    sig = wake_signal([(100e-9, 800e-9, True, 15.0, tau, 150e-9)])
    res = envelope.analyse(wrdata.read(write_table(tmp_path / "w.dat", sig)))
    assert len(res) == 1
    r = res[0]
    assert r["settle_ns"] == pytest.approx(t1db(tau) * 1e9, abs=2.0)
    assert r["ready_ns"] == pytest.approx(150.0, abs=0.5)
    assert r["wake_ns"] == pytest.approx(150.0, abs=0.5)
    assert r["final_db"] == pytest.approx(15.0, abs=0.1)


def test_ready_before_gain_fails_with_segment_length(tmp_path):
    sig = wake_signal([(100e-9, 800e-9, True, 15.0, 40e-9, 50e-9)])
    r = envelope.analyse(wrdata.read(write_table(tmp_path / "w.dat", sig)))[0]
    assert r["wake_ns"] == pytest.approx(700.0, abs=0.5)


def test_no_ready_gives_segment_length(tmp_path):
    sig = wake_signal([(100e-9, 800e-9, True, 15.0, 40e-9, None)])
    r = envelope.analyse(wrdata.read(write_table(tmp_path / "w.dat", sig)))[0]
    assert r["ready_ns"] is None
    assert r["wake_ns"] == pytest.approx(700.0, abs=0.5)


def test_ready_falling_edge_is_not_taken(tmp_path):
    """READY high before EN (a stale READY) that falls later must not count as a rising edge."""
    sig = wake_signal([(100e-9, 800e-9, True, 15.0, 40e-9, None)])
    sig["ready"][(sig["time"] < 400e-9)] = VDD
    r = envelope.analyse(wrdata.read(write_table(tmp_path / "w.dat", sig)))[0]
    assert r["wake_ns"] == pytest.approx(700.0, abs=0.5)


def test_factor_of_two_in_gain(tmp_path):
    sig = wake_signal([(100e-9, 800e-9, True, 15.0, 20e-9, 150e-9)])
    sig["vout"] = 2 * sig["vout"]
    r = envelope.analyse(wrdata.read(write_table(tmp_path / "w.dat", sig)))[0]
    assert r["final_db"] == pytest.approx(15.0 + 6.02, abs=0.1)


@pytest.mark.parametrize("first,second", [(14.0, 11.0), (11.0, 14.0)])
def test_two_segments_each_judged_in_both_orders(tmp_path, first, second):
    sig = wake_signal([
        (100e-9, 800e-9, True, first, 20e-9, 120e-9),
        (1000e-9, 1700e-9, True, second, 20e-9, 180e-9),
        (1900e-9, 2600e-9, False, 8.0, 60e-9, 300e-9),
    ])
    res = envelope.analyse(wrdata.read(write_table(tmp_path / "w.dat", sig)))
    assert [r["high"] for r in res] == [True, True, False]
    assert [round(r["final_db"]) for r in res] == [first, second, 8]
    assert [round(r["wake_ns"]) for r in res] == [120, 180, 300]
    lines = envelope.report(res)
    gains = [float(x.split("=")[1]) for x in lines if x.startswith("gain_db =")]
    assert sorted(round(g) for g in gains) == sorted([first, second])


def test_missing_file_fails(tmp_path, capsys):
    assert envelope.main(["envelope.py", str(tmp_path / "none.dat")]) == 1


def test_garbled_table_fails(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text("time vs vout en mode ready\n0 0 0 0 0 0\n1e-12 0 nan? 0 0 0\n")
    assert envelope.main(["envelope.py", str(p)]) == 1


def test_missing_vector_fails(tmp_path):
    sig = wake_signal([(100e-9, 800e-9, True, 15.0, 40e-9, 150e-9)])
    del sig["ready"]
    with pytest.raises(ValueError, match="ready"):
        envelope.analyse(wrdata.read(write_table(tmp_path / "w.dat", sig)))


def test_low_mode_only_fails(tmp_path):
    sig = wake_signal([(100e-9, 800e-9, False, 8.0, 40e-9, 150e-9)])
    with pytest.raises(ValueError, match="high-mode"):
        envelope.analyse(wrdata.read(write_table(tmp_path / "w.dat", sig)))
