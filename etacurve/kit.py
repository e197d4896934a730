"""The process kit: cell netlists, device models and the Liberty structure."""

import hashlib
import os
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from liberty.parser import parse_liberty

KITS = {
    "sky130A": {
        "library": "sky130_fd_sc_hd",
        "netlist": "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "models": "libs.tech/combined/sky130.lib.spice",
        "liberty": "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        "header_corner": "tt_025C_1v80",
    },
}

TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "1us": 1e-6}
SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}


class KitError(RuntimeError):
    pass


@dataclass
class Header:
    """The kit Liberty's library group without cells, and the figures the method reads from it."""

    group: object

    def number(self, name):
        value = self.group.get(name)
        if value is None:
            raise KitError(f"the Liberty header has no {name}")
        try:
            return float(value)
        except (TypeError, ValueError):
            raise KitError(f"the Liberty header's {name} is not a number: {value!r}") from None

    @property
    def nominal_voltage(self):
        return self.number("nom_voltage")

    @property
    def time_unit(self):
        text = str(self.group.get("time_unit", "")).strip('"')
        if text not in TIME_UNITS:
            raise KitError(f"unsupported time_unit {text!r}")
        return TIME_UNITS[text]

    @property
    def capacitance_unit(self):
        value = self.group.get("capacitive_load_unit")
        if not isinstance(value, list) or len(value) != 2:
            raise KitError(f"unreadable capacitive_load_unit {value!r}")
        unit = str(value[1]).strip('"').lower()
        if unit not in CAPACITANCE_UNITS:
            raise KitError(f"unsupported capacitive_load_unit {value!r}")
        return float(value[0]) * CAPACITANCE_UNITS[unit]

    def thresholds(self):
        names = [
            "input_threshold_pct_rise", "input_threshold_pct_fall",
            "output_threshold_pct_rise", "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        ]
        values = {name: self.number(name) / 100.0 for name in names}
        values["slew_derate_from_library"] = self.number("slew_derate_from_library")
        return values


def spice_number(text):
    """A SPICE value with its scale suffix, as in w=650000u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if match is None:
        raise KitError(f"unreadable SPICE value {text!r}")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


@dataclass(frozen=True, order=True)
class Device:
    """A transistor flavour at one drawn size. The kit's models are binned by W and L, so each size is a
    device of its own. Sizes are in nanometres; the netlists give them in the models' micron units."""

    flavour: str
    width_nm: int
    length_nm: int

    @property
    def name(self):
        return f"{self.flavour}__w{self.width_nm}_l{self.length_nm}"

    @property
    def sign(self):
        """+1 for an nfet, -1 for a pfet, whose tables hold magnitudes."""
        return -1 if "pfet" in self.flavour else 1

    def instance(self, name, drain, gate, source, body):
        return (f"x{name} {drain} {gate} {source} {body} {self.flavour} w={self.width_nm * 1000}u "
                f"l={self.length_nm * 1000}u")

    def __str__(self):
        return f"{self.flavour} W {self.width_nm / 1000:g} um, L {self.length_nm / 1000:g} um"


def device_of(line):
    """The flavour and size of one transistor line of a cell netlist."""
    words = line.split()
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or set(parameters) != {"w", "l"}:
        raise KitError(f"transistor line {line!r} is not four nodes, a flavour, w and l")
    width, length = (round(spice_number(parameters[key]) * 1000) for key in ("w", "l"))
    return Device(positional[4], width, length)


def _skip_to_group_end(text, open_brace):
    depth = 0
    position = open_brace
    length = len(text)
    while position < length:
        character = text[position]
        if character == '"':
            position = text.find('"', position + 1)
            if position < 0:
                raise KitError("a Liberty string is not closed")
        elif text.startswith("/*", position):
            position = text.find("*/", position)
            if position < 0:
                raise KitError("a Liberty comment is not closed")
            position += 1
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position
        position += 1
    raise KitError("a Liberty group is not closed")


def cut_liberty(text, cells):
    """Cut the header and the named cells' groups out of a Liberty file as text."""
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    opening = re.sub(r"^(\s|/\*.*?\*/)*", "", text[:4096], flags=re.DOTALL)
    if not opening.startswith("library") or first_cell is None:
        raise KitError("not a Liberty library with cells")
    pieces = [text[: first_cell.start()]]
    for cell in cells:
        match = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text, re.MULTILINE)
        if match is None:
            raise KitError(f"cell {cell} is not in the Liberty file")
        end = _skip_to_group_end(text, match.end() - 1)
        pieces.append(text[match.start(): end + 1])
    pieces.append("\n}\n")
    return "\n".join(pieces)


