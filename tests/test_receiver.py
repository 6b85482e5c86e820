"""The receiver fit: the closed form of a ramp through a resistor into a two-segment capacitor,
against a numerical integration and against ngspice; the bracket, the jump, the interpolation, the
interval rule on C1 and C2 and the pin-level pick."""
from __future__ import annotations

import math
import subprocess

import numpy as np
import pytest

from conftest import case
from udtwin.char import receiver, receiver_pass
from udtwin.char.arcs import Arc
from udtwin.char.measure import Thresholds, crossing
from udtwin.char.plan import T0
from udtwin.char.spice import SpiceError, read_wrdata
from udtwin.char.view import kit_points

VDD = 1.8
TH = Thresholds(vdd=VDD)
RISE = receiver.Levels.of(TH, True)
FALL = receiver.Levels.of(TH, False)


def euler(level, c1, c2, r, ramp, mid, dt=2e-15):
    """The same node by forward Euler: a second calculation of the closed form."""
    t, u = 0.0, 0.0
    while u < level:
        source = min(t / ramp, 1.0)
        u += dt * (source - u) / (r * (c1 if u < mid else c2))
        t += dt
    return t


# closed form

@pytest.mark.parametrize("level", [0.2, 0.5, 0.8])
@pytest.mark.parametrize("c1, c2, r", [(2e-15, 3e-15, 1e5), (6e-15, 1.5e-15, 2e4), (4e-15, 4e-15, 5e5)])
def test_crossing_time_against_euler(level, c1, c2, r):
    ramp = 300e-12
    assert receiver.crossing_time(level, c1, c2, r, ramp, 0.5) == pytest.approx(euler(level, c1, c2, r, ramp, 0.5),
                                                                                rel=2e-4)


def test_crossing_time_grows_with_capacitance_across_the_ramp_end():
    times = [receiver.crossing_time(0.5, c, c, 37e3, 1.25e-9, 0.5) for c in np.logspace(-20, -12, 40)]
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert times[0] == pytest.approx(0.625e-9, rel=1e-6)


def test_levels_of_each_edge():
    assert (RISE.near, RISE.mid, RISE.far) == pytest.approx((0.2, 0.5, 0.8))
    assert (FALL.near, FALL.mid, FALL.far) == pytest.approx((0.2, 0.5, 0.8))
    odd = receiver.Levels.of(Thresholds(vdd=VDD, slew_lower_pct=10, slew_upper_pct=90, input_pct=40), False)
    assert (odd.near, odd.mid, odd.far) == pytest.approx((0.1, 0.6, 0.9))


def test_fit_returns_the_pair_that_made_the_times():
    ramp, r = 400e-12, 8e4
    t50 = receiver.crossing_time(0.5, 2e-15, 3.5e-15, r, ramp, 0.5)
    slew = receiver.transition(RISE, 2e-15, 3.5e-15, r, ramp)
    assert receiver.fit(t50, slew, r, ramp, RISE) == pytest.approx((2e-15, 3.5e-15), rel=1e-6)


def test_fit_refuses_a_pin_ahead_of_its_source_or_too_sharp():
    with pytest.raises(receiver.FitError):
        receiver.fit(0.4 * 400e-12, 300e-12, 8e4, 400e-12, RISE)
    t50 = receiver.crossing_time(0.5, 2e-15, 2e-15, 8e4, 400e-12, 0.5)
    with pytest.raises(receiver.FitError):
        receiver.fit(t50, 1e-13, 8e4, 400e-12, RISE)


def test_resistor_gives_the_asked_transition():
    r = receiver.resistor(RISE, 2e-15, 3e-15, 200e-12, 300e-12)
    assert receiver.transition(RISE, 2e-15, 3e-15, r, 200e-12) == pytest.approx(300e-12, rel=1e-6)


# the closed form against ngspice: a second simulation

