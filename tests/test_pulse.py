from pathlib import Path

import numpy as np
import pytest

from ingcap import pulse

CASES = Path(__file__).parent / "cases" / "pulse"
VDD = 1.8
KNOWN = {(0, 0): 0.25, (0, 1): -0.25}


def known(name="known.txt", frames=KNOWN, columns=("pw", "sync"), csum=None):
    records, clock = pulse.measure(CASES / name, VDD, frames, columns, csum=csum)
    return records, clock


def figure(lines, name):
    return float(next(line for line in lines if line.startswith(name + " ")).split("=")[1])


def test_known_widths():
    records, clock = known()
    assert clock == pytest.approx(1.5625e-6, rel=1e-9)
    assert records[0, 0]["width"] == pytest.approx(24.0, abs=1e-3)
    assert records[0, 1]["width"] == pytest.approx(4.0, abs=1e-3)


def test_known_ratios_have_their_sign():
    records, _ = known()
    assert pulse.ratio_from_width(records[0, 0]["width"]) == pytest.approx(0.25, abs=1e-4)
    assert pulse.ratio_from_width(records[0, 1]["width"]) == pytest.approx(-0.25, abs=1e-4)


def test_convert_figures_on_known():
    records, _ = known()
    lines = pulse.figures("convert", records, KNOWN)
    assert figure(lines, "pulse_count_errors") == 0
    assert figure(lines, "worst_error_pct_fs") < 0.01


def test_wrong_sign_is_seen():
    flipped = {(0, 0): -0.25, (0, 1): 0.25}
    records, _ = known(frames=flipped)
    assert figure(pulse.figures("convert", records, flipped), "worst_error_pct_fs") == pytest.approx(200.0, abs=0.1)


def sync_wave(starts, clock=1.5625e-6):
    time = np.sort(np.concatenate([np.asarray(starts) * clock + offset for offset in (-1e-9, 0.0, clock, clock + 1e-9)]))
    sync = np.where(np.isin(time, np.asarray(starts) * clock) | np.isin(time, np.asarray(starts) * clock + clock), VDD, 0.0)
    return time, sync


def test_sync_gap_of_a_settling_frame_is_accepted():
    time, sync = sync_wave([0, 64, 192, 256])
    segments, clock = pulse.frame_starts(time, sync, VDD / 2)
    assert clock == pytest.approx(1.5625e-6, rel=1e-6)
    assert len(segments[0]) == 4


def test_sync_gap_of_other_lengths_fails():
    for starts in ([0, 64, 160, 224], [0, 64, 256, 320]):
        time, sync = sync_wave(starts)
        with pytest.raises(pulse.MeasureError, match="neither one frame apart"):
            pulse.frame_starts(time, sync, VDD / 2)


def test_swapped_edges_fail():
    with pytest.raises(pulse.MeasureError, match="falls before it rises"):
        known("swapped.txt")


def test_double_pulse_is_counted():
    records, _ = known("double.txt")
    assert records[0, 0]["count"] == 2
    assert np.isnan(records[0, 0]["width"])
    assert figure(pulse.figures("convert", records, KNOWN), "pulse_count_errors") == 1


def test_double_pulse_has_no_width_for_offset():
    records, _ = known("double.txt")
    with pytest.raises(pulse.MeasureError, match="2 pulses"):
        pulse.figures("offset", records, {(0, 0): 0.25})


def test_truncated_file_fails():
    with pytest.raises(pulse.MeasureError, match="columns"):
        known("truncated.txt")


def test_missing_file_fails():
    with pytest.raises(pulse.MeasureError, match="no such file"):
        known("absent.txt")


def test_garbled_file_fails():
    with pytest.raises(pulse.MeasureError, match="not a number"):
        known("garbled.txt")


def test_frame_beyond_the_run_fails():
    with pytest.raises(pulse.MeasureError, match="not complete"):
        known(frames={(0, 3): 0.0})


def test_last_frame_ends_with_the_run():
    records, _ = known("open.txt")
    assert records[0, 1]["width"] == pytest.approx(4.0, abs=1e-3)


def test_run_stopped_before_the_pw_fall_has_no_pulse():
    with pytest.raises(pulse.MeasureError, match="not complete"):
        known("short.txt", frames={(0, 1): -0.25})


COSIM = ("pw", "sync", "vdd", "unknown")


