import sqlite3
from pathlib import Path
from string import Template

import pytest

from etacurve.csm import build, playback, sweep
from etacurve.csm.emit import Model
from etacurve.kit import Kit
from etacurve.spice import session
from etacurve.spice.cache import Cache, CacheError
from etacurve.spice.deck_text import DeckTextError, read_in
from simulators import Recorder, Settled

NOR = "sky130_fd_sc_hd__nor3_1"
KEY = "a_b_0_c_0"
ALTERS = ["alter c_cell = 1e-15"]
ANALYSIS = "tran 1e-09 1e-06 0 1e-09"
REPOSITORY = Path(__file__).resolve().parent.parent


@pytest.fixture
def simulator(monkeypatch):
    recorder = Recorder()
    monkeypatch.setattr(session, "instance", lambda: recorder)
    return recorder


def nor_model(tmp_path):
    path = tmp_path / "model.sp"
    path.write_text(f".subckt {NOR}__A_Y A B C VGND VNB VPB VPWR Y\n.ends\n")
    return Model(path, f"{NOR}__A_Y", "A", "Y", "negative_unate", [(290, 310)], {"B": 0, "C": 0}, 25)


def bench_of(kit, tmp_path, header, netlist, store):
    view = sweep.cell_view(kit, NOR)
    setup = build.setup_for(tmp_path / "unused.sqlite", REPOSITORY)
    return playback.Playback(NOR, view["ports"], view["inputs"], view["output"], view["function"],
                             {KEY: nor_model(tmp_path)}, 0.3, 25, dict(setup.thresholds), header, netlist, store,
                             "models")


def build_side(kit, tmp_path, repository):
    """The cell's deck as etacurve csm writes it, from the kit's files."""
    setup = build.setup_for(tmp_path / "build.sqlite", repository)
    unit = build.PlayUnit(setup, NOR, 25, 300, str(tmp_path), KEY, {})
    header, netlist, _ = build.reference_side(unit, kit, (NOR,), NOR)
    return header, netlist


def signoff_header(fixtures):
    """The header signoff handed its nor3_1 bench at 0.30 V and 25 C, whose PDK root the fixture holds as
    ${pdk_root}."""
    return Template((fixtures / "header.spice").read_text()).substitute(pdk_root=Kit().root.parent)


def signoff_side(tmp_path, fixtures, edit=None):
    """The header and netlist signoff handed its nor3_1 bench at 0.30 V and 25 C, as files of its own."""
    folder = tmp_path / "signoff"
    folder.mkdir(exist_ok=True)
    text = (fixtures / "cells.spice").read_text()
    if edit:
        text = edit(text)
    (folder / "header.spice").write_text(signoff_header(fixtures))
    (folder / "cells.spice").write_text(text)
    return f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}"


@pytest.fixture
def fixtures(repository):
    return repository / "tests" / "fixtures" / "signoff_bench"


def play_both(bench):
    bench.session("cell").run(ALTERS, ANALYSIS, Settled())
    bench.close_session("cell")
    bench.session("model").run(ALTERS, ANALYSIS, Settled())
    bench.close()
    return bench.counts


def made_by_the_build(kit, tmp_path, repository):
    header, netlist = build_side(kit, tmp_path, repository)
    bench = bench_of(kit, tmp_path, header, netlist, playback.Store(str(tmp_path / "build.sqlite")))
    return play_both(bench)


def test_the_signoff_header_and_netlist_read_in_as_ours(kit, tmp_path, repository, fixtures):
    ours = build_side(kit, tmp_path, repository)
    theirs = signoff_side(tmp_path, fixtures)

    assert read_in("\n".join(ours)) == read_in("\n".join(theirs))


