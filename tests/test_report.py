"""The report's figures: the worst arcs item (picked in both orders), the per-cell reference
median, and a missing input that fails."""
import pytest

from udtwin import report


def rep(items):
    return {"checks": [{"name": "arcs", "items": items}]}


def item(name, table, ng):
    return {"name": f"sky130_fd_sc_hd__inv_8/tt/{name}", "table_ps": table, "ngspice_ps": [ng]}


def test_worst_arcs_item_in_both_orders():
    a = item("delay/A-Y/rise", 104.0, 100.0)     # 4 ps of 5 ps: 0.8
    b = item("slew/A-Y/fall", 10.0, 11.0)        # 1 ps of 2 ps: 0.5
    other = {"name": "sky130_fd_sc_hd__nand3b_1/tt/delay/B-Y/rise", "table_ps": 300.0, "ngspice_ps": [100.0]}
    for items in ([a, b, other], [other, b, a]):
        use, text = report.worst_arcs_item(rep(items), "sky130_fd_sc_hd__inv_8")
        assert use == pytest.approx(0.8) and text.startswith("delay/A-Y/rise")


def test_worst_arcs_item_missing_check_fails():
    with pytest.raises(report.ReportError):
        report.worst_arcs_item({"checks": [{"name": "liberty", "items": []}]}, "sky130_fd_sc_hd__inv_8")


def test_reference_median_per_cell(tmp_path):
    p = tmp_path / "reference.tt.csv"
    p.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                 "sky130_fd_sc_hd__inv_8,A-Y,combinational,cell_fall,0 0,110,100\n"
                 "sky130_fd_sc_hd__inv_8,A-Y,combinational,cell_fall,0 1,70,100\n"
                 "sky130_fd_sc_hd__inv_8,A-Y,combinational,cell_fall,0 2,95,100\n"
                 "sky130_fd_sc_hd__nand3b_1,B-Y,combinational,cell_fall,0 0,500,100\n")
    med, n = report.reference_median(p, "sky130_fd_sc_hd__inv_8")
    assert (med, n) == (pytest.approx(10.0), 3)
    with pytest.raises(report.ReportError):
        report.reference_median(p, "sky130_fd_sc_hd__nocell_1")
    with pytest.raises(report.ReportError):
        report.reference_median(tmp_path / "missing.csv", "sky130_fd_sc_hd__inv_8")


def test_worst_arcs_item_over_the_ngspice_values_of_one_item_in_both_orders():
    # table 104 ps: against 100 ps 4 of 5 ps (0.8), against 110 ps 6 of 5.5 ps (1.09)
    for values in ([100.0, 110.0], [110.0, 100.0]):
        it = {"name": "sky130_fd_sc_hd__inv_8/tt/delay/A-Y/rise", "table_ps": 104.0, "ngspice_ps": values}
        use, text = report.worst_arcs_item(rep([it]), "sky130_fd_sc_hd__inv_8")
        assert use == pytest.approx(6.0 / 5.5) and "ngspice 110.00 ps" in text


def test_worst_arcs_item_of_a_cell_without_items_is_none():
    other = {"name": "sky130_fd_sc_hd__nand3b_1/tt/delay/B-Y/rise", "table_ps": 300.0, "ngspice_ps": [100.0]}
    assert report.worst_arcs_item(rep([other]), "sky130_fd_sc_hd__inv_8") is None


def test_worst_arcs_item_leaves_out_tool_rows():
    a = item("delay/A-Y/rise", 130.0, 100.0)     # 30 ps of 5 ps, but on a tool: row
    b = item("slew/A-Y/fall", 10.0, 11.0)        # 0.5
    for items in ([a, b], [b, a]):
        use, text = report.worst_arcs_item(rep(items), "sky130_fd_sc_hd__inv_8",
                                           {"sky130_fd_sc_hd__inv_8/tt/delay/A-Y/rise"})
        assert use == pytest.approx(0.5) and text.startswith("slew/A-Y/fall")


def test_tool_items_reads_only_the_kits_tool_rows():
    rows = ["hd:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z@!TE_B/fall  tool: whole index; `udtwin zload` stands in",
            "hd:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/A-Z@!TE_B/fall  not a tool row",
            "hdll:arcs:sky130_fd_sc_hdll__ebufn_2/tt/delay/A-Z@!TE_B/fall  tool: whole index",
            "hd:liberty:ss/present  corner not built"]
    assert report.tool_items(rows, "hd") == {"sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z@!TE_B/fall"}


def test_zload_summary_picks_the_worst_in_both_orders(tmp_path):
    import json
    a = {"ok": True, "text": "zload hd c A-Z rise grid: cell_rise", "use": 0.4}
    b = {"ok": True, "text": "zload hd c A-Z fall grid: cell_fall", "use": 0.7}
    c = {"ok": False, "text": "zload hd c A-Z fall grid: no figure", "use": None}
    for items in ([a, b, c], [c, b, a]):
        p = tmp_path / "z.json"
        p.write_text(json.dumps(items))
        n, bad, worst = report.zload_summary(p)
        assert (n, bad) == (3, 1) and worst == (0.7, b["text"])
    p.write_text("[]")
    with pytest.raises(report.ReportError):
        report.zload_summary(p)
    with pytest.raises(report.ReportError):
        report.zload_summary(tmp_path / "missing.json")


