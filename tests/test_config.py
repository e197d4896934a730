import re
import shutil
import tomllib

import pytest

from etacurve.config import ConfigError, load


def edited_configuration(repository, root, line, replacement):
    """A copy of signoff/ under root with one whole line replaced in etacurve.toml or a file it includes."""
    shutil.copytree(repository / "signoff", root / "signoff")
    main = root / "signoff" / "etacurve.toml"
    included = tomllib.loads(main.read_text()).get("include", [])
    for path in [main] + [root / name for name in ([included] if isinstance(included, str) else included)]:
        text, count = re.subn(f"^{re.escape(line)}$", replacement, path.read_text(), count=1, flags=re.MULTILINE)
        if count:
            path.write_text(text)
            return main
    raise AssertionError(f"no line {line!r} in the signoff configuration")


def test_signoff_configuration(signoff_config, repository):
    project = load(signoff_config, root=repository)

    assert [corner.name for corner in project.corners] == ["tt_025C_1v80", "tt_025C_0v30"]
    assert len(project.cells) == 7
    assert "sky130_fd_sc_hd__inv_1" in project.cells
    assert "gmin=1e-15" in project.options.split()


def test_hot_and_cold_configuration(repository):
    project = load(repository / "signoff" / "etacurve-hot-cold.toml", root=repository)

    assert [corner.name for corner in project.corners] == ["tt_125C_0v25", "tt_n40C_0v40"]
    assert project.cells == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor3_1"]
    assert project.options == load(repository / "signoff" / "etacurve.toml", root=repository).options


def test_corner_name_that_disagrees_with_its_vdd_raises(repository, tmp_path):
    path = edited_configuration(repository, tmp_path, "vdd = 0.3", "vdd = 0.35")

    with pytest.raises(ConfigError, match="tt_025C_0v30"):
        load(path, root=tmp_path)


def test_configuration_without_spice_options_raises(repository, tmp_path):
    path = edited_configuration(repository, tmp_path, "[spice]", "[simulator]")

    with pytest.raises(ConfigError, match="spice"):
        load(path, root=tmp_path)


def test_configuration_without_gmin_raises(tmp_path):
    path = tmp_path / "etacurve.toml"
    path.write_text("\n".join([
        "[[corner]]", 'name = "tt_025C_1v80"', 'process = "tt"', "vdd = 1.8", "temp = 25", "",
        "[library]", 'cells = ["sky130_fd_sc_hd__inv_1"]', "",
        "[spice]", 'options = "reltol=1e-4 chgtol=1e-20"', "",
    ]))

    with pytest.raises(ConfigError, match="gmin"):
        load(path, root=tmp_path)


def test_configuration_loads_from_another_folder(signoff_config, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)

    assert len(load(signoff_config).corners) == 2
