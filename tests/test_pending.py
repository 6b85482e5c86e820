"""signoff/pending: the one list of unmet items. No accuracy check may stand in it."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
CONFIGS = {p.stem for p in (ROOT / "signoff").glob("*.toml") if not p.stem.endswith(".limits")}
# accuracy checks: signoff's arcs and reference, and the project's own gates
SIGNOFF_ACCURACY = {"arcs", "reference"}
OWN_ACCURACY = {"charge", "consistency", "arcset", "dcalc", "replay", "zload", "path", "path_spice", "sdf",
                "icarus"}


def rows(text: str) -> list[tuple[str, str]]:
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not parts[1].strip():
            raise ValueError(f"signoff/pending:{n}: a row is a key and a reason: {line!r}")
        if not re.fullmatch(r"[A-Za-z0-9_*.-]+:[A-Za-z0-9_]+(:\S+)?", parts[0]):
            raise ValueError(f"signoff/pending:{n}: cannot read the key {parts[0]!r}")
        out.append((parts[0], parts[1]))
    return out


def accuracy_rows(pairs) -> list[str]:
    bad = []
    for key, reason in pairs:
        name, check = key.split(":")[:2]
        if name in CONFIGS or name.split("-")[0] in CONFIGS:
            # a 'tool:' row may stand only for an ebufn_2 arcs item: signoff places the whole index
            # outside the cell, while the library counts Z's own capacitance in the index; the
            # project's own check at index - C_Z stands in
            tool_ok = (reason.startswith("tool:") and check == "arcs" and "__ebufn_2/" in key
                       and "udtwin zload" in reason)
            if check in SIGNOFF_ACCURACY and not tool_ok:
                bad.append(key)
        elif check in OWN_ACCURACY:
            bad.append(key)
    return bad


def test_pending_reads_and_holds_no_accuracy_check():
    pairs = rows(PENDING.read_text())
    assert pairs, "signoff/pending is empty: the design's unbuilt parts must stand there"
    assert accuracy_rows(pairs) == []


def test_accuracy_rows_are_found():
    pairs = rows("hd:arcs:sky130_fd_sc_hd__inv_8/tt/delay/A-Y/rise  5.2 % off\n"
                 "hdll:reference:tt/plain  27 %\n"
                 "udtwin:consistency:x  missed\n"
                 "udtwin:todo:dcalc  not built yet\n")
    assert accuracy_rows(pairs) == ["hd:arcs:sky130_fd_sc_hd__inv_8/tt/delay/A-Y/rise", "hdll:reference:tt/plain",
                                    "udtwin:consistency:x"]


def test_tool_rows_only_for_ebufn_2_arcs():
    pairs = rows("hd:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z@!TE_B/rise  tool: whole index placed on Z, +4 %; "
                 "`udtwin zload` stands in\n"
                 "hd:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/A-Z@!TE_B/rise  tool: whole index placed on Z, no stand-in\n"
                 "hd:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/A-Z@!TE_B/fall  whole index; `udtwin zload` stands in\n"
                 "hd:arcs:sky130_fd_sc_hd__inv_8/tt/delay/A-Y/rise  tool: says the tool; `udtwin zload` stands in\n"
                 "hd:reference:tt/plain  tool: kit tables\n")
    assert accuracy_rows(pairs) == ["hd:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/A-Z@!TE_B/rise",
                                    "hd:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/A-Z@!TE_B/fall",
                                    "hd:arcs:sky130_fd_sc_hd__inv_8/tt/delay/A-Y/rise", "hd:reference:tt/plain"]


def test_garbled_row_fails():
    import pytest
    with pytest.raises(ValueError):
        rows("hd:liberty:ss/present\n")          # no reason
    with pytest.raises(ValueError):
        rows("no key here  reason\n")


def test_cells_left_out_are_design_cells_and_plain_builds_them_all():
    from udtwin.char import kits
    from udtwin.cli import KIND_SUFFIX, absent_cells, pending_rows
    rows = pending_rows(PENDING)
    for kind in KIND_SUFFIX:
        for kit in ("hd", "hdll"):
            assert set(absent_cells(kit, kind, "tt", rows)) <= set(kits.CELLS)
    assert absent_cells("hd", "plain", "tt", rows) == {} and absent_cells("hdll", "plain", "tt", rows) == {}


def test_absent_cells_reads_only_its_own_configuration():
    from udtwin.cli import absent_cells
    rows = ["hd_ext:liberty:sky130_fd_sc_hd__ebufn_2/tt/present  not built",
            "hd:liberty:sky130_fd_sc_hd__inv_8/ss/present  another corner",
            "hdll_ext:liberty:sky130_fd_sc_hdll__inv_8/tt/present  misses"]
    assert set(absent_cells("hd", "extracted", "tt", rows)) == {"ebufn_2"}
    assert absent_cells("hd", "plain", "tt", rows) == {}
    assert set(absent_cells("hdll", "extracted", "tt", rows)) == {"inv_8"}


def test_pending_rows_of_a_kind_are_its_own_configurations_and_the_projects(tmp_path):
    from udtwin.cli import pending_rows
    p = tmp_path / "pending"
    p.write_text("# rows\nhd:liberty:ss/present  a\nhdll_ext:liberty:ss/present  b\nudtwin:todo:x  c\n")
    keys = lambda kind: [r.split()[0] for r in pending_rows(p, kind)]  # noqa: E731
    assert keys("plain") == ["hd:liberty:ss/present", "udtwin:todo:x"]
    assert keys("extracted") == ["hdll_ext:liberty:ss/present", "udtwin:todo:x"]
    assert len(pending_rows(p)) == 3


def test_a_check_runs_on_the_libraries_whose_cells_are_written(monkeypatch, capsys):
    import argparse
    from udtwin import cli
    row = "hd:liberty:sky130_fd_sc_hd__inv_8/tt/present  left out"
    monkeypatch.setattr(cli, "pending_rows", lambda *args, **kw: [row])
    a = argparse.Namespace(kits="hd,hdll", corners="tt", kind="plain", build="build")
    both = lambda k, c: ["nand3b_1", "inv_8"]          # noqa: E731
    assert [k for k, *_ in cli.libraries(a, "replay", both, every=True)] == ["hdll"]
    assert capsys.readouterr().out == ("N/A replay hd tt plain: inv_8 (hd:liberty:sky130_fd_sc_hd__inv_8/tt/present) "
                                       "not written, as signoff/pending says\n")
    assert [k for k, *_ in cli.libraries(a, "zload", both, every=False)] == ["hd", "hdll"]
    assert [k for k, *_ in cli.libraries(a, "zload", lambda k, c: ["inv_8"], every=False)] == ["hdll"]
    assert "N/A zload hd tt plain: inv_8" in capsys.readouterr().out


def test_verdict_is_fail_on_one_failing_item_and_on_no_item_where_items_are_needed(capsys):
    from udtwin import cli
    from udtwin.verify.result import Item
    good, bad = Item(True, "good"), Item(False, "bad")
    assert cli.verdict("x", [good, bad]) == 1 and cli.verdict("x", [bad, good]) == 1
    assert cli.verdict("x", [good]) == 0
    assert cli.verdict("x", []) == 0 and cli.verdict("x", [], need_items=True) == 1
    assert capsys.readouterr().out.splitlines() == ["FAIL bad", "udtwin x: FAIL", "FAIL bad", "udtwin x: FAIL",
                                                    "udtwin x: PASS", "udtwin x: PASS", "udtwin x: FAIL"]


def test_prima_is_held_to_the_limits_or_stands_as_a_tool_row():
    from udtwin.verify import dcalc
    reasons = dict(rows(PENDING.read_text()))
    assert "prima" in dcalc.CALCULATORS
    if "prima" in dcalc.GATED:
        assert "udtwin:opensta_prima" not in reasons, "prima is gated, so its tool row must go"
    else:
        assert reasons.get("udtwin:opensta_prima", "").startswith("tool:"), \
            "prima is run but not held to the limits, so the tool row udtwin:opensta_prima must say why"
