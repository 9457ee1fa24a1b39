"""Tests of the shared results of identical runs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from almeye import runcache  # noqa: E402

DECK = """* rc step
.include "{part}"
vin in 0 pulse(0 1 10p 5p 5p 1n 2n)
xrc in out rc
.control
tran 1p 200p
wrdata wave.dat v(out)
meas tran late find v(out) at=150p
.endc
.end
"""
PART = ".subckt rc a b\nr1 a b {ohms}\nc1 b 0 10f\n.ends\n"


def deck(tmp_path, ohms):
    part = tmp_path / "rc.spice"
    part.write_text(PART.format(ohms=ohms))
    return DECK.format(part=part)


def test_identical_run_is_copied(tmp_path, monkeypatch):
    monkeypatch.setenv("ALMEYE_RUN_CACHE", str(tmp_path / "cache"))
    log, _, copied = runcache.run(deck(tmp_path, 1000), tmp_path / "first", "step")
    assert not copied
    again, cpu, copied = runcache.run(deck(tmp_path, 1000), tmp_path / "second", "other")
    assert copied and cpu == 0.0 and again == log
    assert (tmp_path / "second" / "other.log").read_text() == log
    assert (tmp_path / "second" / "wave.dat").read_text() == (tmp_path / "first" / "wave.dat").read_text()


def test_changed_include_runs_again(tmp_path, monkeypatch):
    monkeypatch.setenv("ALMEYE_RUN_CACHE", str(tmp_path / "cache"))
    first, _, _ = runcache.run(deck(tmp_path, 1000), tmp_path / "first", "step")
    second, _, copied = runcache.run(deck(tmp_path, 2000), tmp_path / "second", "step")
    assert not copied
    assert runcache.key(deck(tmp_path, 2000), tmp_path) != runcache.key(deck(tmp_path, 1000), tmp_path)
    late = [line for line in (first, second) for line in line.splitlines() if line.startswith("late")]
    assert len(late) == 2 and late[0] != late[1]


def test_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("ALMEYE_RUN_CACHE", str(tmp_path / "cache"))
    with pytest.raises(runcache.CacheError):
        runcache.run(DECK.format(part=tmp_path / "absent.spice"), tmp_path / "run", "step")


def test_unused_subcircuits_and_comments_leave_the_key(tmp_path):
    base = deck(tmp_path, 1000)
    extra = tmp_path / "extra.spice"
    extra.write_text("* another bench's cells\n.subckt spare a b\nr1 a b 5\n.ends\n")
    padded = base.replace(".control", f'.include "{extra}"\n* a note\n.control')
    assert runcache.key(padded, tmp_path) == runcache.key(base, tmp_path)
    used = padded.replace("xrc in out rc", "xrc in out rc\nxspare in 0 spare")
    assert runcache.key(used, tmp_path) != runcache.key(base, tmp_path)


def test_changed_model_file_changes_the_key(tmp_path):
    models = tmp_path / "devices.pm"
    models.write_text(".model nch nmos level=1 vto=0.3\n")
    text = deck(tmp_path, 1000).replace("* rc step\n", f"* rc step\n.include {models}\n")
    before = runcache.key(text, tmp_path)
    models.write_text(".model nch nmos level=1 vto=0.4\n")
    assert runcache.key(text, tmp_path) != before
