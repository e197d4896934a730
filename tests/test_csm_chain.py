import numpy as np
import pytest

from etacurve.csm import build, chain, emit, playback, sweep
from etacurve.csm.sweep import AXIS, CAPACITANCE_AXIS, ArcState
from etacurve.kit import Kit

A21OI = "sky130_fd_sc_hd__a21oi_2"
A21OI_PORTS = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
INV = "sky130_fd_sc_hd__inv_1"
NOR = "sky130_fd_sc_hd__nor3_1"
VIN = AXIS[np.newaxis, :]
VOUT = AXIS[:, np.newaxis]
FLAT = np.ones((CAPACITANCE_AXIS.size, CAPACITANCE_AXIS.size))
B1_STATES = [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]


def inverting(mv):
    volts = mv / 1000
    return {"pull_up": 1e-6 * volts * (1.25 - VIN) * (1 - VOUT), "pull_down": 2e-6 * volts * (VIN + 0.25) * VOUT,
            "caa": 2e-15 * FLAT, "cay": -0.5e-15 * FLAT, "cya": -0.5e-15 * FLAT, "cyy": 3e-15 * FLAT}


def emitted(folder, cell, ports, arc, temperature=25, valid=((290, 310),)):
    return emit.emit(folder, cell, ports, arc, temperature, {290: inverting(290), 310: inverting(310)}, list(valid))


@pytest.fixture
def b1_models(tmp_path):
    folder = tmp_path / "025C"
    return [emitted(folder, A21OI, A21OI_PORTS, ArcState("B1", "Y", "negative_unate", side)) for side in B1_STATES]


def test_side_states_name_their_files_and_read_back_their_levels(b1_models):
    names = [path.name for path in b1_models]

    assert names == [f"{A21OI}__B1_Y_negative_unate__A1_0_A2_0.sp", f"{A21OI}__B1_Y_negative_unate__A1_0_A2_1.sp",
                     f"{A21OI}__B1_Y_negative_unate__A1_1_A2_0.sp"]
    for path, side in zip(b1_models, B1_STATES):
        model = emit.load(path)
        assert model.side == dict(side)
        assert path.read_text().splitlines()[5] == f"* side-inputs: {' '.join(f'{p}={v}' for p, v in side)}"


def test_each_side_state_is_found_by_its_levels(b1_models, tmp_path):
    for side in B1_STATES:
        assert build.model_for(tmp_path, A21OI, 25, "B1", side).side == dict(side)


def test_side_levels_no_model_covers_fail_with_a_clear_error(b1_models, tmp_path):
    with pytest.raises(build.NotDelivered, match="no model with side inputs A1=1 A2=1; the delivered ones cover "
                                                 "A1=0 A2=0; A1=0 A2=1; A1=1 A2=0"):
        build.model_for(tmp_path, A21OI, 25, "B1", (("A1", 1), ("A2", 1)))


@pytest.fixture(scope="module")
def kit():
    return Kit(build.KIT)


def chain_unit(tmp_path, stages):
    setup = build.setup_for(tmp_path / "cache.sqlite")
    ranges = playback.Ranges(transitions=(1e-9, 2e-9), loads=(1e-15, 2e-15))
    return build.ChainUnit(setup, 25, 300, str(tmp_path), stages, (ranges, ranges))


def test_chain_whose_second_model_is_missing_fails(tmp_path, kit):
    emitted(tmp_path / "025C", INV, kit.ports(INV), ArcState("A", "Y", "negative_unate", ()))
    unit = chain_unit(tmp_path, ((INV, "A", ()), (NOR, "C", (("A", 0), ("B", 0)))))

    with pytest.raises(build.NotDelivered, match=f"{NOR} C at 25 C has no model"):
        build.play_chain(unit)


def test_chain_whose_model_does_not_cover_the_supply_fails(tmp_path, kit):
    emitted(tmp_path / "025C", INV, kit.ports(INV), ArcState("A", "Y", "negative_unate", ()), valid=((290, 290),))
    unit = chain_unit(tmp_path, ((INV, "A", ()),))

    with pytest.raises(build.NotDelivered, match="is not delivered at 25 C and 300 mV"):
        build.play_chain(unit)


def test_missing_chain_is_recorded_as_missing_and_cuts_nothing(tmp_path):
    unit = chain_unit(tmp_path, ((INV, "A", ()), (NOR, "C", (("A", 0), ("B", 0)))))
    misses = {}

    records = build.collect_chains([unit], [build.NotDelivered("no model")], misses, tmp_path)

    assert records[0]["missing"] is True and records[0]["missed"] is False
    assert misses == {}


