# ---- test_shoal_wake.py: the wake-up runner's refusals ------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import shoal_wake  # noqa: E402


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    """The variables that signoff sets for a command bench, pointing at empty files."""
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    return tmp_path


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert shoal_wake.main(["benches/wake.sp", "0.4"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_deck_fails_before_any_run(signoff_env, capsys):
    assert shoal_wake.main(["benches/no_such_wake.sp", "0.4"]) == 1
    assert "no_such_wake.sp: no such deck" in capsys.readouterr().err
    assert not (signoff_env / "settled.sp").exists()


def test_deck_without_title_fails(signoff_env, capsys):
    deck = signoff_env / "untitled.sp"
    deck.write_text(".include parts.inc\n.end\n")
    assert shoal_wake.main([str(deck), "0.4"]) == 1
    assert "the first line must be the deck's title" in capsys.readouterr().err


def test_garbled_source_level_is_refused(signoff_env):
    with pytest.raises(SystemExit):
        shoal_wake.main(["benches/wake.sp", "0.4V"])