class Kit:
    def __init__(self, name="sky130A", pdk_root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name!r}; etacurve knows {', '.join(sorted(KITS))}")
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.layout = KITS[name]
        self.root = Path(pdk_root) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} not found under {pdk_root}")
        self.library = self.layout["library"]

    def path(self, key, **fields):
        path = self.root / self.layout[key].format(**fields)
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    @property
    def netlist_path(self):
        return self.path("netlist")

    @property
    def models_path(self):
        return self.path("models")

    def liberty_path(self, corner_name):
        return self.path("liberty", corner=corner_name)

    @cached_property
    def _netlist_text(self):
        return self.netlist_path.read_text()

    def netlist(self, cell):
        """The cell's subcircuit, verbatim from the kit's SPICE file."""
        text = self._netlist_text
        match = re.search(r"^\.subckt\s+%s\s.*$" % re.escape(cell), text, re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise KitError(f"cell {cell} is not in {self.netlist_path.name}")
        end = re.compile(r"^\.ends\b.*$", re.MULTILINE | re.IGNORECASE).search(text, match.end())
        following = re.compile(r"^\.subckt\b", re.MULTILINE | re.IGNORECASE).search(text, match.end())
        if end is None or (following is not None and following.start() < end.start()):
            raise KitError(f"subcircuit {cell} in {self.netlist_path.name} has no .ends")
        body = text[match.start(): end.end()]
        lines = [line for line in body.splitlines()[1:-1] if line.strip() and not line.startswith("*")]
        if not lines or not all(line[0] in "XxMm+" for line in lines):
            raise KitError(f"subcircuit {cell} in {self.netlist_path.name} is garbled")
        return body

    def devices(self, cell):
        """The transistor lines of the cell's subcircuit."""
        return [line for line in self.netlist(cell).splitlines()[1:-1] if line[:1] and line[0] in "XxMm"]

    def device_sizes(self, cells):
        """Every flavour and size the cells instantiate, sorted."""
        return sorted({device_of(line) for cell in cells for line in self.devices(cell)})

    def ports(self, cell):
        return self.netlist(cell).splitlines()[0].split()[2:]

    def model_files(self, section):
        """The model library and every file its section includes, in load order."""
        files = []

        def visit(path, wanted_section):
            files.append(path)
            inside = wanted_section is None
            for line in path.read_text(errors="replace").splitlines():
                words = line.split()
                if not words:
                    continue
                keyword = words[0].lower()
                if wanted_section is not None:
                    if keyword == ".lib" and len(words) == 2 and words[1] == wanted_section:
                        inside = True
                        continue
                    if keyword == ".endl":
                        if inside:
                            break
                        continue
                if not inside:
                    continue
                if keyword == ".include" and len(words) >= 2:
                    visit((path.parent / words[1].strip("\"'")).resolve(), None)
                elif keyword == ".lib" and len(words) >= 3:
                    visit((path.parent / words[1].strip("\"'")).resolve(), words[2])

        visit(self.models_path, section)
        missing = [path for path in files if not path.is_file()]
        if missing:
            raise KitError(f"model file missing: {missing[0]}")
        return files

    def model_digest(self, section):
        digest = hashlib.sha256()
        for path in self.model_files(section):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
        return digest.hexdigest()

    def liberty_structure(self, cells, corner_name=None):
        """Header and cell groups of the kit's Liberty, parsed after cutting them out as text."""
        path = self.liberty_path(corner_name or self.layout["header_corner"])
        text = cut_liberty(path.read_text(errors="replace"), cells)
        try:
            library = parse_liberty(text)
        except Exception as error:
            raise KitError(f"{path.name} does not parse: {error}") from None
        found = {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}
        library.groups = [group for group in library.groups if group.group_name != "cell"]
        return Header(library), {cell: found[cell] for cell in cells}