def test_outputs_known_before_the_supply_is_up():
    records, _ = known("cosim.txt", columns=COSIM)
    assert records[0, 0]["width"] == pytest.approx(24.0, abs=1e-3)


def test_output_unknown_after_the_supply_is_up_fails():
    with pytest.raises(pulse.MeasureError, match="unknown at 9.500 us"):
        known("unknown_late.txt", columns=COSIM)


def test_unknown_check_needs_the_supply():
    with pytest.raises(pulse.MeasureError, match="needs both"):
        known("cosim.txt", columns=("pw", "sync", "unknown"))


SERVO = ("pw", "sync", "plate", "isrc", "isnk")


def test_servo_error_known_answer():
    records, _ = known("servo.txt", columns=SERVO, csum=4e-12)
    for key in KNOWN:
        assert records[key]["servo_error_pct"] == pytest.approx(1.0, abs=0.01)
        assert records[key]["servo_na"] == pytest.approx(1.01 * 1.8 * 4e-12 / (20 * 1.5625e-6) * 1e9, rel=1e-4)


def test_servo_error_follows_the_summed_capacitance():
    records, _ = known("servo.txt", columns=SERVO, csum=2e-12)
    assert records[0, 0]["servo_error_pct"] == pytest.approx(102.0, abs=0.02)


def test_servo_error_is_printed_as_the_worst():
    records = {(0, 1): {"count": 1, "width": 4.0, "servo_error_pct": -0.4},
               (0, 2): {"count": 1, "width": 24.0, "servo_error_pct": 0.7}}
    lines = pulse.figures("convert", records, {(0, 1): -0.25, (0, 2): 0.25})
    assert figure(lines, "servo_error_pct") == pytest.approx(0.7)


def test_servo_equilibrium_is_the_last_frame_in_both_orders():
    for first, last in ((-0.4, 0.7), (0.7, -0.4)):
        records = {(0, 1): {"count": 1, "width": 4.0, "servo_error_pct": first},
                   (0, 2): {"count": 1, "width": 24.0, "servo_error_pct": last}}
        lines = pulse.figures("convert", records, {(0, 1): -0.25, (0, 2): 0.25})
        assert figure(lines, "servo_equilibrium_pct") == pytest.approx(last)


def test_servo_error_needs_its_vectors():
    with pytest.raises(pulse.MeasureError, match="plate, isrc and isnk"):
        known("cosim.txt", columns=COSIM, csum=4e-12)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [-3.0, 2.0, 1.0], [2.0, 1.0, -3.0]])
def test_worst_keeps_sign_in_any_order(values):
    assert pulse.worst(values) == -3.0


@pytest.mark.parametrize("order", [((0, 0), (0, 1)), ((0, 1), (0, 0))])
def test_convert_worst_in_both_orders(order):
    records = {(0, 0): {"count": 1, "width": 24.5}, (0, 1): {"count": 1, "width": 4.2}}
    lines = pulse.figures("convert", {key: records[key] for key in order}, {key: KNOWN[key] for key in order})
    assert figure(lines, "worst_error_pct_fs") == pytest.approx(5.0, abs=1e-3)


def test_linearity_figure():
    records = {(0, 1): {"count": 1, "width": 4.0}, (0, 2): {"count": 1, "width": 14.3}, (0, 3): {"count": 1, "width": 24.0}}
    lines = pulse.figures("linearity", records, {(0, 1): -0.25, (0, 2): 0.0, (0, 3): 0.25})
    assert figure(lines, "nonlinearity_pct_fs") == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("widths", [(24.05, 23.95), (23.95, 24.05)])
def test_parasitic_shift_is_a_magnitude(widths):
    records = {(0, 1): {"count": 1, "width": widths[0]}, (0, 2): {"count": 1, "width": widths[1]}}
    lines = pulse.figures("parasitic", records, {(0, 1): 0.25, (0, 2): 0.25})
    assert figure(lines, "shift_pct_fs") == pytest.approx(1.0, abs=1e-6)


def test_parasitic_shift_takes_the_worst_frame():
    widths = {(0, 1): 24.0, (0, 2): 24.02, (0, 3): 23.93, (0, 4): 24.05}
    records = {key: {"count": 1, "width": width} for key, width in widths.items()}
    lines = pulse.figures("parasitic", records, dict.fromkeys(widths, 0.25))
    assert figure(lines, "shift_pct_fs") == pytest.approx(0.7, abs=1e-6)
    assert figure(lines, "shift_pct_fs_frame3") == pytest.approx(-0.7, abs=1e-6)


