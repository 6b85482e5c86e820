"""Receiver replay: the gate itself, and that it catches a receiver model off by a
factor of 2, with its edges swapped, or with its segments swapped (each made here, in the test,
from the written values; nothing in the product is switched). Reads build/lib/tt."""
from pathlib import Path

import pytest

from udtwin.verify import replay

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def lib(kit):
    p = BUILD / "lib" / "tt" / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"
    assert p.is_file(), f"no {p}: run the main job first"
    return p


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_replay_passes_and_catches_wrong_receivers(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = replay.run(kit, "tt", lib(kit), ROOT, BUILD)
    assert [o.edge for o in out] == ["rise", "fall"]
    assert all(o.ok for o in out), [o.item().line() for o in out]
    rcv = replay.pin_receiver(lib(kit), f"sky130_fd_sc_{kit}__inv_8", "A")
    for o in out:
        other = "fall" if o.edge == "rise" else "rise"
        wrong = {
            "x2": (2 * o.c1, 2 * o.c2),
            "edges swapped": (replay.lookup(rcv[f"receiver_capacitance1_{other}"], o.slew_rcv),
                              replay.lookup(rcv[f"receiver_capacitance2_{other}"], o.slew_rcv)),
            "segments swapped": (o.c2, o.c1),
        }
        # swapped segments are a different receiver only where C1 and C2 differ (hd inv_8 A rise:
        # 17.89 and 18.05 fF, whose swap moves the driver delay 1.2 ps)
        if abs(o.c1 - o.c2) < 0.1 * max(o.c1, o.c2):
            del wrong["segments swapped"]
        for what, (c1, c2) in wrong.items():
            d, s = replay._simulate(kit, "tt", ROOT, BUILD, tmp_path, f"w_{o.edge}", o.edge, o.slew_in, False, c1, c2)
            bad = replay.Outcome(kit, o.edge, o.slew_in, o.slew_rcv, c1, c2, o.real, (d, s))
            assert not bad.ok, f"{what} not caught: {bad.item().line()}"
    assert any(abs(o.c1 - o.c2) >= 0.1 * max(o.c1, o.c2) for o in out), "no edge whose segments differ"


def test_limits_just_past_and_inside():
    mk = lambda d, s: replay.Outcome("hd", "rise", 0.1, 0.1, 0.01, 0.01, (0.100, 0.030), (d, s))  # noqa: E731
    assert mk(0.1049, 0.030).ok and not mk(0.1051, 0.030).ok          # 5 % of 100 ps
    assert mk(0.100, 0.0319).ok and not mk(0.100, 0.0321).ok           # 2 ps floor above 5 % of 30 ps
    assert mk(0.0951, 0.030).ok and not mk(0.0949, 0.030).ok           # both signs
    assert mk(0.100, 0.0281).ok and not mk(0.100, 0.0279).ok


def test_lookup_off_grid_in_last_interval_and_outside():
    t = ([0.01, 0.1, 1.0], [1.0, 2.0, 5.0])
    assert replay.lookup(t, 0.55) == pytest.approx(3.5)               # last interval, off grid
    assert replay.lookup(t, 0.055) == pytest.approx(1.5)
    with pytest.raises(replay.ReplayError):
        replay.lookup(t, 1.5)
    with pytest.raises(replay.ReplayError):
        replay.lookup(t, 0.001)


def test_pin_receiver_missing_or_garbled(tmp_path):
    text = lib("hd").read_text()
    p = tmp_path / "x.lib"
    at = text.index('cell ("sky130_fd_sc_hd__inv_8")')
    p.write_text(text[:at] + text[at:].replace("receiver_capacitance2_fall", "receiver_capacitance9_fall", 1))
    with pytest.raises(replay.ReplayError):
        replay.pin_receiver(p, "sky130_fd_sc_hd__inv_8", "A")
    with pytest.raises(replay.ReplayError):
        replay.pin_receiver(tmp_path / "missing.lib", "sky130_fd_sc_hd__inv_8", "A")
    with pytest.raises(replay.ReplayError):
        replay.pin_receiver(lib("hd"), "sky130_fd_sc_hd__nocell_1", "A")
