import pytest

import blocker_bench
from measure import MeasurementError


def test_the_deck_takes_the_corner_and_the_row(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    deck = blocker_bench.write_deck(tmp_path / "blocked", {"blocker_offset": -5e6, "blocker_amp": 0}, tmp_path / "top.spice")
    lines = deck.read_text().splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[:3] == [".include /corner/header.spice", ".include /corner/cells.spice", f".include {tmp_path / 'top.spice'}"]
    assert not any("../cells" in line for line in includes)
    assert lines[-2:] == [".param blocker_offset=-5000000", ".param blocker_amp=0"]


def test_the_deck_needs_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        blocker_bench.write_deck(tmp_path / "quiet", {}, tmp_path / "top.spice")
