from pathlib import Path

import numpy as np
import pytest

from ingcap import noise

CASES = Path(__file__).parent / "cases" / "noise"
VDD = 1.8
CLOCK = 1.5625e-6
CHARGE_PER_VOLT = 12e-12 / VDD * 1e15


@pytest.fixture(scope="module")
def known():
    return noise.terms(CASES / "known", VDD)


def test_reset_is_the_white_integral(known):
    assert known["reset_ff"] == pytest.approx(2e-8 * np.sqrt(1e9 - 1) * CHARGE_PER_VOLT, rel=1e-3)


def test_ota_cds_doubles_white_noise(known):
    # 4 sin^2 averages 2 over the band
    assert known["ota_ff"] == pytest.approx(1e-6 * np.sqrt(2 * 1e6) * CHARGE_PER_VOLT, rel=0.02)


def test_comparator_over_its_own_bandwidth(known):
    assert known["comparator_bandwidth_khz"] == pytest.approx(1e6, rel=1e-3)
    assert known["comparator_decision_ff"] == pytest.approx(1e-6 / 50 * np.sqrt(1e9 / 2) * CHARGE_PER_VOLT, rel=1e-3)
    assert known["comparator_autozero_ff"] == pytest.approx(3e-8 * np.sqrt(1e9) / 0.8 * CHARGE_PER_VOLT, rel=1e-3)
    assert known["comparator_autozero2_ff"] == pytest.approx(6e-7 * np.sqrt(1e9) / 5 / 0.8 * CHARGE_PER_VOLT, rel=1e-3)
    assert known["comparator_ff"] == pytest.approx(np.sqrt(known["comparator_decision_ff"] ** 2
                                                           + known["comparator_autozero_ff"] ** 2
                                                           + known["comparator_autozero2_ff"] ** 2), rel=1e-9)


def test_ramp_weight_at_full_scale(known):
    # at r = -1/4 the crossing weight squared integrates to 20 clocks: 7 + 12 + 2/4 + 2/4
    expected = 4e-13 * np.sqrt(20 * CLOCK / 2) / VDD * 1e15
    assert known["ramp_ff"] == pytest.approx(expected, rel=0.02)
    assert known["ramp_zero_ff"] == pytest.approx(expected * np.sqrt(17.5 / 20), rel=0.02)


def impulse_power(alpha, g, count=20000):
    """Sum of squares of the impulse response of the flying capacitor's low-pass and the servo's high-pass."""
    low, high, previous, total = 0.0, 0.0, 0.0, 0.0
    for n in range(count):
        low = (1 - alpha) * low + alpha * (1.0 if n == 0 else 0.0)
        high = (1 - g) * high + low - previous
        previous = low
        total += high * high
    return total


def test_held_sample_through_the_servo(known):
    # white samples: the servo's high-pass passes 2 / (2 - g), largest at g = 0.9
    gate = 5e-8 * np.sqrt(1e6 * 2 / 1.1)
    assert known["held_gate_uv"] == pytest.approx(gate * 1e6, rel=0.02)
    # the reference: 1e-6 V/rtHz to 1 MHz sampled once a frame, through both filters
    reference = {g: 1e-6 * np.sqrt(1e6 * impulse_power(0.03, g)) for g in (0.6, 0.9)}
    assert known["held_reference_uv"] == pytest.approx(max(reference.values()) * 1e6, rel=0.02)
    held = max(np.hypot(5e-8 * np.sqrt(1e6 * 2 / (2 - g)), reference[g]) for g in (0.6, 0.9))
    assert known["held_ff"] == pytest.approx(held * 10 * 1e3, rel=0.02)


def test_sum_is_root_sum_of_squares(known):
    parts = [known[n] for n in ("ota_ff", "reset_ff", "ramp_ff", "comparator_ff", "held_ff")]
    assert known["input_noise_ff"] == pytest.approx(np.sqrt(sum(p * p for p in parts)), rel=1e-9)


def test_crossing_weight_has_no_dc_at_zero():
    w = noise.ramp_weight(0.0)
    assert w(np.array([1e-3]))[0] < 1e-6 * (17.5 * CLOCK) ** 2
    assert noise.ramp_weight(-0.25)(np.array([1e-3]))[0] == pytest.approx((5 * CLOCK) ** 2, rel=1e-3)


def test_missing_file_fails(capsys):
    assert noise.main([str(CASES / "missing"), "--vdd", "1.8"]) == 1
    assert "noise_held.txt" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    with pytest.raises(noise.NoiseError, match="not numeric"):
        noise.terms(CASES / "garbled", VDD)
    assert noise.main([str(CASES / "garbled"), "--vdd", "1.8"]) == 1


def test_main_prints_figures(capsys):
    assert noise.main([str(CASES / "known"), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "input_noise_ff = " in out
