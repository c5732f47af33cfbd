# ============================================================================
# test_model_bench.py -- deck tokens, sweep file and agreement figure
# ============================================================================

import pytest

from ribit import agreement_bench, model_bench

SWEEP_HEAD = " temp-sweep        is\n"


def sweep_text(count=101, scale=1.0):
    rows = [f" {temp:.10e}  {scale * (5e-6 + 1e-8 * temp):.10e}" for temp in range(count)]
    return SWEEP_HEAD + "\n".join(rows) + "\n"


def test_tokens_filled():
    text = model_bench.fill(".include @HEADER@\ntran @STEP@ 1u\n", HEADER="h.sp", STEP="0.2n")
    assert text == ".include h.sp\ntran 0.2n 1u\n"


def test_token_left_over_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.fill(".include @HEADER@\n.include @NETLIST@\n", HEADER="h.sp")


def test_sweep_read(tmp_path):
    path = tmp_path / "sense.txt"
    path.write_text(sweep_text())
    temps, current = model_bench.read_sense(path)
    assert temps[0] == 0 and temps[-1] == 100
    assert current[50] == pytest.approx(5.5e-6)


@pytest.mark.parametrize("text", [
    sweep_text(count=60),
    sweep_text().replace("is\n", "is0\n", 1),
    sweep_text().replace("e-06", "e-0x", 1),
    "",
])
def test_bad_sweep_fails(tmp_path, text):
    path = tmp_path / "sense.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_sense(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_sense(tmp_path / "sense.txt")


@pytest.mark.parametrize("code, mean, expected", [(1372, 1374.5, 0.18188), (1377, 1374.5, 0.18188),
                                                   (686, 1372.0, 50.0)])
def test_code_error_either_side(code, mean, expected):
    assert agreement_bench.code_error_pct(code, mean) == pytest.approx(expected, rel=1e-4)


def test_code_error_needs_a_count():
    with pytest.raises(agreement_bench.BenchError):
        agreement_bench.code_error_pct(1372, 0.0)
