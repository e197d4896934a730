import json
from types import SimpleNamespace

import pytest

from etacurve.csm import build, playback, sweep
from etacurve.csm.build import cut_key, passing_ranges, unlisted
from etacurve.report import csm as csm_report

NOR = "sky130_fd_sc_hd__nor3_1"
MODEL_A = f"{NOR}__A_Y_negative_unate__B_0_C_0"
MODEL_C = f"{NOR}__C_Y_negative_unate__A_0_B_0"


def test_cut_key_spells_temperature_and_supply_like_the_kit():
    assert cut_key(MODEL_A, -40, 425) == f"todo:csm:cut:{MODEL_A}:n40C:0v425"
    assert cut_key(MODEL_A, 25, 900) == f"todo:csm:cut:{MODEL_A}:025C:0v90"


def test_every_cut_must_stand_in_the_pending_list():
    cuts = [{"model": MODEL_A, "temperature": 25, "mv": 875}, {"model": MODEL_C, "temperature": -40, "mv": 425}]
    played = {(NOR, 25, 875), (NOR, -40, 425)}
    pending = f"{cut_key(MODEL_A, 25, 875)}  playback failed\n"

    missing, stale = unlisted(cuts, played, pending)

    assert missing == [cut_key(MODEL_C, -40, 425)]
    assert stale == []


def test_a_listed_cut_that_the_run_did_not_make_is_stale():
    played = {(NOR, 25, 300)}
    pending = f"{cut_key(MODEL_A, 25, 300)}  delay 6 %\n{cut_key(MODEL_A, 25, 900)}  not played in this run\n"

    missing, stale = unlisted([], played, pending)

    assert (missing, stale) == ([], [cut_key(MODEL_A, 25, 300)])


def test_a_commented_row_lists_nothing():
    cuts = [{"model": MODEL_A, "temperature": 25, "mv": 300}]

    missing, _ = unlisted(cuts, {(NOR, 25, 300)}, f"# {cut_key(MODEL_A, 25, 300)}  old\n")

    assert missing == [cut_key(MODEL_A, 25, 300)]


@pytest.mark.parametrize("crossing, missed", [(4.99, False), (5.01, True)])
def test_a_crossing_case_past_the_bound_cuts_like_a_drawn_point(crossing, missed):
    rows = [{"case": "drawn", "delay_pct": 1.0, "slew_pct": 1.0},
            {"case": "crossing", "delay_pct": crossing, "slew_pct": 1.0}]

    figures, cut = build.judged("edges", rows)

    assert cut is missed and figures["crossing_delay_error_pct"] == crossing


def test_valid_ranges_hold_the_intervals_whose_middle_passed():
    played = [300, 875, 900]

    assert passing_ranges(250, played, {}) == [(290, 310), (850, 900)]
    assert passing_ranges(250, played, {875: True}) == [(290, 310), (900, 900)]
    assert passing_ranges(250, played, {300: True, 875: True, 900: True}) == []


def test_a_missed_fitted_supply_cuts_the_intervals_it_ends():
    # 0.90 V is fitted and ends the interval whose middle is 0.875 V
    assert passing_ranges(250, [300, 875, 900], {900: True}) == [(290, 310)]
    assert passing_ranges(250, [875, 900], {875: False, 900: True}) == []


def summary(tmp_path, records, cuts=()):
    folder = tmp_path / "csm"
    (folder / "playback").mkdir(parents=True)
    for name in (f"{NOR}__025C_0v30.png", f"{NOR}__025C_0v875.png"):
        (folder / "playback" / name).write_bytes(b"png")
    path = folder / "summary.json"
    path.write_text(json.dumps({"command": "etacurve csm", "commit": "abc1234", "date": "2026-12-20",
                                "floors": {f"{NOR} 25": 250}, "records": records, "cuts": list(cuts)}))
    return path


RECORD = {"cell": NOR, "temperature": 25, "mv": 300, "model": "c_a_0_b_0", "missed": False,
          "delay_error_pct": 1.62, "slew_error_pct": 1.54, "points": 17, "crossing_points": 1,
          "crossing_delay_error_pct": 1.2}


def test_report_names_its_run_and_copies_the_histograms(tmp_path):
    path = summary(tmp_path, [RECORD])

    csm_report.write(path, tmp_path / "csm.md", tmp_path / "figures")

    text = (tmp_path / "csm.md").read_text()
    assert "`etacurve csm` at commit abc1234 on 2026-12-20" in text
    assert "| nor3_1 | c_a_0_b_0 | 25 C | 0.3 V | 1.62 % | 1.54 % | 1.20 % | 17 (1) | passes |" in text
    assert (tmp_path / "figures" / f"{NOR}__025C_0v875.png").is_file()