def dcalc_row(n, delay_ps, ng_ps):
    figs = {"delay": delay_ps / 1e3, "slew": 0.05}
    calcs = {c: {"written": figs, "nldm_x2": {"delay": 2 * figs["delay"], "slew": 0.1},
                 "currents_x0.8": figs, "delay_class": "table", "slew_class": "table"}
             for c in ("ccs_ceff", "prima", "dmp_ceff_elmore")}
    return {"point": n, "cell": "sky130_fd_sc_hd__inv_8", "arc": "A-Y", "edge": "rise", "timing_type": "combinational",
            "spot": "first/first", "slew": 0.03 + n, "load": 0.001, "predicted": {c: "table" for c in calcs},
            "ngspice": {"delay": ng_ps / 1e3, "slew": 0.05}, "sta": calcs}


def write_dcalc(tmp_path, rows):
    import json
    d = tmp_path / "dcalc"
    d.mkdir(exist_ok=True)
    (d / "run_plain.json").write_text(json.dumps({"command": "python3 -m udtwin dcalc", "date": "today", "commit": "abc",
                                            "library_run": {"command": "python3 -m udtwin run", "date": "today",
                                                            "commit": "abc"}}))
    (d / "hd_tt_plain.json").write_text(json.dumps({"points": rows, "fraction": 0.6, "far_share": 0.5,
                                                    "r_pi_kohm": 0.001, "gated": ["ccs_ceff", "dmp_ceff_elmore"]}))
    write_job(tmp_path, "hd", "plain", "inv_8", {"index_1": [], "index_2": []})


def write_job(build, kit, kind, cell, added, still=()):
    import json
    p = build / "tables" / "tt" / kind / kit / f"{cell}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"cell": cell, "grid_added": added, "grid_still_flagged": list(still)}))


def test_dcalc_report_picks_the_worst_in_both_orders_and_names_its_run(tmp_path):
    # 104 against 100 ps: 4 of 5 ps (0.80); 51 against 50 ps: 1 of 2.5 ps (0.40)
    for order in ((0, 1), (1, 0)):
        rows = [dcalc_row(0, 104.0, 100.0), dcalc_row(1, 51.0, 50.0)]
        write_dcalc(tmp_path, [rows[k] for k in order])
        text = report.make_dcalc(tmp_path, "tt", ["plain"], ["hd"], [])
        line = next(l for l in text.splitlines() if l.startswith("| hd | plain | ccs_ceff | delay |"))
        assert "| 2 | 3.00 % | +4.00 % (+4.00 ps) | 0.80 | inv_8 A-Y rise, slew 0.03 ns" in line
        assert "run `python3 -m udtwin dcalc` of today at commit abc" in text
        assert "1 ohm" in text


def test_dcalc_report_holds_a_disable_point_on_its_delay_alone(tmp_path):
    # the disable's slew is written as 0 against a pulled transition of 190 ps: not in the slew rows
    disable = dcalc_row(1, 61.0, 60.0)
    disable.update(timing_type="three_state_disable", ngspice={"delay": 0.06, "slew": 0.19})
    for c in disable["sta"].values():
        c["written"] = {"delay": 0.061, "slew": 0.0}
        c["nldm_x2"] = {"delay": 0.122, "slew": 0.0}
        c["currents_x0.8"] = c["written"]
        del c["slew_class"]
    write_dcalc(tmp_path, [dcalc_row(0, 104.0, 100.0), disable])
    lines = report.make_dcalc(tmp_path, "tt", ["plain"], ["hd"], []).splitlines()
    delay = next(l for l in lines if l.startswith("| hd | plain | ccs_ceff | delay |"))
    slew = next(l for l in lines if l.startswith("| hd | plain | ccs_ceff | slew |"))
    assert "| delay | 2 |" in delay and "| slew | 1 |" in slew and "0.00 %" in slew
    classes = next(l for l in lines if l.startswith("| hd | plain | ccs_ceff | 0 | 3 |"))
    assert "| 3 of 3 |" in classes


def test_dcalc_report_without_its_run_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.make_dcalc(tmp_path, "tt", ["plain"], ["hd"], [])


