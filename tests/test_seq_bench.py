import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import seq_bench  # noqa: E402


def small_bench(folder, body):
    source = folder / "small_tb.sv"
    source.write_text(f"module small_tb;\n  initial begin\n{body}\n  end\nendmodule\n")
    return seq_bench.Bench("small_tb", (source,), "small")


# bench choice

def test_channel_bench_without_argument():
    bench = seq_bench.choose([])
    assert bench.top == "sequencer_tb"
    assert bench.folder == "seq_bench"


def test_group_bench_by_name():
    bench = seq_bench.choose(["group"])
    assert bench.top == "group_sequencer_tb"
    assert bench.folder == "group_seq_bench"
    assert [source.name for source in bench.sources] == ["group_sequencer_tb.sv", "slot_core.sv",
                                                         "group_sequencer.sv"]


@pytest.mark.parametrize("arguments", [["groups"], ["group", "channel"], [""]])
def test_unknown_bench_fails(arguments):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.choose(arguments)


def test_unknown_bench_prints_no_figures(capsys):
    assert seq_bench.main(["grp"]) == 1
    assert capsys.readouterr().out == ""


# closing counts

def test_counts_of_the_group_log():
    output = "PASS codes kept through PD\nfailures = 0\nunknown_outputs = 4\n"
    assert seq_bench.counts(output) == {"failures": 0, "unknown_outputs": 4}


@pytest.mark.parametrize("output", ["", "unknown_outputs = 0\n", "failures = 1\nunknown_outputs = 0\nfailures = 0\n",
                                    "failures = 2.5\nunknown_outputs = 0\n", "failures = 0\nunknown_outputs = none\n",
                                    "failures = \nunknown_outputs = 0\n", "failures = 0 unknown_outputs = 0\n"])
def test_missing_or_garbled_counts_fail(output):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.counts(output)


# compile and run

def test_run_reads_counts_and_keeps_the_log(tmp_path):
    bench = small_bench(tmp_path, '    $display("failures = 0");\n    $display("unknown_outputs = 0");')
    assert seq_bench.run(bench, tmp_path) == {"failures": 0, "unknown_outputs": 0}
    assert "failures = 0" in (tmp_path / "small_tb.log").read_text()


def test_run_counts_failures_behind_fatal(tmp_path):
    bench = small_bench(tmp_path, '    $display("failures = 3");\n    $display("unknown_outputs = 1");\n'
                                  '    $fatal(1, "tests failed");')
    assert seq_bench.run(bench, tmp_path) == {"failures": 3, "unknown_outputs": 1}


def test_run_fails_on_fatal_with_no_failure_counted(tmp_path):
    bench = small_bench(tmp_path, '    $display("failures = 0");\n    $display("unknown_outputs = 0");\n'
                                  '    $fatal(1, "stopped");')
    with pytest.raises(seq_bench.BenchError):
        seq_bench.run(bench, tmp_path)


def test_run_fails_without_counts(tmp_path):
    bench = small_bench(tmp_path, '    $display("PASS everything");')
    with pytest.raises(seq_bench.BenchError):
        seq_bench.run(bench, tmp_path)


def test_run_fails_when_iverilog_fails(tmp_path):
    bench = small_bench(tmp_path, '    $display("failures = 0")\n    $display("unknown_outputs = 0");')
    with pytest.raises(seq_bench.BenchError):
        seq_bench.run(bench, tmp_path)
