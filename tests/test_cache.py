import pytest

from etacurve import decks
from etacurve.spice import session
from etacurve.spice.cache import Cache, point_key
from etacurve.spice.session import Session
from simulators import Recorder, Settled

INVERTER = "sky130_fd_sc_hd__inv_1"
ALTERS = ["alter @v_a[pulse] = [ 0 1.8 1.667e-12 1.667e-11 1.667e-11 1e+06 2e+06 ]", "alter c_y = 9.52062e-15"]
ANALYSIS = "tran 9.17e-15 1.835e-11"


@pytest.fixture
def cache(tmp_path):
    cache = Cache(tmp_path / "cache" / "ngspice.sqlite")
    yield cache
    cache.close()


def inverter_deck(kit, netlist):
    return decks.render(
        "cell", cell=INVERTER, corner="tt_025C_1v80", models=kit.models_path, section="tt", netlist=netlist,
        options="gmin=1e-15 reltol=1e-4 chgtol=1e-20", temperature=25, vdd="1.8",
        sources="v_a a 0 pulse(0 0 0 1e-12 1e-12 1e+06 2e+06)", ports="a 0 0 vpwr vpwr y", loads="c_y y 0 1e-15",
    )


def key(deck):
    return point_key(deck, ALTERS, ANALYSIS, "edge/1", "ngspice-45", "models")


def test_point_key_is_stable_for_identical_inputs(kit):
    netlist = kit.netlist(INVERTER)

    assert key(inverter_deck(kit, netlist)) == key(inverter_deck(kit, netlist))


def test_one_character_of_the_netlist_changes_the_key(kit, cache):
    netlist = kit.netlist(INVERTER)
    edited = netlist.replace("w=650000u", "w=650001u")
    assert edited != netlist
    original_key = key(inverter_deck(kit, netlist))
    edited_key = key(inverter_deck(kit, edited))

    cache.put(original_key, {"delay": 1.2e-11})

    assert edited_key != original_key
    assert cache.get(edited_key) is None
    assert cache.get(original_key) == {"delay": 1.2e-11}


def test_put_and_get_round_trip(tmp_path, cache):
    values = {"end": 1.8e-5, "charge": 4.31e-15, "settled": True, "delay": 4.25e-11, "transition": 1.06e-10}

    cache.put("point", values)
    cache.close()
    reopened = Cache(tmp_path / "cache" / "ngspice.sqlite")

    assert reopened.get("point") == values
    assert reopened.get("another point") is None
    assert (reopened.hits, reopened.misses) == (1, 1)
    reopened.close()


def test_session_runs_only_what_the_cache_misses(kit, cache, monkeypatch):
    simulator = Recorder()
    monkeypatch.setattr(session, "instance", lambda: simulator)
    netlist = kit.netlist(INVERTER)

    for _ in range(2):
        with Session(inverter_deck(kit, netlist), cache, "models") as first:
            first.run(ALTERS, ANALYSIS, Settled())
    assert (len(simulator.loads), simulator.analyses) == (1, 1)

    edited = netlist.replace("l=150000u", "l=150001u", 1)
    with Session(inverter_deck(kit, edited), cache, "models") as second:
        second.run(ALTERS, ANALYSIS, Settled())
    assert (len(simulator.loads), simulator.analyses) == (2, 2)
