"""Sequencer bench runner tests"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import seq_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_summary_numbers():
    text = "seq_model: start\nFAIL t=1.000 ns: x\nseq_model: 82 wakes, 2822 checks, 3 failures\n"
    assert seq_bench.summary(text, seq_bench.MODEL_SUMMARY, "bench") == [82, 2822, 3]
    text = "seq_reset: 4585 samples, 12 unknown\n"
    assert seq_bench.summary(text, seq_bench.RESET_SUMMARY, "bench") == [4585, 12]


@pytest.mark.parametrize("text", [
    "seq_model: start\n",
    "seq_model: 82 wakes, 2822 checks, three failures\n",
    "seq_model: 1 wakes, 2 checks, 0 failures\nseq_model: 1 wakes, 2 checks, 0 failures\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.summary(text, seq_bench.MODEL_SUMMARY, "bench")


def test_reset_test_passes_the_sequencer(tmp_path):
    text = seq_bench.reset_test(str(tmp_path), str(ROOT / "rtl/lna_seq.sv"))
    samples, unknown = seq_bench.summary(text, seq_bench.RESET_SUMMARY, "tb_seq_reset")
    assert samples > 1000 and unknown == 0


def test_reset_test_finds_an_unreset_flop(tmp_path):
    text = seq_bench.reset_test(str(tmp_path), str(CASES / "seq_reset_no_reset.sv"))
    samples, unknown = seq_bench.summary(text, seq_bench.RESET_SUMMARY, "tb_seq_reset")
    assert unknown > 100


def test_source_that_does_not_build_fails(tmp_path):
    broken = tmp_path / "lna_seq.sv"
    broken.write_text("module lna_seq (input logic EN\n")
    with pytest.raises(seq_bench.BenchError, match="iverilog exited"):
        seq_bench.reset_test(str(tmp_path), str(broken))


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert seq_bench.main(["--out", str(tmp_path), "--params", str(tmp_path / "none.params")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_missing_model_fails(tmp_path):
    params = tmp_path / "tt.params"
    params.write_text("# a test\n")
    assert seq_bench.main(["--out", str(tmp_path), "--model", str(tmp_path / "none.sv"),
                           "--params", str(params)]) == 1


def test_relative_work_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    text = seq_bench.reset_test("work", str(ROOT / "rtl/lna_seq.sv"))
    assert seq_bench.summary(text, seq_bench.RESET_SUMMARY, "tb_seq_reset")[1] == 0
