from pathlib import Path

import pytest

from ingcap import logic
from ingcap.pulse import MeasureError

CASES = Path(__file__).parent / "cases" / "logic"
T_NS = 1562.5


def test_known_edge_offset_and_width_difference():
    found = logic.measure(CASES / "known.txt", 1.8)
    assert found["edge_error_ns"] == pytest.approx(-4.0, abs=1e-3)
    assert found["edge_worst"][0] == "pw"
    assert found["pw_error_ns"] == pytest.approx(-5.0, abs=1e-3)
    (gates1, cosim1), (gates2, cosim2) = found["widths_ns"]
    assert gates1 == pytest.approx(14.14 * T_NS, abs=1e-3)
    assert cosim1 - gates1 == pytest.approx(-2.0, abs=1e-3)
    assert cosim2 - gates2 == pytest.approx(-5.0, abs=1e-3)
    assert found["edges"] == 25


def test_worst_is_picked_in_the_other_order():
    found = logic.measure(CASES / "swapped.txt", 1.8)
    assert found["edge_error_ns"] == pytest.approx(6.0, abs=1e-3)
    assert found["edge_worst"][0] == "rst"
    assert found["pw_error_ns"] == pytest.approx(7.0, abs=1e-3)


def test_core_power_over_the_converting_frame():
    found = logic.measure(CASES / "known.txt", 1.8)
    assert found["frame_us"] == pytest.approx(100.0, abs=1e-6)
    assert found["core_supply_uw"] == pytest.approx(0.9, abs=1e-5)
    assert found["core_input_uw"] == pytest.approx(0.09, abs=1e-5)


def test_cli_prints_the_figures(capsys):
    assert logic.main([str(CASES / "known.txt"), "--vdd", "1.8"]) == 0
    captured = capsys.readouterr()
    assert "logic_edge_error_ns = 4.000" in captured.out
    assert "logic_pw_error_ns = 5.000" in captured.out
    assert "logic_core_power_uw = 0.9900" in captured.out
    assert "on PW" in captured.err


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("garbled.txt", "21 columns, expected 42"),
    ("no_header.txt", "no header"),
    ("unknown.txt", "unknown at 50.001 us"),
    ("extra_edge.txt", "smp1 has 4 edges in the transistor view and 6"),
    ("sync63.txt", "63.000 clocks"),
    ("pw_in_calibration.txt", "before the converting frame"),
])
def test_bad_runs_fail(name, message, capsys):
    with pytest.raises(MeasureError, match=message):
        logic.measure(CASES / name, 1.8)
    assert logic.main([str(CASES / name), "--vdd", "1.8"]) == 1
    assert message.split()[0] in capsys.readouterr().err
