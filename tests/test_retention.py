import pytest

from girsa import retention
from girsa.measure import MeasureError


def test_deck_sets_the_trial_supply_last(tmp_path):
    deck = retention.butterfly_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 0.3125)
    lines = deck.splitlines()
    assert lines[0].startswith("retention trial")
    assert "dc vq 0 $&stop $&step" in deck
    assert lines[-1] == ".end"
    assert lines[-2] == f".param vdd=0.312500 points={retention.POINTS}"


def test_search_stops_on_a_failed_simulation(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* no cell here\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        retention.retention(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)


def test_main_needs_the_signoff_variables(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert retention.main() == 2
    assert "drv_mv" not in capsys.readouterr().out


def test_main_refuses_a_garbled_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1,8")
    assert retention.main() == 2
