import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sar_cdac_weights as bench  # noqa: E402

# gain from one bus to its top node, per LSB, as a drawn array might give
GAIN = 0.00117


def ideal(scale=GAIN):
    return {bit: 2 ** int(bit) * scale for bit in bench.BITS}


def log_with(gains, tail="DONE\n"):
    lines = [f"WEIGHT {bus} {p} {n}" for bus, (p, n) in gains.items()]
    return "\n".join(["No. of Data Rows : 1"] + lines) + "\n" + tail


def ideal_gains():
    weights = ideal()
    weights["s"] = 16 * GAIN
    gains = {}
    for bus in bench.BUSES:
        side, bit = bus[1], bus[2]
        own, other = weights[bit], 0.02 * weights[bit]
        gains[bus] = (own, -other) if side == "p" else (-other, own)
    return gains


def test_ideal_weights_give_zero():
    errors, _ = bench.binary_errors(ideal())
    assert all(error == pytest.approx(0, abs=1e-12) for error in errors.values())


def test_gain_error_does_not_count():
    errors, scale = bench.binary_errors(ideal(scale=0.9 * GAIN))
    assert max(abs(error) for error in errors.values()) == pytest.approx(0, abs=1e-12)
    assert scale == pytest.approx(1 / (0.9 * GAIN))


def test_msb_heavy_by_a_tenth_of_a_percent():
    weights = ideal()
    weights["8"] *= 1.001
    errors, _ = bench.binary_errors(weights)
    assert errors["8"] == pytest.approx(0.127936, abs=1e-6)
    assert errors["segment"] == pytest.approx(-0.007996, abs=1e-6)


def test_lsb_bit_light_by_one_percent():
    weights = ideal()
    weights["3"] *= 0.99
    errors, _ = bench.binary_errors(weights)
    assert errors["3"] == pytest.approx(-0.078762, abs=1e-6)
    assert errors["segment"] == pytest.approx(-0.077512, abs=1e-6)
    assert errors["8"] == pytest.approx(0.040006, abs=1e-6)


def test_figures_of_an_ideal_log():
    values = bench.figures(bench.parse_log(log_with(ideal_gains())))
    assert values["weight_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert values["segment_p_lsb"] == pytest.approx(16)
    assert values["weight_n_8_lsb"] == pytest.approx(256)
    assert values["weight_diff_0_lsb"] == pytest.approx(1)
    assert values["weight_error_diff_lsb"] == pytest.approx(0, abs=1e-9)


def test_one_side_wrong_is_the_figure():
    gains = ideal_gains()
    p, n = gains["bn8"]
    gains["bn8"] = (p, n * 1.001)
    values = bench.figures(bench.parse_log(log_with(gains)))
    assert values["weight_error_lsb"] == pytest.approx(0.127936, abs=1e-6)
    assert values["weight_error_p_lsb"] == pytest.approx(0, abs=1e-9)


def test_missing_weight_fails():
    gains = ideal_gains()
    del gains["bp0"]
    with pytest.raises(bench.BenchError, match="bp0"):
        bench.parse_log(log_with(gains))


def test_garbled_weight_fails():
    text = log_with(ideal_gains()).replace("WEIGHT bp5 ", "WEIGHT bp5 x", 1)
    with pytest.raises(bench.BenchError):
        bench.parse_log(text)


def test_nan_weight_fails():
    gains = ideal_gains()
    gains["bn3"] = (float("nan"), 0.0)
    with pytest.raises(bench.BenchError):
        bench.parse_log(log_with(gains))


def test_unfinished_run_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log(log_with(ideal_gains(), tail=""))


def test_simulator_error_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log(log_with(ideal_gains(), tail="Error: no such vector topp\nDONE\n"))


def test_array_without_gain_fails():
    with pytest.raises(bench.BenchError):
        bench.binary_errors({bit: 0.0 for bit in bench.BITS})
