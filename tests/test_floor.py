import shutil

import pytest

from etacurve import floor, nldm
from etacurve.config import load
from etacurve.corners import Corner, grid

INV = "sky130_fd_sc_hd__inv_1"
NOR = "sky130_fd_sc_hd__nor3_1"
DFF = "sky130_fd_sc_hd__dfxtp_1"
CELLS = [INV, NOR, DFF]
RUN = floor.Run("etacurve floor -j 3", "abc1234", "2026-12-19")

COLD_LOW = Corner.parse("tt_n40C_0v30")
COLD_HIGH = Corner.parse("tt_n40C_0v31")
WARM = Corner.parse("tt_025C_0v30")


def inv_screen(high_share, vdd=0.3):
    """An inv_1 screen in which Y at A=0 reaches the given share of the rail."""
    passed = high_share >= 0.9
    return {"passed": passed, "states": [
        {"inputs": {"A": 0}, "outputs": {"Y": {"expected": 1, "volts": high_share * vdd, "share": high_share,
                                               "passed": passed}}},
        {"inputs": {"A": 1}, "outputs": {"Y": {"expected": 0, "volts": 0.0006, "share": 0.002, "passed": True}}},
    ]}


def result(screen):
    return {"cell": INV, "corner": COLD_LOW.name, "screen": screen}


def unit():
    return nldm.Unit(setup=None, corner=COLD_LOW, cell=INV)


def test_unequal_cell_sets_group_in_the_order_they_first_appear():
    corners = [COLD_LOW, COLD_HIGH, WARM]
    passing = {COLD_LOW: {NOR, DFF}, COLD_HIGH: {INV, NOR, DFF}, WARM: {NOR, DFF}}

    groups = floor.split(corners, CELLS, passing)

    assert groups == [((NOR, DFF), [COLD_LOW, WARM]), ((INV, NOR, DFF), [COLD_HIGH])]
    assert floor.split(corners[::-1], CELLS, passing) == [
        ((NOR, DFF), [WARM, COLD_LOW]), ((INV, NOR, DFF), [COLD_HIGH])]


def test_file_names_follow_the_cells_left_out():
    assert floor.file_name(CELLS, (INV, NOR, DFF)) == "etacurve-full.toml"
    assert floor.file_name(CELLS, (DFF,)) == "etacurve-full-without-inv_1-nor3_1.toml"


def test_corner_where_no_combinational_cell_passes_keeps_the_flip_flop():
    passing = {COLD_LOW: {DFF}, COLD_HIGH: {INV, NOR, DFF}}

    groups = floor.split([COLD_LOW, COLD_HIGH], CELLS, passing)

    assert groups[0] == ((DFF,), [COLD_LOW])


def test_corner_where_no_cell_stands_raises():
    with pytest.raises(floor.FloorError, match="tt_n40C_0v30"):
        floor.split([COLD_LOW], [INV, NOR], {COLD_LOW: set()})


def test_floor_lies_above_the_highest_failing_supply():
    passes = {250: True, 260: False, 270: True, 280: False, 290: True, 300: True, 1800: True}

    assert floor.floor(passes) == 290


def test_floor_of_a_cell_that_always_passes_is_the_lowest_supply():
    assert floor.floor({250: True, 260: True, 1800: True}) == 250


def test_cell_that_fails_at_the_highest_supply_has_no_floor():
    assert floor.floor({250: True, 1800: False}) is None


def test_failing_screen_gives_its_levels():
    levels = floor.failing_levels(result(inv_screen(0.823)), unit())

    assert levels == [floor.Level("Y", (("A", 0),), pytest.approx(0.2469), 0.823, 1)]
    assert floor.failing_levels(result(inv_screen(0.97)), unit()) == []


