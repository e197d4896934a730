"""The project's signoff configuration, which is also the characteriser's: corners, cells and ngspice options."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .corners import Corner, CornerError, millivolts


class ConfigError(RuntimeError):
    pass


@dataclass
class Project:
    path: Path
    corners: list
    cells: list
    options: str


def corner_of(entry):
    try:
        corner = Corner.parse(entry["name"])
        vdd_mv = millivolts(entry["vdd"])
    except (KeyError, CornerError) as error:
        raise ConfigError(f"corner {entry.get('name')!r}: {error}") from None
    if vdd_mv != corner.vdd_mv or int(entry.get("temp", 1e9)) != corner.temperature \
            or entry.get("process", corner.process) != corner.process:
        raise ConfigError(f"corner {corner.name} disagrees with its vdd, temp or process")
    return corner


def read(path, root, seen=()):
    """A configuration with its included files merged in; paths are relative to the project's root."""
    if path in seen:
        raise ConfigError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read(root / name, root, seen + (path,)).items():
            if key in data and not isinstance(value, list):
                raise ConfigError(f"{path} and {name} both set {key}")
            data[key] = data.get(key, []) + value if isinstance(value, list) else value
    return data


def load(path, root=None):
    """A configuration in the project's signoff folder; its includes are relative to the project's root."""
    path = Path(path)
    root = Path(root) if root is not None else path.resolve().parent.parent
    data = read(path, root)
    try:
        options = data["spice"]["options"]
        cells = list(data["library"]["cells"])
        corners = [corner_of(entry) for entry in data["corner"]]
    except KeyError as error:
        raise ConfigError(f"{path} has no {error}") from None
    if "gmin=" not in options:
        raise ConfigError(f"{path}: [spice] options must set gmin")
    return Project(path, corners, cells, options)
