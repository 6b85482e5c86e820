"""Every table interpolation of the project, off the grid in both axes and in the last interval,
on tables whose corners all differ: checks.Table.between (NLDM and power tables, both axis
orders) and replay.lookup (the pin-level receiver capacitance by slew)."""
from __future__ import annotations

import pytest

from udtwin import checks, replay

SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.1]


def plane(s: float, c: float) -> float:
    # bilinear with a cross term, so every corner of every cell differs and no axis is separable
    return 0.02 + 0.3 * s + 4.0 * c + 7.0 * s * c


def render(values_by_slew: bool, slew_var: str = checks.SLEW) -> str:
    first, second = (SLEWS, LOADS) if values_by_slew else (LOADS, SLEWS)
    var1, var2 = (slew_var, checks.LOAD) if values_by_slew else (checks.LOAD, slew_var)
    rows = []
    for a in first:
        rows.append('"' + ", ".join(f"{(plane(a, b) if values_by_slew else plane(b, a)):.9g}" for b in second) + '"')
    return f'''library (x) {{
  lu_table_template (t) {{
    variable_1 : {var1};
    variable_2 : {var2};
    index_1 ("{", ".join(map(str, first))}");
    index_2 ("{", ".join(map(str, second))}");
  }}
  cell_rise (t) {{
    values ({", ".join(rows)});
  }}
}}
'''


def table(tmp_path, values_by_slew=True, slew_var=checks.SLEW) -> checks.Table:
    p = tmp_path / "t.lib"
    p.write_text(render(values_by_slew, slew_var))
    lib = checks.load_library(p)
    assert lib.error is None, lib.error
    return checks.Table(lib.root.sub("cell_rise")[0], checks._templates(lib.root, "lu_table_template"), slew_var)


@pytest.mark.parametrize("values_by_slew", [True, False])
@pytest.mark.parametrize("slew,load", [
    (0.03, 0.001),      # first interval of both axes
    (0.12, 0.004),      # a middle interval of both axes
    (1.1, 0.07),        # last interval of both axes
    (0.05, 0.07),       # on a slew point, last load interval
    (1.1, 0.002),       # last slew interval, on a load point
])
def test_between_is_exact_on_a_bilinear_table(tmp_path, values_by_slew, slew, load):
    assert table(tmp_path, values_by_slew).between(slew, load) == pytest.approx(plane(slew, load), rel=1e-7)


def test_between_by_hand_in_the_last_interval(tmp_path):
    # corners of the last cell: (0.2, 0.01) (0.2, 0.1) (1.5, 0.01) (1.5, 0.1), all different
    t = table(tmp_path)
    corners = [t.at(s, c) for s in (0.2, 1.5) for c in (0.01, 0.1)]
    assert len(set(corners)) == 4
    u, w = (1.1 - 0.2) / 1.3, (0.07 - 0.01) / 0.09
    hand = (1 - u) * (1 - w) * corners[0] + (1 - u) * w * corners[1] + u * (1 - w) * corners[2] + u * w * corners[3]
    assert t.between(1.1, 0.07) == pytest.approx(hand, rel=1e-12)
    # an axis swapped would give another figure
    assert abs(t.between(1.1, 0.07) - plane(0.07, 1.1)) > 0.1


def test_between_on_the_ends_of_the_axes(tmp_path):
    t = table(tmp_path)
    assert t.between(SLEWS[-1], LOADS[-1]) == pytest.approx(plane(1.5, 0.1), rel=1e-7)
    assert t.between(SLEWS[0], LOADS[0]) == pytest.approx(plane(0.01, 0.0005), rel=1e-7)


@pytest.mark.parametrize("slew,load", [(1.5001, 0.01), (0.0099, 0.01), (0.2, 0.1001), (0.2, 0.00049)])
def test_between_refuses_a_point_just_outside_the_axes(tmp_path, slew, load):
    with pytest.raises(checks.CheckError, match="outside"):
        table(tmp_path).between(slew, load)


def test_power_table_reads_its_own_slew_variable(tmp_path):
    t = table(tmp_path, slew_var=checks.POWER_SLEW)
    assert t.between(0.12, 0.004) == pytest.approx(plane(0.12, 0.004), rel=1e-7)
    lib = checks.load_library(tmp_path / "t.lib")
    with pytest.raises(checks.CheckError, match="variables"):
        checks.Table(lib.root.sub("cell_rise")[0], checks._templates(lib.root, "lu_table_template"))


def test_axis_that_does_not_increase_fails(tmp_path):
    p = tmp_path / "t.lib"
    p.write_text(render(True).replace('index_1 ("0.01, 0.05, 0.2, 1.5")', 'index_1 ("0.01, 0.2, 0.05, 1.5")'))
    lib = checks.load_library(p)
    with pytest.raises(checks.CheckError, match="strictly increase"):
        checks.Table(lib.root.sub("cell_rise")[0], checks._templates(lib.root, "lu_table_template"))


# replay.lookup: linear in the slew axis

RC_SLEWS = [0.01, 0.05, 0.2, 1.5]
RC_VALUES = [1.0e-3, 1.3e-3, 1.45e-3, 1.9e-3]      # every step differs


@pytest.mark.parametrize("slew,want", [
    (0.03, 1.0e-3 + 0.5 * 0.3e-3),                 # first interval
    (0.125, 1.3e-3 + 0.5 * 0.15e-3),               # middle interval
    (1.2, 1.45e-3 + (1.0 / 1.3) * 0.45e-3),        # last interval
    (1.5, 1.9e-3), (0.01, 1.0e-3),
])
def test_replay_lookup_off_the_grid(slew, want):
    assert replay.lookup((RC_SLEWS, RC_VALUES), slew) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("slew", [1.5001, 0.0099])
def test_replay_lookup_refuses_just_outside(slew):
    with pytest.raises(replay.ReplayError, match="outside"):
        replay.lookup((RC_SLEWS, RC_VALUES), slew)