def test_report_fails_without_a_histogram_or_a_key(tmp_path):
    path = summary(tmp_path, [RECORD])
    (path.parent / "playback" / f"{NOR}__025C_0v875.png").unlink()

    with pytest.raises(csm_report.ReportError, match="no histogram"):
        csm_report.write(path, tmp_path / "csm.md", tmp_path / "figures")

    path.write_text(json.dumps({"command": "etacurve csm"}))
    with pytest.raises(csm_report.ReportError, match="has no"):
        csm_report.write(path, tmp_path / "csm.md", tmp_path / "figures")


def test_report_of_a_summary_without_the_crossing_count_fails_plainly(tmp_path):
    record = {key: value for key, value in RECORD.items() if key != "crossing_points"}
    path = summary(tmp_path, [record])

    with pytest.raises(csm_report.ReportError, match="crossing_points"):
        csm_report.write(path, tmp_path / "csm.md", tmp_path / "figures")


def test_playback_refuses_a_supply_outside_the_model(tmp_path):
    from etacurve.csm import playback
    from etacurve.csm.emit import Model

    model = Model(tmp_path / "m.sp", MODEL_C, "C", "Y", "negative_unate", [(290, 310)], {"A": 0, "B": 0}, 25)
    arguments = (NOR, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B", "C"], "Y", None,
                 {"c_a_0_b_0": model})
    common = ({}, "* header", "* netlist", tmp_path / "cache.sqlite", "digest")

    with pytest.raises(playback.PlaybackError, match="valid for 290 to 310 mV, not for 320 mV"):
        playback.Playback(*arguments, 0.32, 25, *common)
    with pytest.raises(playback.PlaybackError, match="fitted at 25 C, not at 125 C"):
        playback.Playback(*arguments, 0.30, 125, *common)
    assert playback.Playback(*arguments, 0.31, 25, *common).vdd == 0.31


@pytest.mark.parametrize("row", [f"todo:csm:cut:{MODEL_A}:25C:0v30", f"todo:csm:cut:{MODEL_A}:025C:0v300",
                                 "todo:csm:cut:*"])
def test_a_misspelled_cut_row_is_refused(row):
    with pytest.raises(build.CsmError, match="not spelled"):
        build.pending_cuts(f"{row}  delay 6 %\n")


def test_garbled_ranges_are_refused(tmp_path):
    path = tmp_path / "ranges.json"
    path.write_text(json.dumps({"reference_transition": 1e-9, "scales": {NOR: {"25": {"300": "fast"}}}}))

    with pytest.raises(build.CsmError, match="has the scale 'fast'"):
        build.read_ranges(path)
    with pytest.raises(build.CsmError, match="cannot read"):
        build.read_ranges(tmp_path / "missing.json")


def test_played_supplies_are_fitted_ones_or_middles():
    from etacurve.csm import supplies

    assert supplies.playable(300, 250) == 300
    assert supplies.playable(290, 250) == 290
    with pytest.raises(supplies.SupplyError, match="neither"):
        supplies.playable(255, 250)
    with pytest.raises(supplies.SupplyError, match="one fitted supply"):
        supplies.around(1800, 1800)


def test_draws_keep_off_the_points_grid_toml_adds(repository):
    from etacurve.kit import Kit

    kit = Kit("sky130A")
    setup = build.setup_for(repository / "build" / "unused.sqlite", repository)
    view = sweep.cell_view(kit, NOR)

    plain = build.ranges_for(view, 3.13e6, setup)
    refined = build.ranges_for(view, 3.13e6, setup, NOR, 25, 300)

    assert len(refined["C"].loads) > len(plain["C"].loads)
    assert refined["C"].transition_range == plain["C"].transition_range


def test_buffer_draws_its_loads_from_its_own_index(repository):
    from etacurve.kit import Kit

    kit = Kit("sky130A")
    setup = build.setup_for(repository / "build" / "unused.sqlite", repository)
    buffer = build.ranges_for(sweep.cell_view(kit, "sky130_fd_sc_hd__buf_8"), 1.0, setup)["A"]
    inverter = build.ranges_for(sweep.cell_view(kit, "sky130_fd_sc_hd__inv_1"), 1.0, setup)["A"]

    # the kit's indices top out at 5 pF for buf_8 and at 0.18 pF for inv_1
    assert buffer.load_range[1] == pytest.approx(5e-12)
    assert inverter.load_range[1] == pytest.approx(0.181284e-12)