def test_failed_chain_cuts_its_last_model(tmp_path):
    unit = chain_unit(tmp_path, ((INV, "A", ()), (NOR, "C", (("A", 0), ("B", 0)))))
    misses = {}

    records = build.collect_chains([unit], [playback.PlaybackError("no operating point")], misses, tmp_path)

    assert records[0]["missed"] is True
    assert misses == {(NOR, 25, "c_a_0_b_0"): {300: True}}


def nor_stage(kit, model, side):
    view = sweep.cell_view(kit, NOR)
    return chain.stage(view, NOR, side + (("C", chain.PREVIOUS),), model)


def test_chain_feeding_a_model_other_side_levels_fails(tmp_path, kit):
    inverter = emit.load(emitted(tmp_path, INV, kit.ports(INV), ArcState("A", "Y", "negative_unate", ())))
    nor = emit.load(emitted(tmp_path, NOR, kit.ports(NOR), ArcState("C", "Y", "negative_unate", (("A", 0), ("B", 0)))))
    stages = [chain.stage(sweep.cell_view(kit, INV), INV, (("A", "a"),), inverter),
              nor_stage(kit, nor, (("A", 1), ("B", 0)))]

    with pytest.raises(playback.PlaybackError, match="valid with A = 0, but the chain feeds A from 1"):
        chain.Chain("test", stages, 0.3, 25, {}, "", "", tmp_path / "cache.sqlite", "digest")


def test_chain_outputs_follow_each_stage(tmp_path, kit):
    inverter = emit.load(emitted(tmp_path, INV, kit.ports(INV), ArcState("A", "Y", "negative_unate", ())))
    nor = emit.load(emitted(tmp_path, NOR, kit.ports(NOR), ArcState("C", "Y", "negative_unate", (("A", 0), ("B", 0)))))
    stages = [chain.stage(sweep.cell_view(kit, INV), INV, (("A", "a"),), inverter),
              nor_stage(kit, nor, (("A", 0), ("B", 0)))]
    played = chain.Chain("test", stages, 0.3, 25, {}, "", "", tmp_path / "cache.sqlite", "digest")
    try:
        assert played.outputs({"a": 0}) == [1, 0]
        assert played.outputs({"a": 1}) == [0, 1]
        assert "x_model_1 in_a 0 0 0 0 vpwr_model vpwr_model csm_n1" not in played.deck
        assert f"x_model_1 0 0 csm_n0 0 0 vpwr_model vpwr_model csm_n1 {nor.name}" in played.deck
        assert f"x_cell_1 0 0 cell_n0 0 0 vpwr_cell vpwr_cell cell_n1 {NOR}" in played.deck
    finally:
        played.close()


def test_stage_without_a_source_for_an_input_fails(kit):
    with pytest.raises(playback.PlaybackError, match="no source for B"):
        chain.stage(sweep.cell_view(kit, NOR), NOR, (("A", 0), ("C", "a")))


def test_a_closed_chain_runs_nothing_more(tmp_path, kit):
    inverter = emit.load(emitted(tmp_path, INV, kit.ports(INV), ArcState("A", "Y", "negative_unate", ())))
    stages = [chain.stage(sweep.cell_view(kit, INV), INV, (("A", "a"),), inverter)]
    played = chain.Chain("test", stages, 0.3, 25, {}, "", "", tmp_path / "cache.sqlite", "digest", ("model",))
    played.close()

    with pytest.raises(playback.PlaybackError, match="test: its deck is closed"):
        played.run([], 1e-9, 1e-6, None)


def test_a_model_side_without_kit_cells_leaves_the_kit_models_out(tmp_path, kit):
    inverter = emit.load(emitted(tmp_path, INV, kit.ports(INV), ArcState("A", "Y", "negative_unate", ())))
    stages = [chain.stage(sweep.cell_view(kit, INV), INV, (("A", "a"),), inverter)]
    header = f".lib {kit.models_path} tt\n.option seed=1 gmin=1e-15\n.temp 25"

    played = chain.Chain("test", stages, 0.3, 25, {}, header, kit.netlist(INV), tmp_path / "cache.sqlite", "digest",
                         ("model",))
    played.close()

    assert ".option seed=1 gmin=1e-15\n.temp 25" in played.deck
    assert ".lib" not in played.deck and ".subckt" not in played.deck.split(".include")[0]
