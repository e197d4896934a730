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


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None
    try:
        options = data["spice"]["options"]
        cells = list(data["library"]["cells"])
        corners = [corner_of(entry) for entry in data["corner"]]
    except KeyError as error:
        raise ConfigError(f"{path} has no {error}") from None
    if "gmin=" not in options:
        raise ConfigError(f"{path}: [spice] options must set gmin")
    return Project(path, corners, cells, options)
