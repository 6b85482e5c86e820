"""signoff/pending: the one list of unmet items. No accuracy check may stand in it."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
CONFIGS = {p.stem for p in (ROOT / "signoff").glob("*.toml") if not p.stem.endswith(".limits")}
# accuracy checks: signoff's arcs and reference, and the project's own gates
SIGNOFF_ACCURACY = {"arcs", "reference"}
OWN_ACCURACY = {"charge", "consistency", "arcset", "dcalc", "replay", "zload", "path", "path_spice"}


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


def test_every_design_cell_is_built_or_pending():
    from udtwin import kits
    from udtwin.cli import BUILT_CELLS
    text = PENDING.read_text()
    for kit in ("hd", "hdll"):
        for cell in kits.CELLS:
            full = f"{kits.KITS[kit]['prefix']}__{cell}"
            listed = f"{kit}:liberty:{full}/tt/present" in text
            assert (cell in BUILT_CELLS) != listed, f"{full}: built {cell in BUILT_CELLS}, pending row {listed}"


def test_prima_is_held_to_the_limits_or_stands_as_a_tool_row():
    from udtwin import dcalc
    keys = {k: r for k, r in rows(PENDING.read_text())}
    row = keys.get("udtwin:opensta_prima")
    if "prima" in dcalc.GATED:
        assert row is None, "prima is gated, so its tool: row must go"
    else:
        assert row is not None and row.startswith("tool:") and "probes/prima_ideal" in row, \
            "prima is run but not gated: signoff/pending must say why in a tool: row"
