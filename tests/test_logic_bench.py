# ============================================================================
# test_logic_bench.py -- failure-count parser and the Icarus bench
# ============================================================================

import pytest

from ribit import logic_bench
from ribit.logic_bench import LogicBenchError, parse_failures


def test_known_count():
    text = "FAIL at 80.000 us: code 0, edges in window 1600\n18 results checked\nfailures = 3\n"
    assert parse_failures(text) == 3


def test_zero_with_finish_line_after():
    text = "failures = 0\ntb_ribit_ctrl.sv:312: $finish called at 925000000 (1ps)\n"
    assert parse_failures(text) == 0


def test_missing_line_fails():
    with pytest.raises(LogicBenchError):
        parse_failures("18 results checked\n")


def test_empty_output_fails():
    with pytest.raises(LogicBenchError):
        parse_failures("")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures =", "failures: 0"])
def test_garbled_line_fails(line):
    with pytest.raises(LogicBenchError):
        parse_failures(line + "\n")


def test_two_lines_fail():
    with pytest.raises(LogicBenchError):
        parse_failures("failures = 0\nfailures = 0\n")


def test_bench_passes(tmp_path):
    failures, text = logic_bench.run_bench(tmp_path)
    assert failures == 0, text


# ============================================================================
# Bench against a broken design
# ============================================================================
# A second root module forces an output of the design under test, which
# the bench must report.

def forced_run(tmp_path, target, value, at_us):
    probe = tmp_path / "force_output.sv"
    probe.write_text(
        "`timescale 1ns / 1ps\n"
        "module force_output;\n"
        f"  initial begin #({at_us * 1000.0}); force tb_ribit_ctrl.{target} = {value}; end\n"
        "endmodule\n")
    return logic_bench.run_bench(tmp_path, extra=[probe])


@pytest.mark.parametrize("target, value, at_us, message", [
    ("dut.code", "15'b00000000z000000", 0.0015, "unknown output bits in reset: code[6]"),
    ("dut.code", "15'b00000000000000x", 100.0, "unknown output bits: code[0]"),
    ("dut.valid", "1'bx", 0.0015, "unknown output bits in reset: valid"),
])
def test_unknown_output_bit_fails(tmp_path, target, value, at_us, message):
    failures, text = forced_run(tmp_path, target, value, at_us)
    assert failures > 0
    assert message in text


def test_missing_result_fails(tmp_path):
    failures, text = forced_run(tmp_path, "dut.valid", "1'b0", 100.0)
    assert failures > 0
    assert "FAIL at 240.001 us: valid low when a result is due" in text
