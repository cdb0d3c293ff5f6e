import shutil
from pathlib import Path

import pytest

from ingcap import pulse, views

CASES = Path(__file__).parent / "cases" / "views"
LOGIC = Path(__file__).parent / "cases" / "logic"


def test_whole_circuit_power_over_the_converting_frame():
    power, width = views.whole_circuit(CASES / "power.txt", 1.8)
    assert power == pytest.approx(9.0, abs=1e-3)
    assert width == pytest.approx(14.0, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("nopulse.txt", "0 PW rises"),
    ("unknown.txt", "unknown at 300.001 us"),
])
def test_whole_circuit_fails(name, message):
    with pytest.raises(pulse.MeasureError, match=message):
        views.whole_circuit(CASES / name, 1.8)


def test_cli_adds_the_logic_core(tmp_path, capsys):
    shutil.copy(CASES / "power.txt", tmp_path / "power.txt")
    shutil.copy(LOGIC / "known.txt", tmp_path / "logic.txt")
    assert views.main([str(tmp_path), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "power_uw = 9.9900" in out
    assert "whole_circuit_power_uw = 9.0000" in out
    assert "logic_edge_error_ns = 4.000" in out


def test_cli_fails_without_the_logic_file(tmp_path, capsys):
    shutil.copy(CASES / "power.txt", tmp_path / "power.txt")
    assert views.main([str(tmp_path), "--vdd", "1.8"]) == 1
    assert "logic.txt: no such file" in capsys.readouterr().err


RUN = CASES / "run"


def test_deck_text_writes_in_includes():
    text = views.deck_text(RUN / "deck.sp", root=RUN)
    assert "R2 mid 0 1k" in text
    assert f"{RUN} stands for" in text
    assert ".end\n" not in text and "* .include inc/a.spice" in text


def test_runner_runs_the_deck(tmp_path):
    (tmp_path / "cells.spice").write_text("* none\n")
    (tmp_path / "header.spice").write_text("* none\n")
    seconds = views.simulate([RUN / "deck.sp"], tmp_path, "cells.spice", "header.spice", root=RUN)
    assert set(seconds) == {"deck"} and seconds["deck"] >= 0
    assert "power_uw = 5" in (tmp_path / "deck.log").read_text()


def test_runner_fails_on_an_ngspice_error(tmp_path):
    (tmp_path / "cells.spice").write_text("* none\n")
    (tmp_path / "header.spice").write_text("* none\n")
    with pytest.raises(pulse.MeasureError, match="bad"):
        views.simulate([RUN / "deck.sp", RUN / "bad.sp"], tmp_path, "cells.spice", "header.spice", root=RUN)