def test_parasitic_shift_skips_frames_without_a_ratio():
    widths = {(0, 1): 23.5, (0, 2): 24.0, (0, 3): 24.6, (0, 4): 24.03}
    records = {key: {"count": 1, "width": width} for key, width in widths.items()}
    expect = {(0, 1): np.nan, (0, 2): 0.25, (0, 3): np.nan, (0, 4): 0.25}
    lines = pulse.figures("parasitic", records, expect)
    assert figure(lines, "shift_pct_fs") == pytest.approx(0.3, abs=1e-6)
    assert not any(line.startswith(("shift_pct_fs_frame1 ", "shift_pct_fs_frame3 ")) for line in lines)


@pytest.mark.parametrize("codes", [(4.1, 10.6667, 17.3333, 24.0), (4.0, 10.6667, 17.3333, 23.9)])
def test_selftest_codes_in_order(codes):
    expect = {(0, 3): -0.25, (0, 4): -1 / 12, (0, 5): 1 / 12, (0, 6): 0.25}
    records = {key: {"count": 1, "width": width} for key, width in zip(sorted(expect), codes)}
    lines = pulse.figures("selftest", records, expect)
    errors = [figure(lines, f"code{code}_error_pct_fs") for code in range(4)]
    assert max(errors) == pytest.approx(1.0, abs=1e-3)
    assert errors.index(max(errors)) == (0 if codes[0] == 4.1 else 3)


def test_settle_frames_counts_the_settling_frame_before_calibration():
    assert pulse.settle_frames([np.nan, 24.0, 24.0, 24.0], 24.0) == 3
    assert pulse.settle_frames([np.nan, 23.5, 24.05, 24.0], 24.0) == 4
    assert pulse.settle_frames([np.nan, 24.0, 23.5, 24.0], 24.0) == 5


def test_frame_argument():
    assert pulse.parse_frame("3=-0.125") == ((0, 3), -0.125)
    assert pulse.parse_frame("1:2=0.25") == ((1, 2), 0.25)
    with pytest.raises(pulse.MeasureError):
        pulse.parse_frame("x=1")


def test_cli_fails_on_missing_file(capsys):
    assert pulse.main([str(CASES / "absent.txt"), "--view", "transistor", "--vdd", "1.8", "--frame", "0=0"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_cli_cosim_run_must_record_the_unknown_flag(capsys):
    args = [str(CASES / "known.txt"), "--view", "cosim", "--vdd", "1.8", "--frame", "0=0.25"]
    assert pulse.main(args) == 1
    assert "must record vdd and unknown" in capsys.readouterr().err


def test_cli_prints_figures(capsys):
    args = [str(CASES / "known.txt"), "--view", "transistor", "--vdd", "1.8", "--frame", "0=0.25", "--frame", "1=-0.25",
            "--figures", "convert"]
    assert pulse.main(args) == 0
    out = capsys.readouterr().out
    assert "frame0_width_clocks = 24.00" in out
    assert "pulse_count_errors = 0" in out


OVERRANGE = {(0, 0): 0.32, (0, 1): -0.4, (0, 2): 0.0}


def test_overrange_frames_read_beyond_full_scale():
    records, _ = known("overrange.txt", OVERRANGE)
    lines = pulse.figures("convert", records, OVERRANGE)
    assert figure(lines, "clip_errors") == 0
    assert figure(lines, "pulse_count_errors") == 0
    assert figure(lines, "zero_error_pct_fs") == pytest.approx(2.0, abs=1e-3)


def test_overrange_on_the_wrong_side_is_a_clip_error():
    swapped = {(0, 0): -0.4, (0, 1): 0.32, (0, 2): 0.0}
    records, _ = known("overrange.txt", swapped)
    assert figure(pulse.figures("convert", records, swapped), "clip_errors") == 2


def test_overrange_frame_reading_in_range_is_a_clip_error():
    frames = {(0, 0): 0.25, (0, 1): -0.25, (0, 2): -0.4}
    records, _ = known("overrange.txt", frames)
    assert figure(pulse.figures("convert", records, frames), "clip_errors") == 1