def test_bench_finds_the_cell_run_and_simulates_the_model(kit, tmp_path, repository, fixtures, simulator):
    assert made_by_the_build(kit, tmp_path, repository) == {"cell_found": 0, "cell_simulated": 1,
                                                           "model_found": 0, "model_simulated": 1}

    store = playback.Store(str(tmp_path / "bench.sqlite"), str(tmp_path / "build.sqlite"), bench=True)
    counts = play_both(bench_of(kit, tmp_path, *signoff_side(tmp_path, fixtures), store))

    assert counts == {"cell_found": 1, "cell_simulated": 0, "model_found": 0, "model_simulated": 1}
    assert simulator.analyses == 3


def test_one_character_of_the_netlist_misses(kit, tmp_path, repository, fixtures, simulator):
    made_by_the_build(kit, tmp_path, repository)
    edited = signoff_side(tmp_path, fixtures, lambda text: text.replace("l=150000u", "l=150001u", 1))

    store = playback.Store(str(tmp_path / "bench.sqlite"), str(tmp_path / "build.sqlite"), bench=True)
    counts = play_both(bench_of(kit, tmp_path, *edited, store))

    assert counts == {"cell_found": 0, "cell_simulated": 1, "model_found": 0, "model_simulated": 1}
    assert simulator.analyses == 4


def test_a_comment_of_the_netlist_still_finds_the_run(kit, tmp_path, repository, fixtures, simulator):
    made_by_the_build(kit, tmp_path, repository)
    renamed = signoff_side(tmp_path, fixtures, lambda text: text.replace("bench nor3_1", "bench nor3_1_glitch"))

    store = playback.Store(str(tmp_path / "bench.sqlite"), str(tmp_path / "build.sqlite"), bench=True)

    assert play_both(bench_of(kit, tmp_path, *renamed, store))["cell_found"] == 1


def test_another_ngspice_version_misses(kit, tmp_path, repository, fixtures, simulator):
    made_by_the_build(kit, tmp_path, repository)
    simulator.version = "ngspice-44"

    store = playback.Store(str(tmp_path / "bench.sqlite"), str(tmp_path / "build.sqlite"), bench=True)
    counts = play_both(bench_of(kit, tmp_path, *signoff_side(tmp_path, fixtures), store))

    assert counts["cell_found"] == 0 and counts["cell_simulated"] == 1


def test_garbled_cache_file_fails_naming_it(kit, tmp_path, fixtures, simulator):
    garbled = tmp_path / "build.sqlite"
    garbled.write_bytes(b"not an sqlite file at all " * 100)
    store = playback.Store(str(tmp_path / "bench.sqlite"), str(garbled), bench=True)
    bench = bench_of(kit, tmp_path, *signoff_side(tmp_path, fixtures), store)

    with pytest.raises(CacheError, match=f"{garbled} is not a cache etacurve wrote"):
        bench.session("cell")


def test_garbled_cache_entry_fails_naming_the_file(tmp_path):
    path = tmp_path / "build.sqlite"
    Cache(path).close()
    connection = sqlite3.connect(path)
    connection.execute("insert into point (key, value) values ('k', '{not json')")
    connection.commit()
    connection.close()

    with pytest.raises(CacheError, match=f"{path} is not a cache etacurve wrote"):
        Cache(path, read_only=True).get("k")


def test_a_read_only_cache_is_never_written(tmp_path):
    path = tmp_path / "build.sqlite"
    Cache(path).close()

    with pytest.raises(CacheError, match="is only read"):
        Cache(path, read_only=True).put("k", {"delay": 1.0})


def test_a_read_only_cache_must_exist(tmp_path):
    with pytest.raises(CacheError, match="no cache at"):
        Cache(tmp_path / "absent.sqlite", read_only=True)


def test_a_second_deck_cannot_load_while_one_is_loaded(simulator):
    first = session.Session("* first", Cache.__new__(Cache), "models")
    second = session.Session("* second", Cache.__new__(Cache), "models")
    first.load()

    with pytest.raises(session.NgspiceError, match="a deck is still loaded"):
        second.load()
    first.close()
    second.load()
    second.close()

    assert simulator.loads == ["* first", "* second"]


