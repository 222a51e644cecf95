"""Wake envelope tests"""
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


def mode_change_signal(ready_fall, ready_rise, tau=30e-9):
    """High-mode wake at 100 ns (READY 250 ns after EN); MODE falls at 600 ns; the gain moves from 15 dB to
    9 dB from 650 ns with tau (within 1 dB of 9 dB 2.1 tau later, at 713 ns: 113 ns after the MODE edge);
    READY falls at ready_fall and rises again at ready_rise (None: never)."""
    vs_amp = 8.94e-3
    t = np.arange(0, 1350e-9, DT)
    en = np.where((t >= 100e-9) & (t < 1300e-9), VDD, 0.0)
    mode = np.where(t < 600e-9, VDD, 0.0)
    a15, a9 = 10 ** (15 / 20) * vs_amp / 2, 10 ** (9 / 20) * vs_amp / 2
    amp = a15 * (1 - np.exp(-(t - 100e-9) / 20e-9))
    late = t >= 650e-9
    amp[late] = a9 + (a15 - a9) * np.exp(-(t[late] - 650e-9) / tau)
    vout = np.where(en > 0, amp * np.sin(2 * np.pi * F0 * t), 0.0)
    ready = np.where((t >= 350e-9) & (t < 1300e-9), VDD, 0.0)
    if ready_fall is not None:
        ready[(t >= ready_fall) & ((ready_rise is None) | (t < (ready_rise or 0)))] = 0.0
    return {"time": t, "vs": vs_amp * np.sin(2 * np.pi * F0 * t), "vout": vout, "en": en,
            "mode": mode, "ready": ready}


def test_mode_change_known_times(tmp_path):
    sig = mode_change_signal(680e-9, 800e-9)
    res = envelope.analyse(wrdata.read(write_table(tmp_path / "m.dat", sig)))
    assert [r["kind"] for r in res] == ["wake", "mode"]
    wake, mode = res
    assert wake["high"] and not mode["high"]
    assert wake["wake_ns"] == pytest.approx(250.0, abs=0.5)
    assert wake["final_db"] == pytest.approx(15.0, abs=0.1)
    assert mode["settle_ns"] == pytest.approx(50 + 2.1 * 30, abs=3.0)
    assert mode["wake_ns"] == pytest.approx(200.0, abs=0.5)
    assert mode["final_db"] == pytest.approx(9.0, abs=0.1)
    lines = envelope.report(res)
    assert "mode_ns = 200.00" in lines
    assert [x for x in lines if x.startswith("gain")] == ["gain_db = 15.000"]


def test_mode_change_ready_never_falls(tmp_path):
    sig = mode_change_signal(None, None)
    mode = envelope.analyse(wrdata.read(write_table(tmp_path / "m.dat", sig)))[1]
    assert mode["ready_ns"] is None
    assert mode["wake_ns"] == pytest.approx(700.0, abs=0.5)


def test_mode_change_ready_back_before_gain(tmp_path):
    sig = mode_change_signal(680e-9, 700e-9)
    mode = envelope.analyse(wrdata.read(write_table(tmp_path / "m.dat", sig)))[1]
    assert mode["ready_ns"] == pytest.approx(100.0, abs=0.5)
    assert mode["wake_ns"] == pytest.approx(700.0, abs=0.5)
