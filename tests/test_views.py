from pathlib import Path

import pytest

from ingcap import pulse, views

CASES = Path(__file__).parent / "cases" / "views"
EXPECT = {(0, 1): -0.25, (0, 2): 0.25}


def test_known_difference():
    records, difference = views.compare(CASES, 1.8, EXPECT)
    assert records["gates"][0, 1]["width"] == pytest.approx(4.0, abs=1e-3)
    assert records["cosim"][0, 2]["width"] == pytest.approx(23.99, abs=1e-3)
    assert difference == pytest.approx(0.2, abs=1e-3)


def test_difference_keeps_its_worst_in_either_order():
    _, difference = views.compare(CASES, 1.8, {(0, 2): 0.25, (0, 1): -0.25})
    assert difference == pytest.approx(0.2, abs=1e-3)


def test_cosim_view_without_the_unknown_flag_fails():
    with pytest.raises(pulse.MeasureError, match="columns"):
        views.compare(CASES / "nounknown", 1.8, EXPECT)


def test_missing_folder_fails(capsys):
    assert views.main([str(CASES / "absent"), "--vdd", "1.8", "--frame", "1=-0.25"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_cli_prints_the_difference(capsys):
    assert views.main([str(CASES), "--vdd", "1.8", "--frame", "1=-0.25", "--frame", "2=0.25"]) == 0
    assert "view_difference_pct_fs = 0.2000" in capsys.readouterr().out


def test_frame_without_a_pulse_gives_no_difference(capsys):
    records, difference = views.compare(CASES / "nopulse", 1.8, EXPECT)
    assert difference is None
    assert records["gates"][0, 1]["count"] == 0
    assert views.main([str(CASES / "nopulse"), "--vdd", "1.8", "--frame", "1=-0.25", "--frame", "2=0.25"]) == 0
    out = capsys.readouterr().out
    assert "view_difference_pct_fs" not in out
    assert "gates_frame1_pulses = 0" in out


RUN = CASES / "run"


def test_deck_text_writes_in_includes():
    text = views.deck_text(RUN / "deck.sp", root=RUN)
    assert "R2 mid 0 1k" in text
    assert f"{RUN} stands for" in text
    assert ".end\n" not in text and "* .include inc/a.spice" in text


def test_runner_reads_the_gate_deck(tmp_path):
    (tmp_path / "cells.spice").write_text("* none\n")
    (tmp_path / "header.spice").write_text("* none\n")
    logs = views.simulate([RUN / "deck.sp"], tmp_path, "cells.spice", "header.spice", root=RUN)
    found = views.figures(logs[0])
    assert float(found["power_uw"]) == pytest.approx(5e5)


def test_runner_fails_on_an_ngspice_error(tmp_path):
    (tmp_path / "cells.spice").write_text("* none\n")
    (tmp_path / "header.spice").write_text("* none\n")
    with pytest.raises(pulse.MeasureError, match="bad"):
        views.simulate([RUN / "deck.sp", RUN / "bad.sp"], tmp_path, "cells.spice", "header.spice", root=RUN)
