import pytest

from nenfold import spice


def test_seed_replaces_the_signoff_seed(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.option seed=1 reltol=1e-4\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = spice.header(seed=7)
    assert ".option seed=7 reltol=1e-4" in text
    assert "seed=1" not in text
    assert spice.header().strip() == f'.include "{header}"'


def test_header_without_a_seed_option_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(spice.SimulationError):
        spice.header(seed=3)


def test_standalone_header_takes_the_corner_and_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = spice.header("ss", seed=4)
    assert "7nm_SS.pm" in text and ".temp 125" in text and ".option seed=4" in text
    assert ".param vdd=0.665" in text