@pytest.mark.parametrize("lines, tolerated", [
    (["stderr Warning: singular matrix:  check node out_a_none",
      "stderr Note: Dynamic gmin stepping completed"], True),
    (["stderr Note: Dynamic gmin stepping completed",
      "stderr Warning: singular matrix:  check node out_a_none"], False),
    (["stderr Warning: singular matrix:  check node out_cell",
      "stderr Note: Dynamic gmin stepping completed"], False),
    (["stderr Warning: singular matrix:  check node out_a_none",
      "stderr Warning: Dynamic gmin stepping failed"], False),
    (["stderr Warning: singular matrix:  check node x_a_b_1.internal",
      "stderr Note: Dynamic gmin stepping completed"], True),
    (["stderr Warning: singular matrix:  check node x_a_b_1.x_output.s_vdd",
      "stderr Note: Dynamic gmin stepping completed"], False),
])
def test_a_singular_matrix_is_let_through_only_before_completed_gmin_stepping(lines, tolerated):
    from etacurve.spice.ngspice import Ngspice

    from etacurve.csm.playback import TOLERATED

    simulator = Ngspice.__new__(Ngspice)
    simulator._output, simulator._exited = list(lines), None

    _, errors = simulator._collect(TOLERATED)

    assert (errors == []) == tolerated


def glitch_record(cell, temperature, mv, model, fraction):
    rows = [{"pulse": pulse, "case": case, "fraction": fraction} for pulse in ("low", "high")
            for case in ("full", "clearing", "below")]
    return {"cell": cell, "temperature": temperature, "mv": mv, "model": model, "rows": rows}


def test_glitch_separations_are_merged_and_read_back(tmp_path):
    build.write_fractions(tmp_path, [glitch_record(NOR, 25, 300, "a_b_0_c_0", 1.5),
                                     glitch_record(NOR, 125, 260, "a_b_0_c_0", 2.0)], [NOR], [25, 125])
    # a later run of 25 C alone replaces that temperature's entries and keeps the others
    build.write_fractions(tmp_path, [glitch_record(NOR, 25, 900, "c_a_0_b_0", 0.7)], [NOR], [25])

    found = build.read_fractions(tmp_path / "glitch.json")

    assert found[NOR]["25"] == {"900": {"c_a_0_b_0": {"low": {"full": 0.7, "clearing": 0.7, "below": 0.7},
                                                     "high": {"full": 0.7, "clearing": 0.7, "below": 0.7}}}}
    assert found[NOR]["125"]["260"]["a_b_0_c_0"]["high"]["below"] == 2.0


@pytest.mark.parametrize("text", ['{"cell": {"25": {"300": {"a": {"low": {"full": 1.0, "clearing": 0.5}}}}}}',
                                  '{"cell": {"25": {"300": {"a": {"low": {"full": 1, "clearing": 0.5, "below": 0}}}}}}',
                                  'not json'])
def test_garbled_glitch_separations_fail(tmp_path, text):
    (tmp_path / "glitch.json").write_text(text)

    with pytest.raises(build.CsmError):
        build.read_fractions(tmp_path / "glitch.json")


XNOR = "sky130_fd_sc_hd__xnor2_1"
XNOR_A = sweep.ArcState("A", "Y", "positive_unate", (("B", 1),))


def stage_unit(stage, pins=("A",)):
    return sweep.FitUnit(None, XNOR, 25, (290, 310), pins, stage=stage)


def stage_result(role, arcs=(XNOR_A,)):
    return {"tables": {arc: {mv: {role: {"tables": f"{role} {mv}"}} for mv in (290, 310)} for arc in arcs}}


def test_first_stage_tables_join_their_output_stage():
    units = [stage_unit("first"), stage_unit("output")]

    fits, plans, tables = build.joined_stages(units, ["plan first", "plan output"],
                                              [stage_result("first"), stage_result("output")])

    assert fits == [units[1]] and plans == ["plan output"]
    assert tables[0]["tables"][XNOR_A][310] == {"output": {"tables": "output 310"}, "first": {"tables": "first 310"}}


def test_output_stage_without_its_first_stage_fails():
    with pytest.raises(build.CsmError, match="no first stage fitted"):
        build.joined_stages([stage_unit("output")], [None], [stage_result("output")])