@pytest.mark.parametrize("garble", [
    lambda result: RuntimeError("worker died"),
    lambda result: None,
    lambda result: {**result, "screen": None},
    lambda result: {**result, "corner": "tt_125C_0v30"},
    lambda result: {**result, "screen": {**result["screen"], "states": result["screen"]["states"][:1]}},
    lambda result: {**result, "screen": {**result["screen"], "passed": True}},
])
def test_missing_or_garbled_screen_raises(garble):
    with pytest.raises(floor.FloorError, match="sky130_fd_sc_hd__inv_1 at tt_n40C_0v30"):
        floor.failing_levels(garble(result(inv_screen(0.823))), unit())


def test_level_that_is_not_a_number_raises():
    screen = inv_screen(0.823)
    screen["states"][0]["outputs"]["Y"]["volts"] = float("nan")

    with pytest.raises(floor.FloorError, match="no decided level"):
        floor.failing_levels(result(screen), unit())


def configurations(repository, tmp_path, passing):
    folder = tmp_path / "signoff"
    folder.mkdir()
    shutil.copy(repository / "signoff" / "common.toml", folder / "common.toml")
    (folder / "etacurve-full-without-nor3_1.toml").write_text("# left by an earlier split\n")
    corners = grid(1800)
    groups = floor.split(corners, CELLS, {corner: passing(corner) for corner in corners})
    return folder, floor.write_configurations(folder, CELLS, groups, [DFF], RUN)


def test_written_configurations_name_every_corner_once(repository, tmp_path):
    def passing(corner):
        if corner.temperature == -40 and corner.vdd_mv < 320:
            return {NOR, DFF}
        if corner.vdd_mv == 250:
            return {DFF}
        return set(CELLS)

    folder, paths = configurations(repository, tmp_path, passing)

    assert sorted(path.name for path in folder.glob("etacurve-full*.toml")) == [
        "etacurve-full-without-inv_1-nor3_1.toml", "etacurve-full-without-inv_1.toml", "etacurve-full.toml"]
    projects = [load(path, root=tmp_path) for path in paths]
    named = [corner for project in projects for corner in project.corners]
    assert sorted(named) == sorted(grid(1800))
    assert all(project.corners == sorted(project.corners, key=grid(1800).index) for project in projects)
    assert projects[0].cells == [NOR, DFF]
    assert floor.plan_cells(folder)[0] == [INV, NOR, DFF]


def test_written_configuration_says_what_it_lacks_and_why(repository, tmp_path):
    folder, paths = configurations(repository, tmp_path, lambda corner: {NOR, DFF} if corner.vdd_mv < 300
                                   else set(CELLS))

    text = (folder / "etacurve-full-without-inv_1.toml").read_text()
    assert text.startswith("# Generated by `etacurve floor -j 3` at commit abc1234 on 2026-12-19.\n")
    assert "inv_1 fails the DC functional screen" in text
    assert "dfxtp_1 stands at every corner" in text


def test_report_gives_the_floor_and_the_pass_below_it():
    corners = [Corner("tt", temperature, mv) for temperature in (-40, 25, 125) for mv in (250, 260, 270, 1800)]
    failing = Corner.parse("tt_n40C_0v26")
    level = floor.Level("Y", (("A", 0),), 0.2134, 0.821, 1)
    failures = {(INV, corner): [level] if corner == failing else [] for corner in corners}
    files = [("signoff/etacurve-full.toml", (INV, DFF), [corner for corner in corners if corner != failing]),
             ("signoff/etacurve-full-without-inv_1.toml", (DFF,), [failing])]

    text = floor.report([INV, DFF], [DFF], corners, failures, files, RUN)

    assert "| inv_1 | 0.27 V | 0.25 V | 0.25 V |" in text
    assert "| inv_1 | tt_n40C_0v26 | Y | A=0 | 82.1% | high |" in text
    assert "| inv_1 | tt_n40C_0v25 |" in text
    assert "| signoff/etacurve-full-without-inv_1.toml | inv_1 | 1 | tt_n40C_0v26 |" in text
    assert "Written by `etacurve floor -j 3` at commit abc1234 on 2026-12-19" in text
