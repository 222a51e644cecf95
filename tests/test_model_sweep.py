"""Model sweep tests"""
import os

import pytest

from sweeps import model_sweep

CASES = os.path.join(os.path.dirname(__file__), "cases")
SMALL = os.path.join(CASES, "model_sweep_small.log")


def small_text():
    with open(SMALL) as f:
        return f.read()


def test_known_spans_both_orders():
    rows = model_sweep.spans(model_sweep.read_wakes(small_text()), counts=range(2), phases=2)
    assert rows == [
        (0, 1, 130.0, 140.0, 100.0, 110.0, 20.0, 0),
        (0, 0, 120.0, 150.0, 105.0, 125.0, -5.0, 1),
        (1, 1, 200.0, 210.0, None, None, None, None),
        (1, 0, 190.0, 205.5, 150.25, 160.0, 30.0, 0),
    ]


def test_table_rows():
    rows = model_sweep.spans(model_sweep.read_wakes(small_text()), counts=range(2), phases=2)
    table = model_sweep.markdown(rows, 1, "# written by a test", phases=2)
    assert table.startswith("# Wake-up over CNT, mode and EN phase")
    assert "Written by `make model-sweep`" in table
    assert "model/lna_model_tt.params" in table.splitlines()[2]
    assert "| 0 | low | 120.0 | 150.0 | 105.0 | 125.0 | -5.0 | 1 |" in table
    assert "| 1 | high | 200.0 | 210.0 | not reached | not reached | | |" in table
    assert "counted 1 failures" in table
    assert "READY rose before the gain was within 1 dB at CNT 0 in low mode (1 of 2 phases)." in table
    assert "did not settle within 8 CLK cycles after READY at CNT 1 in high mode." in table


def test_missing_phase_fails():
    text = small_text().replace("wake CNT=1 MODE=0 phase=1 ready_ns=190.000 gain_ns=160.000\n", "")
    with pytest.raises(ValueError, match="phases \\[1\\]"):
        model_sweep.spans(model_sweep.read_wakes(text), counts=range(2), phases=2)


@pytest.mark.parametrize("line", [
    "wake CNT=0 MODE=1 phase=0 ready_ns=abc gain_ns=100.000",
    "wake CNT=0 MODE=1 phase=0 ready_ns=140.000",
    "wake CNT=0 MODE=2 phase=0 ready_ns=140.000 gain_ns=100.000",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        model_sweep.read_wakes(line + "\n")


def test_repeated_wake_fails():
    line = "wake CNT=0 MODE=1 phase=0 ready_ns=140.000 gain_ns=100.000\n"
    with pytest.raises(ValueError, match="twice"):
        model_sweep.read_wakes(line * 2)


def test_wake_without_ready_fails():
    with pytest.raises(ValueError, match="no READY"):
        model_sweep.read_wakes("wake CNT=0 MODE=1 phase=0 ready_ns=-1.000 gain_ns=100.000\n")


def test_whole_sweep_from_a_log(tmp_path):
    lines = ["seq_model: sequencer with the LNA model"]
    for cnt in range(16):
        for mode in (0, 1):
            for phase in range(32):
                ready = 100.0 + 31.25 * cnt + phase
                lines.append(f"wake CNT={cnt} MODE={mode} phase={phase} ready_ns={ready:.3f} "
                             f"gain_ns={ready - 30.0 - mode:.3f}")
    lines.append("seq_model: 1024 wakes, 9000 checks, 0 failures")
    log = tmp_path / "sweep.log"
    log.write_text("\n".join(lines) + "\n")
    params = tmp_path / "tt.params"
    params.write_text("# written by a test\nkey = 1\n")
    table = tmp_path / "sweep.md"
    assert model_sweep.main(["--log", str(log), "--params", str(params), "--table", str(table)]) == 0
    text = table.read_text()
    assert "| 15 | high | 568.8 | 599.8 | 537.8 | 568.8 | 31.0 | 0 |" in text
    assert "| 0 | low | 100.0 | 131.0 | 70.0 | 101.0 | 30.0 | 0 |" in text
    assert len([line for line in text.splitlines() if line.startswith("| ") and "CNT" not in line]) == 32


def test_short_log_fails(tmp_path):
    table = tmp_path / "sweep.md"
    assert model_sweep.main(["--log", SMALL, "--params", SMALL, "--table", str(table)]) == 1
    assert not table.exists()


def test_missing_log_fails(tmp_path):
    assert model_sweep.main(["--log", str(tmp_path / "none.log"), "--table", str(tmp_path / "t.md")]) == 1


def test_log_without_summary_fails(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text(small_text().replace("seq_model: 8 wakes, 100 checks, 1 failures\n", ""))
    assert model_sweep.main(["--log", str(log), "--params", SMALL, "--table", str(tmp_path / "t.md")]) == 1
