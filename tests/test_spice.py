"""Tests of udtwin.spice: model lines of the PDK on this machine, wrdata reading and tiny ngspice runs."""
from __future__ import annotations

import os
from pathlib import Path

import numpy as np
import pytest
from conftest import case

from udtwin.char import spice
from udtwin.char.spice import SpiceError, model_lines, read_wrdata

DIVIDER = case("spice/divider.sp")


def _need_pdk():
    lib = spice.COMBINED / "sky130.lib.spice"
    if not lib.is_file():
        pytest.fail(f"no device models at {lib}: set PDK_ROOT to the sky130 PDK")


# model_lines


def test_model_lines_tt_are_params_and_absolute_includes_that_exist():
    _need_pdk()
    lines = model_lines("tt")
    params = [l for l in lines if l.startswith(".param")]
    includes = [l for l in lines if l.startswith(".include")]
    assert params and includes and len(params) + len(includes) == len(lines)
    for l in includes:
        p = Path(l.split(None, 1)[1])
        assert p.is_absolute() and p.is_file(), l
    assert any(l.endswith("parameters_fet_tt.spice") for l in includes)


def test_model_lines_unknown_section_raises():
    _need_pdk()
    with pytest.raises(SpiceError, match="nokit"):
        model_lines("nokit")


# read_wrdata


def test_read_wrdata_reads_columns_by_lowercase_name(tmp_path):
    f = tmp_path / "p0.txt"
    f.write_text(" time v(A) i(vload_y)\n 0 0 1e-6\n 1e-12 0.5 2e-6\n 2e-12 1.0 3e-6\n")
    w = read_wrdata(f)
    assert sorted(w) == ["i(vload_y)", "time", "v(a)"]
    np.testing.assert_allclose(w["v(a)"], [0, 0.5, 1.0])


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        read_wrdata(tmp_path / "nocell_1.txt")


def test_read_wrdata_garbled_number_raises(tmp_path):
    f = tmp_path / "p0.txt"
    f.write_text(" time v(a)\n 0 0\n 1e-12 0.5x\n 2e-12 1.0\n")
    with pytest.raises(SpiceError, match="unreadable"):
        read_wrdata(f)


def test_read_wrdata_header_column_mismatch_raises(tmp_path):
    f = tmp_path / "p0.txt"
    f.write_text(" time v(a) v(y)\n 0 0\n 1e-12 0.5\n 2e-12 1.0\n")
    with pytest.raises(SpiceError, match="columns"):
        read_wrdata(f)
    f.write_text(" time\n 0 0\n 1e-12 0.5\n 2e-12 1.0\n")
    with pytest.raises(SpiceError, match="columns"):
        read_wrdata(f)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_ragged_or_short_or_empty_raises(tmp_path):
    f = tmp_path / "p0.txt"
    f.write_text(" time v(a)\n 0 0\n 1e-12\n 2e-12 1.0\n")
    with pytest.raises(SpiceError):
        read_wrdata(f)
    f.write_text(" time v(a)\n 0 0\n 1e-12 1.0\n")       # two rows: too few to measure
    with pytest.raises(SpiceError):
        read_wrdata(f)
    f.write_text("")
    with pytest.raises(SpiceError):
        read_wrdata(f)


# run


def test_run_calls_back_with_each_marker(tmp_path):
    got = []
    text, secs, seen = spice.run(DIVIDER, tmp_path, "divider", lambda *a: got.append(a))
    assert got == [("UDTWIN_POINT", "0", "")]
    assert seen == [("UDTWIN_POINT", "0")]
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert "UDTWIN_POINT 0" in (tmp_path / "divider.log").read_text()
    assert secs >= 0


@pytest.mark.parametrize("bad", ["x1 a b nocell_1", "y1 a b nocell_1"], ids=["unknown-subckt", "unknown-element"])
def test_run_error_deck_raises_naming_deck_and_log(tmp_path, bad):
    deck = DIVIDER.replace("r2 b 0 1k\n", f"r2 b 0 1k\n{bad}\n")
    with pytest.raises(SpiceError) as e:
        spice.run(deck, tmp_path, "bad", lambda *a: None)
    msg = str(e.value)
    assert str(tmp_path / "bad.sp") in msg and str(tmp_path / "bad.log") in msg


def test_run_silent_past_the_hang_guard_raises(tmp_path, monkeypatch):
    # a stand-in ngspice that prints nothing for 1.5 s, against a guard of 0.2 s
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    fake = bin_ / "ngspice"
    fake.write_text("#!/bin/sh\nsleep 1.5\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}:{os.environ['PATH']}")
    monkeypatch.setattr(spice, "HANG_GUARD_S", 0.2)
    with pytest.raises(SpiceError, match="hung"):
        spice.run(DIVIDER, tmp_path / "run", "silent")