def test_read_in_follows_includes_and_library_sections(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "fet.spice").write_text("* fet models\n.model n nmos level=1\n")
    (tmp_path / "models" / "all.lib").write_text(
        ".lib ff\n.param fast=1\n.endl ff\n.lib tt\n.param typical=1\n.include fet.spice\n.endl tt\n")
    deck = (f"* title\n.lib {tmp_path / 'models' / 'all.lib'} tt\n\n.subckt x a b\nr1 a b 1k\n"
            f".ends x\n  v1 a 0 1\n")

    assert read_in(deck) == ".param typical=1\n.model n nmos level=1\n.subckt x a b\nr1 a b 1k\n.ends\nv1 a 0 1"


def test_read_in_of_a_missing_file_or_section_fails(tmp_path):
    (tmp_path / "all.lib").write_text(".lib tt\n.param typical=1\n.endl tt\n")

    with pytest.raises(DeckTextError, match="cannot read .*absent.spice"):
        read_in(f".include {tmp_path / 'absent.spice'}")
    with pytest.raises(DeckTextError, match="has no section ss"):
        read_in(f".lib {tmp_path / 'all.lib'} ss")


@pytest.mark.parametrize("line", [".include {path} $ a note", '.include "{path}" ; a note', ".incl {path}",
                                  ".INCLUDE '{path}'"])
def test_read_in_reads_each_spelling_of_an_include(tmp_path, line):
    path = tmp_path / "r.spice"
    path.write_text("r1 a b 1k\n")

    assert read_in(line.format(path=path)) == "r1 a b 1k"


def test_read_in_finds_a_relative_include_in_the_working_folder_first(tmp_path, monkeypatch):
    # ngspice reads sub/b.spice's r.spice from the working folder where one lies there
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "b.spice").write_text(".include r.spice\n")
    (tmp_path / "sub" / "r.spice").write_text("r1 a b 8k\n")
    (tmp_path / "r.spice").write_text("r1 a b 1k\n")
    monkeypatch.chdir(tmp_path)

    assert read_in(f".include {tmp_path / 'sub' / 'b.spice'}") == "r1 a b 1k"
    (tmp_path / "r.spice").unlink()
    assert read_in(f".include {tmp_path / 'sub' / 'b.spice'}") == "r1 a b 8k"


def test_read_in_sees_a_nested_file_change(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "outer.spice").write_text(f".include {tmp_path / 'inner.spice'}\n")
    before = read_in(f".include {tmp_path / 'outer.spice'}")

    (tmp_path / "inner.spice").write_text("r1 a b 9k\n")

    assert (before, read_in(f".include {tmp_path / 'outer.spice'}")) == ("r1 a b 1k", "r1 a b 9k")


def test_an_include_line_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(DeckTextError, match="cannot read the include line"):
        read_in(".include")


def test_the_model_deck_takes_the_options_and_temperature_of_the_header(kit, tmp_path, fixtures, simulator):
    header, netlist = signoff_side(tmp_path, fixtures)
    (tmp_path / "signoff" / "header.spice").write_text(signoff_header(fixtures).replace("reltol=1e-4", "reltol=1e-6"))

    bench = bench_of(kit, tmp_path, header, netlist, playback.Store(str(tmp_path / "bench.sqlite")))

    assert ".option seed=1 gmin=1e-15 reltol=1e-6 chgtol=1e-20\n.temp 25" in bench.model_deck
    assert "libs.tech" not in bench.model_deck and "header.spice" not in bench.model_deck


class Silent(Recorder):
    """A simulator whose usage report is empty, so that closing a session fails."""

    def command(self, text, tolerate=None):
        return [] if text.startswith("rusage") else super().command(text, tolerate)


def test_a_close_that_fails_still_frees_the_deck(monkeypatch):
    simulator = Silent()
    monkeypatch.setattr(session, "instance", lambda: simulator)
    first = session.Session("* first", Cache.__new__(Cache), "models")
    first.load()

    with pytest.raises(session.NgspiceError, match="printed no"):
        first.close()
    session.Session("* second", Cache.__new__(Cache), "models").load()

    assert simulator.loads == ["* first", "* second"]