def simulate(tmp_path, c_lin, c_lo, c_hi, ohm, ramp):
    t1 = T0 + ramp
    stop = t1 + 12 * ohm * max(c_lin, c_lo, c_hi)
    deck = case("spice/reference_driver.sp", t0=f"{T0:.6e}", t1=f"{t1:.6e}", ohm=f"{ohm:.6e}", c_lin=f"{c_lin:.6e}",
                c_lo=f"{c_lo:.6e}", c_hi=f"{c_hi:.6e}", step=f"{ramp / 400:.4e}", stop=f"{stop:.4e}")
    (tmp_path / "reference_driver.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "reference_driver.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    return read_wrdata(tmp_path / "reference_driver.txt")


def fitted(w, node, ohm, ramp):
    t, v = w["time"], w[f"v({node})"]
    t20, t50, t80 = (crossing(t, v, share * VDD, True) for share in (0.2, 0.5, 0.8))
    return receiver.fit(t50 - T0, t80 - t20, ohm, ramp, RISE)


def test_known_capacitors_fit_back_to_themselves_in_ngspice(tmp_path):
    ramp, ohm = 250e-12, 6e4
    w = simulate(tmp_path, 5e-15, 3e-15, 6e-15, ohm, ramp)
    assert fitted(w, "lin", ohm, ramp) == pytest.approx((5e-15, 5e-15), rel=0.005)
    assert fitted(w, "seg", ohm, ramp) == pytest.approx((3e-15, 6e-15), rel=0.005)


def test_swapped_segments_do_not_fit_to_the_pair(tmp_path):
    ramp, ohm = 250e-12, 6e4
    w = simulate(tmp_path, 5e-15, 6e-15, 3e-15, ohm, ramp)
    c1, c2 = fitted(w, "seg", ohm, ramp)
    assert (c1, c2) == pytest.approx((6e-15, 3e-15), rel=0.005)
    assert abs(c1 - 3e-15) > 0.005 * 3e-15 and abs(c2 - 6e-15) > 0.005 * 6e-15


# the copies of a point

def copy(ohm, transition, c1, c2, turned=False):
    return {"ohm": ohm, "transition": transition, "c1": c1, "c2": c2, "turned": turned, "t50": 0.0}


def test_settle_interpolates_in_transition_between_the_bracketing_copies():
    a, b = copy(1e4, 80e-12, 2e-15, 3e-15), copy(2e4, 125e-12, 2.2e-15, 3.6e-15)
    for copies in ([a, b], [b, a]):
        got = receiver.settle(copies, 100e-12)
        assert got["jump"] is None
        assert (got["c1"], got["c2"]) == pytest.approx((2e-15 + 0.2e-15 * 20 / 45, 3e-15 + 0.6e-15 * 20 / 45))


def test_bracket_just_inside_and_just_outside():
    a, b = copy(1e4, 80e-12, 2e-15, 3e-15), copy(2e4, 125e-12, 2.2e-15, 3.6e-15)
    assert receiver.settle([a, b], 125e-12 * (1 - 1e-9))["c2"] == pytest.approx(3.6e-15)
    assert receiver.settle([a, b], 80e-12 * (1 + 1e-9))["c2"] == pytest.approx(3e-15)
    with pytest.raises(receiver.FitError, match="long side"):
        receiver.settle([a, b], 125e-12 * (1 + 1e-6))
    with pytest.raises(receiver.FitError, match="short side"):
        receiver.settle([a, b], 80e-12 * (1 - 1e-6))


def test_a_repeated_resistor_counts_once():
    a, b = copy(1e4, 80e-12, 2e-15, 3e-15), copy(2e4, 125e-12, 2.2e-15, 3.6e-15)
    again = copy(2e4 * (1 + 0.5e-3), 124.99e-12, 2.2e-15, 3.6e-15)
    assert receiver.settle([a, b, again], 100e-12, final=True)["c2"] == pytest.approx(3e-15 + 0.6e-15 * 20 / 45)
    apart = copy(2e4 * (1 + 2e-3), 124.99e-12, 2.2e-15, 3.6e-15)
    with pytest.raises(receiver.FitError, match="does not grow"):
        receiver.settle([a, b, apart], 100e-12, final=True)


def test_settle_refuses_copies_whose_transition_falls_with_the_resistor():
    with pytest.raises(receiver.FitError, match="does not grow"):
        receiver.settle([copy(1e4, 130e-12, 2e-15, 3e-15), copy(2e4, 120e-12, 2e-15, 3e-15)], 125e-12)


def test_no_interpolation_across_a_jump_the_nearest_copy_gives_the_pair():
    low, high = copy(2.65e5, 992e-12, 1.8e-15, 2.1e-15), copy(2.75e5, 1259e-12, 1.8e-15, 3.5e-15, turned=True)
    near_low = receiver.settle([low, high], 1100e-12)
    assert near_low["jump"] == {"from": 992e-12, "to": 1259e-12}
    assert near_low["c2"] == 2.1e-15
    assert receiver.settle([high, low], 1200e-12)["c2"] == 3.5e-15


def test_after_the_rerun_a_turn_is_a_jump_only_past_the_elasticity():
    # elasticity ln(T_b / T_a) / ln(R_b / R_a) of the two neighbours, each side of 1.5
    low = copy(1e5, 100e-12, 2e-15, 2e-15)
    for growth, jump in ((1.2 ** 1.49, False), (1.2 ** 1.51, True)):
        high = copy(1.2e5, 100e-12 * growth, 2e-15, 3e-15, turned=True)
        got = receiver.settle([low, high], 101e-12, final=True)
        assert bool(got["jump"]) == jump
        assert bool(receiver.settle([high, low], 101e-12)["jump"])   # before the rerun, a turn is a jump


def test_four_copies_use_the_neighbours_that_bracket():
    copies = [copy(1e4, 80e-12, 2e-15, 3e-15), copy(4e4, 200e-12, 2e-15, 5e-15),
              copy(2e4, 110e-12, 2e-15, 3.2e-15), copy(3e4, 150e-12, 2e-15, 4e-15, turned=True)]
    got = receiver.settle(copies, 105e-12)
    assert got["c2"] == pytest.approx(3e-15 + 0.2e-15 * 25 / 30)


def test_interpolate_needs_two_bracketing_copies():
    with pytest.raises(receiver.FitError):
        receiver.interpolate([(1e-10, 1, 1)], 1e-10)
    with pytest.raises(receiver.FitError):
        receiver.interpolate([(1e-10, 1, 1), (2e-10, 2, 2)], 3e-10)


def test_turned_sees_a_bump_and_not_a_shelf():
    t = np.linspace(0, 1, 1001)
    shelf = 1.8 * (1 - t) + 0.0 * t
    shelf[400:500] = shelf[400]
    bump = shelf.copy()
    bump[450:470] += 0.01
    assert not receiver.turned(t, shelf, 0.0, 1.0, False, 0.0009)
    assert receiver.turned(t, bump, 0.0, 1.0, False, 0.0009)
    assert not receiver.turned(t, bump, 0.0, 0.4, False, 0.0009)
    assert receiver.turned(t, -bump, 0.0, 1.0, True, 0.0009)


# measured copies from a wrdata file

def point(pin="A", rising=True):
    return {"pin": pin, "in_rise": rising, "ohms": {"a": 6e4, "b": 9e4}, "ramp": 250e-12}


def test_measure_fits_each_copy_of_a_point(tmp_path):
    ramp = 250e-12
    rows = []
    t = np.linspace(0, 3e-9, 6001)
    waves = {}
    for copy_name, ohm in (("a", 6e4), ("b", 9e4)):
        u = np.zeros_like(t)
        for k in range(1, t.size):
            source = min(max(t[k - 1] - T0, 0) / ramp, 1.0)
            c = 2e-15 if u[k - 1] < 0.5 else 3e-15
            u[k] = u[k - 1] + (t[k] - t[k - 1]) * (source - u[k - 1]) / (ohm * c)
        waves[copy_name] = u * VDD
    path = tmp_path / "r.txt"
    path.write_text("time v(a_a) v(b_a)\n" + "\n".join(f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in
                                                      zip(t, waves["a"], waves["b"])))
    got = receiver.measure(read_wrdata(path), point(), TH)["copies"]
    for one in got:
        assert (one["c1"], one["c2"]) == pytest.approx((2e-15, 3e-15), rel=0.01)
        assert not one["turned"]
    assert got[1]["transition"] > got[0]["transition"]


def test_measure_fails_on_a_missing_or_garbled_copy(tmp_path, monkeypatch):
    path = tmp_path / "r.txt"
    path.write_text("time v(a_a)\n0 0\n1e-9 1.8\n2e-9 1.8\n")
    with pytest.raises(KeyError):
        receiver.measure(read_wrdata(path), point(), TH)
    # in a pass, the point fails with the column named
    assert "no column" in pass_point(tmp_path, monkeypatch, path.read_text())
    assert "unreadable wrdata" in pass_point(tmp_path, monkeypatch, "time v(a_a) v(b_a)\n0 0 0\n1e-9 x 1.8\n")
    path.write_text("time v(a_a) v(b_a)\n0 0 0\n1e-9 x 1.8\n")
    with pytest.raises(SpiceError):
        read_wrdata(path)
    with pytest.raises(SpiceError):
        read_wrdata(tmp_path / "missing.txt")


def pass_point(tmp_path, monkeypatch, wrdata: str) -> str:
    """What a receiver pass records for one point whose wrdata is given: ngspice is replaced by a
    stand-in that writes the file and prints the point's marker."""
    import udtwin.char.run as run_module

    class View:
        inputs, out, controls, th = ["A"], "Y", [], TH

    def fake_run(deck, folder, name, on_marker):
        (folder / "r0.txt").write_text(wrdata)
        on_marker("UDTWIN_RECEIVER", "0", "")
        return "", 0.0, [("UDTWIN_RECEIVER", "0")]

    monkeypatch.setattr(receiver_pass.spice, "render", lambda *a, **k: "")
    monkeypatch.setattr(receiver_pass.spice, "run", fake_run)
    monkeypatch.setattr(run_module, "deck_common", lambda *a, **k: {})
    pt = {**point(), "id": "0", "file": "r0.txt", "pwl": {}}
    got = receiver_pass.run_points(None, View(), [pt], tmp_path, "receiver_0", {"root": tmp_path, "keep": False},
                                   receiver_pass.Pass())
    return got["0"]


# the receiver grid

def test_bilinear_off_the_grid_in_both_axes_and_the_last_interval():
    xs, ys = [0.1, 0.2, 0.4], [1.0, 2.0, 4.0]
    table = [[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [4.0, 9.0, 13.0]]
    assert receiver.bilinear(xs, ys, table, 0.3, 3.0) == pytest.approx((5 + 11 + 9 + 13) / 4)
    assert receiver.bilinear(xs, ys, table, 0.15, 1.5) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert receiver.bilinear(xs, ys, table, 0.4, 4.0) == 13.0
    with pytest.raises(receiver.FitError):
        receiver.bilinear(xs, ys, table, 0.5, 1.0)


def test_kit_points_are_the_even_positions_of_a_refined_axis():
    assert kit_points([1, 1.5, 2, 3, 4]) == [1, 2, 4]
    with pytest.raises(ValueError):
        kit_points([1, 2, 3, 4])


class View:
    """The little of a cell view the receiver rule and the pin pick read."""

    def __init__(self, arcs, inputs):
        self.arcs = arcs
        self.inputs = inputs


def curved(slews, loads, bend):
    """A C table whose corners all differ and whose middle slew bulges by `bend` pF."""
    table = [[0.002 + 0.0001 * i + 0.00003 * j for j in range(len(loads))] for i in range(len(slews))]
    for j in range(len(loads)):
        table[1][j] += bend
    return table


def worst_share(slews, loads, table):
    """The largest estimate over its bound (5 %, no floor) along the slew axis, over the columns."""
    from udtwin.char import grid
    return max(max(grid.shares(slews, [row[j] for row in table], floor=0.0)) for j in range(len(loads)))


def bend_for(share, slews, loads):
    lo, hi = 0.0, 0.001
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if worst_share(slews, loads, curved(slews, loads, mid)) < share else (lo, mid)
    return lo


def test_interval_rule_on_c1_and_c2_each_side_of_the_share():
    slews, loads = [0.01, 0.02, 0.03], [0.001, 0.002, 0.004]
    for name in receiver_pass.NAMES:
        other = [n for n in receiver_pass.NAMES if n != name][0]
        for share, flagged in ((0.79, False), (0.81, True)):
            entry = {"slews": slews, "loads": loads, name: curved(slews, loads, bend_for(share, slews, loads)),
                     other: curved(slews, loads, 0.0)}
            flags = receiver_pass.flagged(entry, "A-Y", "rise")
            assert bool([f for f in flags if f.axis == "index_1"]) == flagged, (name, share)
            assert not [f for f in flags if f.axis == "index_2"]


def test_pin_pick_takes_the_arc_with_the_larger_c1_plus_c2_in_both_orders():
    arcs = [Arc("S", "Y", "negative_unate", side=(("A0", 0), ("A1", 1))),
            Arc("S", "Y", "positive_unate", side=(("A0", 1), ("A1", 0)))]
    slews, loads = [0.01, 0.1], [0.001, 0.01]

    def entry(c):
        return {"slews": slews, "loads": loads, "receiver_capacitance1": [[c, 9.0], [c, 9.0]],
                "receiver_capacitance2": [[c, 9.0], [c, 9.0]], "jumps": []}

    # S rises: the negative_unate arc's output falls, the positive_unate arc's output rises
    for big, small in ((0, 1), (1, 0)):
        tables = {(big, "fall" if big == 0 else "rise"): entry(0.004), (small, "fall" if small == 0 else "rise"): entry(0.003),
                  (0, "rise"): entry(0.002), (1, "fall"): entry(0.002)}
        pick = receiver_pass.pin_pick(View(arcs, ["S"]), slews, tables)["S"]["rise"]
        assert pick["arc"] == arcs[big].key and pick["c1"] == [0.004, 0.004] and pick["load"] == 0.001


def test_input_edge_of_each_arc_kind():
    assert receiver_pass.input_edge(Arc("A", "Y", "negative_unate"), "rise") == "fall"
    assert receiver_pass.input_edge(Arc("A", "Y", "positive_unate"), "rise") == "rise"
    assert receiver_pass.input_edge(Arc("TE_B", "Z", "positive_unate", "three_state_disable"), "fall") == "rise"
    assert receiver_pass.input_edge(Arc("TE_B", "Z", "negative_unate", "three_state_enable"), "rise") == "fall"


def test_the_closed_form_reaches_below_a_microsecond_for_the_widest_pins():
    r = receiver.resistor(FALL, 2e-15, 3.5e-15, 0.94e-9, 2.2e-9)
    assert 1e5 < r < 1e6 and math.isfinite(r)
