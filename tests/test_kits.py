"""udtwin.kits against the real kit files of this machine (tt corner) and broken inputs."""
import json

import pytest

from udtwin.char import kits
from udtwin.char.kits import KitError


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="module")
def tt(build):
    """facts() of both kits at tt, parsed once into a private build directory."""
    return {kit: kits.facts(kit, "tt", build) for kit in kits.KITS}


def test_constants():
    assert list(kits.KITS) == ["hd", "hdll"]
    assert kits.CORNERS == {"tt": "tt_025C_1v80", "ss": "ss_n40C_1v44", "ff": "ff_100C_1v95"}
    assert kits.CELLS == ("a21oi_2", "mux2i_1", "o21ai_4", "nand3b_1", "inv_8", "ebufn_2", "buf_1", "nand2_1", "inv_1")
    assert kits.liberty_path("hdll", "ss").name == "sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz"
    assert kits.lib_cell("hdll", "inv_8") == "sky130_fd_sc_hdll__inv_8"


@pytest.mark.parametrize("kit, derate", [("hd", 1.0), ("hdll", 0.75)])
def test_header(tt, kit, derate):
    h = tt[kit]["header"]
    assert h["library"] == f"sky130_fd_sc_{kit}__tt_025C_1v80"
    assert h["slew_derate_from_library"] == derate
    assert h["time_unit"] == "1ns"
    assert h["voltage_unit"] == "1V"
    assert h["current_unit"] == "1mA"
    assert h["leakage_power_unit"] == "1nW"
    assert h["pulling_resistance_unit"] == "1kohm"
    assert h["capacitive_load_unit"] == {"value": 1.0, "unit": "pf"}
    assert h["delay_model"] == "table_lookup"
    for edge in ("rise", "fall"):
        assert h[f"input_threshold_pct_{edge}"] == 50.0
        assert h[f"output_threshold_pct_{edge}"] == 50.0
        assert h[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert h[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert (h["nom_process"], h["nom_temperature"], h["nom_voltage"]) == (1.0, 25.0, 1.8)
    assert h["default_operating_conditions"] == "tt_025C_1v80"
    assert h["operating_conditions"] == [{"name": "tt_025C_1v80", "process": 1.0, "voltage": 1.8,
                                          "temperature": 25.0, "tree_type": "balanced_tree"}]
    vmap = dict(h["voltage_map"])
    assert (vmap["VPWR"], vmap["VGND"], vmap["VPB"], vmap["VNB"]) == (1.8, 0.0, 1.8, 0.0)


def test_headers_differ_where_known(tt):
    hd, hdll = tt["hd"]["header"], tt["hdll"]["header"]
    assert [n for n, _ in hdll["voltage_map"]] == ["VPWR", "VGND", "VNB", "VPB"]
    assert [n for n, _ in hd["voltage_map"]][:3] == ["VSS", "KAPWR", "LOWLVPWR"]
    assert (hd["driver_model"], hdll["driver_model"]) == ("ramp", "snps_predriver")


def _grid_7x7(arcs):
    assert arcs
    for key, (index_1, index_2) in arcs.items():
        assert len(index_1) == 7 and len(index_2) == 7, key
        assert index_1[0] == 0.01 and index_1[-1] == 1.5, key


@pytest.mark.parametrize("kit, area", [("hd", 11.2608), ("hdll", 12.512)])
def test_inv_8(tt, kit, area):
    c = tt[kit]["cells"]["inv_8"]
    assert c["name"] == f"sky130_fd_sc_{kit}__inv_8"
    assert c["area"] == area == kits.area(kit, "inv_8") == c["liberty_area"]
    assert c["cell_footprint"] == f"sky130_fd_sc_{kit}__inv"
    assert [(p["name"], p["direction"]) for p in c["pins"]] == [("A", "input"), ("Y", "output")]
    a, y = c["pins"]
    assert y["function"] == "(!A)"
    assert a["max_transition"] == 1.5 and "max_capacitance" in y and "capacitance" not in y
    assert "capacitance" not in a and a["kit_capacitance"] > 0
    assert [p["name"] for p in c["pg_pins"]] == ["VGND", "VNB", "VPB", "VPWR"]
    assert {p["name"]: p["pg_type"] for p in c["pg_pins"]} == {
        "VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    assert {p["name"]: p.get("related_bias_pin") for p in c["pg_pins"]} == {
        "VGND": "VNB", "VNB": None, "VPB": None, "VPWR": "VPB"}
    assert list(c["arcs"]) == ["A->Y"]
    _grid_7x7(c["arcs"])


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_nand3b_1(tt, kit):
    c = tt[kit]["cells"]["nand3b_1"]
    assert c["area"] == 7.5072 == c["liberty_area"]
    assert [p["name"] for p in c["pins"]] == ["A_N", "B", "C", "Y"]
    assert [p["direction"] for p in c["pins"]] == ["input"] * 3 + ["output"]
    _grid_7x7(c["arcs"])
    assert c["pins"][-1]["function"] == "(A_N) | (!B) | (!C)"
    if kit == "hd":
        assert list(c["arcs"]) == ["A_N->Y", "B->Y", "C->Y"]
    else:  # hdll states the sensitising state of each arc in `when`
        assert list(c["arcs"]) == ["A_N->Y/(B&C)", "B->Y/(!A_N&C)", "C->Y/(!A_N&B)"]


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_ebufn_2_three_state(tt, kit):
    c = tt[kit]["cells"]["ebufn_2"]
    z = c["pins"][-1]
    assert (z["name"], z["three_state"], z["function"]) == ("Z", "(TE_B)", "(A)")
    assert z["capacitance"] > 0
    ts = [k for k in c["arcs"] if ":three_state_" in k]
    assert any("enable" in k for k in ts) and any("disable" in k for k in ts)
    _grid_7x7(c["arcs"])


def test_no_table_values_in_facts(tt):
    text = json.dumps(tt)
    for word in ("values", "cell_rise", "rise_capacitance", "leakage_power\"", "cell_leakage", "\"capacitance\": 0.0176"):
        assert word not in text


def test_cache_reread_and_rebuild(tt, build, monkeypatch):
    def no_parse(*a, **k):
        raise AssertionError("parsed again")

    monkeypatch.setattr(kits, "_parse", no_parse)
    assert kits.facts("hdll", "tt", build) == tt["hdll"]  # from build/kit/hdll_tt.json
    cache = build / "kit" / "hdll_tt.json"
    data = json.loads(cache.read_text())
    assert data["sources"]["liberty"]["path"] == str(kits.liberty_path("hdll", "tt"))
    data["sources"]["liberty"]["mtime_ns"] += 1  # the Liberty "changed"
    cache.write_text(json.dumps(data))
    with pytest.raises(AssertionError, match="parsed again"):
        kits.facts("hdll", "tt", build)


def test_garbled_cache_raises(tmp_path):
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "hd_tt.json").write_text('{"schema": 1, "sources": ')
    with pytest.raises(KitError, match="hd_tt.json"):
        kits.facts("hd", "tt", tmp_path)


def test_unknown_kit_corner_cell():
    with pytest.raises(KitError, match=r"no kit 'nokit' on this machine; kits: hd, hdll"):
        kits.facts("nokit", "tt")
    with pytest.raises(KitError, match=r"no kit 'nokit'"):
        kits.lib_cell("nokit", "inv_8")
    with pytest.raises(KitError, match=r"no corner 'xx'; corners: tt"):
        kits.liberty_path("hd", "xx")
    with pytest.raises(KitError, match=r"cell 'nocell_1' is not in sky130_fd_sc_hd \("):
        kits.lib_cell("hd", "nocell_1")
    with pytest.raises(KitError, match=r"cell 'nocell_1' is not in sky130_fd_sc_hdll \("):
        kits.area("hdll", "nocell_1")


def test_twin_gaps():
    assert kits.twin_gaps(kits.CELLS) == []
    gaps = kits.twin_gaps(["inv_8", "nocell_1"])
    assert len(gaps) == 2
    assert gaps[0].startswith("cell 'nocell_1' is not in sky130_fd_sc_hd (")
    assert gaps[1].startswith("cell 'nocell_1' is not in sky130_fd_sc_hdll (")
    assert "no MACRO" in gaps[0] and "no subckt" in gaps[0] and "no cell in" in gaps[0]


GOOD_HEAD = """library ("tiny") {
    delay_model : "table_lookup";
    time_unit : "1ns";
"""


@pytest.mark.parametrize("text, match", [
    (GOOD_HEAD + '    cell ("sky130_fd_sc_hd__inv_8") {\n        area : 1.0;\n', "cannot parse"),
    (GOOD_HEAD + '    voltage_unit "1V";\n}\n', "cannot parse"),
    ("", "cannot parse"),
    (GOOD_HEAD + "}\n", "expected one voltage_unit"),
])
def test_garbled_liberty_raises(tmp_path, text, match):
    lib = tmp_path / "broken.lib"
    lib.write_text(text)
    with pytest.raises(KitError, match=match):
        kits.facts_from_file("hd", lib, ["inv_8"])


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(KitError, match="not on this machine"):
        kits.facts_from_file("hd", tmp_path / "none.lib", ["inv_8"])


def test_kit_tables_inv_8(tt):
    tables = kits.kit_tables("hd", "tt", "inv_8")
    assert list(tables) == ["A->Y"]
    arc = tables["A->Y"]
    assert set(arc) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert [len(arc["cell_rise"]["values"]), len(arc["cell_rise"]["values"][0])] == [7, 7]
    assert [arc["cell_rise"]["index_1"], arc["cell_rise"]["index_2"]] == tt["hd"]["cells"]["inv_8"]["arcs"]["A->Y"]