def test_grid_points_added_names_each_point_and_none_where_a_library_gained_none(tmp_path):
    flag = {"arc": "A-Y", "edge": "fall", "table": "cell", "at": 1.5}
    write_job(tmp_path, "hd", "plain", "inv_8",
              {"index_1": [], "index_2": [{"value": 0.03737435, "round": 1, "interval": [0.0227538, 0.0519949],
                                           "share": 1.712, **flag}]})
    write_job(tmp_path, "hd", "plain", "o21ai_4",
              {"index_1": [{"value": 0.86305725, "round": 2, "interval": [0.650743, 1.0753715], "share": 0.821,
                            **flag, "table": "transition", "at": 0.0026}], "index_2": []},
              [{"axis": "index_2", "interval": [0.29, 0.66], "share": 0.85, **flag}])
    write_job(tmp_path, "hdll", "plain", "inv_8", {"index_1": [], "index_2": []})
    lines = report.grid_points_added(tmp_path, "tt", ["plain"], ["hd", "hdll"])
    assert "## Grid points added" in lines
    assert ("| hd | plain | inv_8 | load | 37.37 fF | 1 | 22.75 fF to 51.99 fF | 1.71 | A-Y cell_fall at 1.5 ns |"
            in lines)
    assert ("| hd | plain | o21ai_4 | slew | 0.8631 ns | 2 | 0.6507 ns to 1.075 ns | 0.82 | "
            "A-Y fall_transition at 2.6 fF |" in lines)
    assert "| hdll | plain | none | | | | | | |" in lines
    assert "| hd | plain | o21ai_4 | load | 290 fF to 660 fF | 0.85 | A-Y cell_fall at 1.5 ns |" in lines
    write_job(tmp_path, "hd", "plain", "o21ai_4", {"index_1": [], "index_2": []})
    lines = report.grid_points_added(tmp_path, "tt", ["plain"], ["hd", "hdll"])
    assert "No interval is past 0.8 of the bound after the last round." in lines


def test_grid_points_added_refuses_job_tables_without_their_record(tmp_path):
    with pytest.raises(report.ReportError, match="no job tables"):
        report.grid_points_added(tmp_path, "tt", ["plain"], ["hd"])
    p = tmp_path / "tables" / "tt" / "plain" / "hd" / "inv_8.json"
    p.parent.mkdir(parents=True)
    p.write_text('{"cell": "inv_8"}')
    with pytest.raises(report.ReportError, match="grid_added"):
        report.grid_points_added(tmp_path, "tt", ["plain"], ["hd"])


def write_reference(build, name, kind, rows, stated):
    import json
    d = build / "signoff" / name / "models"
    d.mkdir(parents=True)
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    lines += [f"sky130_fd_sc_hd__{cell},A-Y,combinational,{table},0 0,{own},{kit}" for cell, table, own, kit in rows]
    (d / "reference.tt.csv").write_text("\n".join(lines) + "\n")
    (build / "signoff" / name / "report.json").write_text(
        json.dumps({"figures": {f"kit_median_error_tt_{kind}_pct": stated}}))


def kit_median_build(tmp_path, stated_plain=10.0):
    import json
    for name in ("run.json", "run_extracted.json"):
        (tmp_path / name).write_text(json.dumps({"command": "python3 -m udtwin run", "date": "today", "commit": "abc"}))
    # plain: |errors| 5, 10, 20 % on delay and 30 % on slew: whole median 15 %
    write_reference(tmp_path, "hd", "plain", [("inv_8", "cell_rise", 105, 100), ("inv_8", "cell_fall", 90, 100),
                                              ("inv_8", "rise_transition", 120, 100),
                                              ("nand3b_1", "fall_transition", 70, 100)], stated_plain)
    write_reference(tmp_path, "hd_ext", "extracted", [("inv_8", "cell_rise", 102, 100),
                                                      ("inv_8", "rise_transition", 96, 100)], 3.0)


def test_kit_median_report_states_the_medians_by_cell_and_figure(tmp_path):
    kit_median_build(tmp_path, 15.0)
    text = report.make_kit_median(tmp_path, "tt", ["hd"], tmp_path / "png")
    assert "| hd | plain | inv_8 | 7.5 % (2) | 20.0 % (1) |" in text
    assert "| hd | plain | whole library (15.00 % as signoff states it) | 7.5 % (2) | 25.0 % (2) |" in text
    assert "| hd | extracted | inv_8 | 2.0 % (1) | 4.0 % (1) |" in text
    assert "leaves out nand3b_1" in text
    assert (tmp_path / "png" / "kit-median-tt-hd.png").stat().st_size > 1000


def test_kit_median_report_fails_where_signoff_states_another_median(tmp_path):
    kit_median_build(tmp_path, 10.0)
    with pytest.raises(report.ReportError, match="signoff states"):
        report.make_kit_median(tmp_path, "tt", ["hd"], tmp_path / "png")


def test_reference_errors_refuse_a_garbled_or_missing_csv(tmp_path):
    p = tmp_path / "reference.tt.csv"
    p.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\nsky130_fd_sc_hd__inv_8,A-Y,c,cell_rise,0 0,fast,100\n")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.reference_errors(p)
    with pytest.raises(report.ReportError, match="no "):
        report.reference_errors(tmp_path / "missing.csv")
