import pytest
from liberty.parser import parse_liberty

from etacurve.kit import Kit, KitError, cut_liberty

INVERTER = "sky130_fd_sc_hd__inv_1"


def unquoted(value):
    return str(value).strip('"')


def fake_kit(root, netlist):
    path = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    path.parent.mkdir(parents=True)
    path.write_text(netlist)
    return Kit(pdk_root=str(root))


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_netlist_is_the_verbatim_subcircuit(kit):
    lines = kit.netlist_path.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {INVERTER} "))
    last = next(i for i in range(first, len(lines)) if lines[i].startswith(".ends"))

    body = kit.netlist(INVERTER)

    assert body == "\n".join(lines[first: last + 1])
    assert kit.ports(INVERTER) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_netlist_of_a_missing_cell_raises(kit):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        kit.netlist("sky130_fd_sc_hd__nocell_1")


@pytest.mark.parametrize("following", [
    [".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y",
     "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
     ".ends"],
    [],
])
def test_subcircuit_without_ends_raises(tmp_path, following):
    kit = fake_kit(tmp_path, "\n".join([
        f".subckt {INVERTER} A VGND VNB VPB VPWR Y",
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        *following,
    ]))

    with pytest.raises(KitError, match=f"{INVERTER} .* has no .ends"):
        kit.netlist(INVERTER)


def test_subcircuit_with_a_non_device_line_raises(tmp_path):
    kit = fake_kit(tmp_path, "\n".join([
        f".subckt {INVERTER} A VGND VNB VPB VPWR Y",
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "R0 A Y 1k",
        ".ends",
    ]))

    with pytest.raises(KitError, match=f"{INVERTER} .* is garbled"):
        kit.netlist(INVERTER)


def test_cut_liberty_keeps_the_header_and_the_chosen_cell(cases):
    cut = cut_liberty((cases / "small.lib").read_text(), ["small_inv_2"])

    library = parse_liberty(cut)
    assert unquoted(library.args[0]) == "small_tt_025C_1v80"
    assert float(library["nom_voltage"]) == 1.8
    assert [unquoted(group.args[0]) for group in library.get_groups("operating_conditions")] == ["tt_025C_1v80"]
    cells = library.get_groups("cell")
    assert [unquoted(cell.args[0]) for cell in cells] == ["small_inv_2"]
    assert float(cells[0]["area"]) == 2.5
    assert [unquoted(pin.args[0]) for pin in cells[0].get_groups("pin")] == ["A", "Y"]


def test_cut_liberty_of_a_missing_cell_raises(cases):
    with pytest.raises(KitError, match="small_nand2"):
        cut_liberty((cases / "small.lib").read_text(), ["small_nand2"])


@pytest.mark.parametrize("text", [
    'library ("small") {\n    cell ("small_inv") {\n        area : 1.0;\n',
    'cell ("small_inv") {\n    area : 1.0;\n}\n',
    'library ("small") {\n    nom_voltage : 1.8;\n}\n',
])
def test_garbled_liberty_raises(text):
    with pytest.raises(KitError):
        cut_liberty(text, ["small_inv"])


def test_liberty_with_an_unclosed_string_raises_kit_error():
    with pytest.raises(KitError):
        cut_liberty('library ("small") {\n    cell ("small_inv") {\n        area : "1.0;\n    }\n}\n', ["small_inv"])


def test_liberty_with_an_unclosed_comment_raises_kit_error():
    with pytest.raises(KitError):
        cut_liberty('library ("small") {\n    cell ("small_inv") {\n        /* area\n    }\n}\n', ["small_inv"])


def test_liberty_opening_with_a_comment_is_cut(cases):
    text = "/* Characterised for the small test library. */\n" + (cases / "small.lib").read_text()

    assert "small_buf" in cut_liberty(text, ["small_buf"])


def test_liberty_structure_gives_the_inverter_pins(kit):
    header, cells = kit.liberty_structure([INVERTER])

    assert header.group.get_groups("cell") == []
    pins = {unquoted(pin.args[0]): unquoted(pin["direction"]) for pin in cells[INVERTER].get_groups("pin")}
    assert pins == {"A": "input", "Y": "output"}


def test_header_figures(kit_structure, thresholds):
    header, _ = kit_structure

    assert header.thresholds() == pytest.approx(thresholds)
    assert header.nominal_voltage == 1.8
    assert header.time_unit == 1e-9
    assert header.capacitance_unit == 1e-12


def test_model_files_start_with_the_combined_library(kit):
    files = kit.model_files("tt")

    assert files[0] == kit.root / "libs.tech" / "combined" / "sky130.lib.spice"
    assert len(files) > 1
    assert all(path.is_file() for path in files)
    assert any(path.name == "tt.spice" and path.parent.name == "corners" for path in files)
