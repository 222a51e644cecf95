"""Wake-up curve tests"""
import numpy as np
import pytest

from doc import plots
from tests.test_envelope import wake_signal, write_table


def run_folder(tmp_path, sig):
    folder = tmp_path / "spec" / "wake" / "tt"
    folder.mkdir(parents=True)
    write_table(folder / "wake.dat", sig)
    return tmp_path


def settled(time_ns, gain_db):
    return float(np.median(gain_db[time_ns > 300]))


def test_curves_known_gain_and_ready(tmp_path):
    # A high-mode wake at 15 dB and READY at 150 ns, then a low-mode one at 9 dB and READY at 220 ns
    sig = wake_signal([(100e-9, 700e-9, True, 15.0, 40e-9, 150e-9), (800e-9, 1400e-9, False, 9.0, 60e-9, 220e-9)])
    curves = plots.wake_curves(str(write_table(tmp_path / "wake.dat", sig)))
    assert [c[0] for c in curves] == ["high mode, EN phase 0", "low mode, EN phase 1"]
    (_, t_high, g_high, r_high), (_, t_low, g_low, r_low) = curves
    assert settled(t_high, g_high) == pytest.approx(15.0, abs=0.1)
    assert settled(t_low, g_low) == pytest.approx(9.0, abs=0.1)
    assert r_high == pytest.approx(150.0, abs=0.5)
    assert r_low == pytest.approx(220.0, abs=0.5)
    assert t_high[0] == pytest.approx(-20.0, abs=0.1)
    assert t_high[-1] == pytest.approx(400.0, abs=0.1)


def test_curves_in_the_other_order(tmp_path):
    sig = wake_signal([(100e-9, 700e-9, False, 9.0, 60e-9, None), (800e-9, 1400e-9, True, 15.0, 40e-9, 150e-9)])
    (name_1, t_1, g_1, r_1), (name_2, t_2, g_2, r_2) = plots.wake_curves(str(write_table(tmp_path / "w.dat", sig)))
    assert (name_1, name_2) == ("low mode, EN phase 0", "high mode, EN phase 1")
    assert settled(t_1, g_1) == pytest.approx(9.0, abs=0.1)
    assert settled(t_2, g_2) == pytest.approx(15.0, abs=0.1)
    assert r_1 is None
    assert r_2 == pytest.approx(150.0, abs=0.5)


def test_wake_writes_png(tmp_path):
    sig = wake_signal([(100e-9, 700e-9, True, 15.0, 40e-9, 150e-9)])
    out = tmp_path / "wake.png"
    assert plots.main(["plots.py", "--wake", str(out), str(run_folder(tmp_path, sig)), "test"]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_table_fails(tmp_path):
    assert plots.main(["plots.py", "--wake", str(tmp_path / "wake.png"), str(tmp_path), "test"]) == 1
    assert not (tmp_path / "wake.png").exists()


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text("time vs vout en mode ready\n0 0 0 0 0 0\n1e-12 0 zero 0 0 0\n")
    with pytest.raises(ValueError, match="not a number"):
        plots.wake_curves(str(path))


def test_missing_vector_fails(tmp_path):
    sig = wake_signal([(100e-9, 700e-9, True, 15.0, 40e-9, 150e-9)])
    del sig["ready"]
    with pytest.raises(ValueError, match="ready"):
        plots.wake_curves(str(write_table(tmp_path / "w.dat", sig)))


def test_no_wake_fails(tmp_path):
    sig = wake_signal([(100e-9, 700e-9, True, 15.0, 40e-9, 150e-9)])
    sig["en"] = np.zeros_like(sig["en"])
    with pytest.raises(ValueError, match="EN"):
        plots.wake_curves(str(write_table(tmp_path / "w.dat", sig)))