def test_first_stage_without_its_output_stage_fails():
    with pytest.raises(build.CsmError, match="first stages without an output stage"):
        build.joined_stages([stage_unit("first")], [None], [stage_result("first")])


def test_ci_sample_plays_buf_8_alone_of_the_two_stage_cells():
    mux, buffer = "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__buf_8"
    sample = build.ci_sample([NOR, XNOR, mux, buffer], [25, -40, 125])

    assert sample[NOR] == {25: (300, 875), -40: (425,), 125: (260,)}
    assert sample[XNOR] == sample[mux] == {25: (), -40: (), 125: ()}
    assert sample[buffer] == {25: (300,), -40: (), 125: ()}
    assert build.ci_sample([XNOR, mux], [25, -40], whole=True)[mux] == {25: (300, 875), -40: (425,)}


def test_other_side_states_keep_to_the_same_sense():
    from etacurve.kit import Kit

    kit = Kit("sky130A")
    mux = sweep.arc_states(kit, "sky130_fd_sc_hd__mux2i_1")
    aoi = sweep.arc_states(kit, "sky130_fd_sc_hd__a21oi_2")

    assert build.other_sides(mux, "S", "negative_unate", {"A0": 0, "A1": 1}) == []
    assert build.other_sides(mux, "A0", "negative_unate", {"A1": 0, "S": 0}) == [(("A1", 1), ("S", 0))]
    assert len(build.other_sides(aoi, "B1", "negative_unate", {"A1": 0, "A2": 0})) == 2



def test_a_crossing_unit_for_each_cell_and_supply_that_plays_edges(tmp_path):
    units = [build.PlayUnit(None, NOR, 25, 300, str(tmp_path), "a_b_0_c_0", {"A": 1}, kind="glitch"),
             build.PlayUnit(None, NOR, 25, 300, str(tmp_path), "a_b_0_c_0", {"A": 1}),
             build.PlayUnit(None, NOR, 25, 300, str(tmp_path), "b_a_0_c_0", {"A": 1}),
             build.PlayUnit(None, NOR, 25, 875, str(tmp_path), "a_b_0_c_0", {"A": 2}, kind="glitch")]

    searches = build.crossing_units(units, None, tmp_path)

    assert [(unit.cell, unit.temperature, unit.mv, unit.ranges) for unit in searches] == [(NOR, 25, 300, {"A": 1})]


def test_one_models_failed_search_stays_its_own(tmp_path, monkeypatch, capsys):
    class Failing:
        def __init__(self, cell, ports, inputs, output, function, models, *rest):
            self.models = models

        def zero_crossing(self, key, *arguments):
            if key == "c_a_0_b_0":
                raise playback.PlaybackError("no operating point")
            return None

        def close(self):
            pass

    models = {key: SimpleNamespace(related_pin=key[0].upper(), covers=lambda mv: True)
              for key in ("a_b_0_c_0", "c_a_0_b_0")}
    monkeypatch.setattr(build, "models_in", lambda folder, cell, temperature: models)
    monkeypatch.setattr(build.playback, "Playback", Failing)
    monkeypatch.setattr(build.playback, "digest", lambda models, reference: "digest")
    setup = build.setup_for(tmp_path / "cache.sqlite")
    ranges = playback.Ranges(transitions=(1e-9, 8e-9), loads=(1e-15, 8e-15))
    unit = build.CrossingUnit(setup, NOR, 25, 300, str(tmp_path), {"A": ranges, "C": ranges})

    found = build.find_crossings(unit)["crossings"]

    assert found["a_b_0_c_0"] == {"rise": None, "fall": None}
    assert found["c_a_0_b_0"] == "PlaybackError: no operating point"
    build.searched_seconds([unit], [{"crossings": found, "unit_seconds": 2.0}])
    assert "failed for c_a_0_b_0: PlaybackError: no operating point" in capsys.readouterr().err


def test_a_garbled_glitch_file_fails_before_any_unit(tmp_path, monkeypatch, repository):
    (tmp_path / "glitch.json").write_text("{not json")

    def no_units(*arguments, **keywords):
        raise AssertionError("a unit ran")

    monkeypatch.setattr(build, "run_units", no_units)

    with pytest.raises(build.CsmError, match="glitch.json is not as etacurve csm writes it"):
        build.run([NOR], [25], None, 1, tmp_path / "cache.sqlite", tmp_path / "runs", tmp_path, "etacurve csm",
                  "commit", "date", root=repository)
