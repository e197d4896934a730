"""The ngspice subcircuit of one arc and side state, with its table files beside it."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks
from .sweep import AXIS, CAPACITANCE_AXIS, CUBE_AXIS, GATE_AXIS, OUTPUT_AXIS
from .supplies import name as supply_name
from .tables import Table, TableError, asinh_scale, read, to_asinh

# asinh(g / I0) is logarithmic down to I0, so I0 sits a decade below the smallest g strictly
# inside the rails.
SCALE_SHARE = 0.1
# Each static current is stored as g = I / (1 - exp(-Vds / vT)), where Vds is the drop across its
# network. I itself vanishes at its rail like the subthreshold factor, and asinh(I / I0) interpolated
# across the grid step next to the rail carried far too little current there: the models rested 1 to
# 3 % of the supply off the cell's levels, which cost nor3_1's model 9.2 % in slew when inv_1's model
# drove it at 0.90 V.
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
EXPONENT_LIMIT = 40
CAPACITANCE_UNIT = 1e-15
TABLES = ("up", "down", "ci", "co", "cm", "cd")


class ModelError(RuntimeError):
    pass


def capacitances(measured):
    """Ci, Co, Cm and the non-reciprocal part Cd from the AC terms, in femtofarads.

    caa and cyy are the input's and output's own capacitance, cay the input's current per output
    swing and cya the output's current per input swing. The model's input current is
    Ci dVa + Cm d(Va - Vy) and its output current Co dVy + Cm d(Vy - Va) - Cd dVa, which returns
    all four terms.
    """
    miller = -measured["cay"]
    return {
        "ci": (measured["caa"] - miller) / CAPACITANCE_UNIT,
        "co": (measured["cyy"] - miller) / CAPACITANCE_UNIT,
        "cm": miller / CAPACITANCE_UNIT,
        "cd": (measured["cay"] - measured["cya"]) / CAPACITANCE_UNIT,
    }


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def rail_factor(drop, vt):
    """1 - exp(-Vds / vT), with the exponent held below EXPONENT_LIMIT far past a rail."""
    return 1 - np.exp(np.minimum(-np.asarray(drop, dtype=float) / vt, EXPONENT_LIMIT))


def divided(current, drop, vt, axis):
    """current / rail_factor(drop). Where the drop is zero the quotient is 0 / 0, and there it takes
    the mean of its two neighbours along axis, which lie on either side of the rail."""
    current = np.asarray(current, dtype=float)
    drop = np.broadcast_to(np.asarray(drop, dtype=float), current.shape)
    scale = float(np.abs(drop).max())
    zero = np.abs(drop) <= 1e-9 * scale
    factor = np.where(zero, 1.0, rail_factor(drop, vt))
    quotient = np.where(zero, np.nan, current / factor)
    before = np.roll(quotient, 1, axis=axis)
    after = np.roll(quotient, -1, axis=axis)
    edges = [slice(None)] * quotient.ndim
    edges[axis] = 0
    before[tuple(edges)] = np.nan
    edges[axis] = -1
    after[tuple(edges)] = np.nan
    if np.any(zero & ~(np.isfinite(before) & np.isfinite(after))):
        raise ModelError("a zero drop lacks a neighbour on one side, so its current cannot be divided there")
    filled = np.where(zero, (before + after) / 2, quotient)
    if not np.all(np.isfinite(filled)):
        raise ModelError("a divided current holds a non-finite value")
    return filled


def held(node, axis):
    """A normalised node voltage held to a table axis's range, as table3D holds its inputs."""
    return f"max(min(v({node}), {float(axis[-1]):g}), {float(axis[0]):g})"


def current_expression(scale, table, limit, drop, vt):
    """The B-source text of one static current: sinh of the table value (turning into its tangent past
    the limit) times the scale and the rail factor of the drop across its network. The drop is formed
    from the held node voltages, so that past the table's range the current keeps its edge value: with
    the actual drop, a stack node below the range met a rail factor of 1e9 times a quotient of the
    wrong sign, and nor3_1's model at 0.90 V rested its stack node at -0.54 V."""
    return f"{scale} * {clamped_sinh(table, limit)} * (1 - exp(min(-({drop}) / {vt:.6e}, {EXPONENT_LIMIT})))"


def clamped_sinh(table, limit):
    """sinh of a table's node voltage, turning into its tangent past the limit."""
    value = f"v({table})"
    return (f"(sinh(max(min({value}, {limit}), -{limit})) + cosh({limit}) * (max({value} - {limit}, 0) + "
            f"min({value} + {limit}, 0)))")


def inside_rails():
    inside = (AXIS > 0) & (AXIS < 1)
    return np.outer(inside, inside)


def current_scales(stacked, inside):
    """asinh scales of the pull-up and pull-down currents, each of one sign strictly inside the rails."""
    for name in ("pull_up", "pull_down"):
        wrong = stacked[name][inside] <= 0
        if np.any(wrong):
            raise ModelError(f"the {name.replace('_', '-')} current changes sign inside the rails at "
                             f"{int(np.count_nonzero(wrong))} points")
    return {"up": asinh_scale(stacked["pull_up"], inside, SCALE_SHARE),
            "down": asinh_scale(stacked["pull_down"], inside, SCALE_SHARE)}


def tables(per_supply, temperature):
    """The six tables of one arc over its fitted supplies, and the asinh scales of the two currents."""
    supplies = sorted(per_supply)
    stacked = {name: np.stack([np.asarray(per_supply[mv][name]) for mv in supplies])
               for name in ("pull_up", "pull_down", "caa", "cay", "cya", "cyy")}
    vt = thermal_voltage(temperature)
    vdd = (np.array(supplies) / 1000)[:, None, None]
    output = AXIS[None, :, None]
    stacked["pull_up"] = divided(stacked["pull_up"], vdd * (1 - output), vt, axis=1)
    stacked["pull_down"] = divided(stacked["pull_down"], vdd * output, vt, axis=1)
    scales = current_scales(stacked, np.broadcast_to(inside_rails(), stacked["pull_up"].shape))
    z = np.array(supplies) / 1000
    built = {"up": Table(AXIS, AXIS, z, to_asinh(stacked["pull_up"], scales["up"])),
             "down": Table(AXIS, AXIS, z, to_asinh(stacked["pull_down"], scales["down"]))}
    for name, values in capacitances(stacked).items():
        built[name] = Table(CAPACITANCE_AXIS, CAPACITANCE_AXIS, z, values)
    return built, scales


def limit(table):
    """Where sinh of a table value turns into its tangent, a little past the table's own values: Newton
    steps of the operating point then neither overflow sinh nor meet a zero slope."""
    return f"{float(np.abs(table.values).max()) + 1:.4g}"


def valid_text(ranges):
    return ", ".join(f"{low / 1000:.3g} to {high / 1000:.3g} V" if low != high else f"{low / 1000:.3g} V"
                     for low, high in ranges)


def weight(supplies, index, vdd="v(s_vdd)"):
    """A hat function of the supply that is 1 at one fitted supply and 0 at its neighbours."""
    volts = [mv / 1000 for mv in supplies]
    here = volts[index]
    parts = []
    if index > 0:
        parts.append(f"({vdd} - {volts[index - 1]:g}) / {here - volts[index - 1]:g}")
    if index + 1 < len(volts):
        parts.append(f"({volts[index + 1]:g} - {vdd}) / {volts[index + 1] - here:g}")
    if len(parts) == 1:
        return f"max(0, min(1, {parts[0]}))"
    return f"max(0, min({parts[0]}, {parts[1]}))"


@dataclass
class Model:
    """An emitted subcircuit as the playback reads it back from its opening lines."""

    path: Path
    name: str
    related_pin: str
    output: str
    timing_sense: str
    valid_mv: list
    side: dict
    temperature: int
    internal: str = None
    states: tuple = ()  # the device-level model's internal nodes, each as the stage's nets joined by =

    def covers(self, mv):
        return any(low <= mv <= high for low, high in self.valid_mv)


def checked_ranges(name, per_supply, valid):
    if len(per_supply) < 2:
        raise ModelError(f"{name}: a model needs two fitted supplies or more, not {sorted(per_supply)}")
    ranges = sorted(valid)
    outside = [(low, high) for low, high in ranges
               if low not in per_supply or high not in per_supply or low > high]
    if not ranges or outside:
        raise ModelError(f"{name}: valid ranges {ranges} do not start and end at fitted supplies")
    return ranges


def two_port(folder, name, ports, related_pin, output, temperature, per_supply):
    """The subcircuit of one input driving one output, with its six tables written beside it."""
    built, scales = tables(per_supply, temperature)
    vt = thermal_voltage(temperature)
    files = {}
    for key in TABLES:
        path = folder / f"{name}.{key}.table"
        built[key].write(path, f"{name} {key}: written by etacurve csm")
        files[f"{key}_file"] = str(path)
    return decks.render(
        "csm_two_port", name=name, ports=" ".join(ports), related_pin=related_pin, output=output,
        up_current=current_expression(f"{scales['up']:.6e}", "t_up", limit(built["up"]),
                                      f"v(s_vdd) * (1 - {held('s_out', AXIS)})", vt),
        down_current=current_expression(f"{scales['down']:.6e}", "t_down", limit(built["down"]),
                                        f"v(s_vdd) * {held('s_out', AXIS)}", vt),
        **files)


def header_fields(cell, arc, temperature, ranges):
    return dict(cell=cell, related_pin=arc.related_pin, output=arc.output, timing_sense=arc.timing_sense,
                temperature=temperature,
                side_text=", ".join(f"{pin} = {'VPWR' if level else 'VGND'}" for pin, level in arc.side) or "(none)",
                side_levels=" ".join(f"{pin}={level}" for pin, level in arc.side) or "none",
                valid_text=valid_text(ranges), valid_mv=" ".join(f"{low}-{high}" for low, high in ranges))


def emit(folder, cell, ports, arc, temperature, per_supply, valid):
    """Write the subcircuit and its six tables, valid for the given (lowest, highest) supply ranges in mV."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = arc.model_name(cell)
    ranges = checked_ranges(name, per_supply, valid)
    subcircuit = two_port(folder, name, ports, arc.related_pin, arc.output, temperature, per_supply)
    text = decks.render("csm_model", name=name, subcircuit=subcircuit, **header_fields(cell, arc, temperature, ranges))
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


THREE_PORT_CAPACITANCES = ("caa", "can", "cay", "cna", "cnn", "cny", "cya", "cyn", "cyy")
INTERNAL_NODE = "internal"


@dataclass
class Blend:
    """One table per fitted supply, weighted by hat functions of the supply as the model's B-sources
    weight them. A supply outside the fitted ones has no weights and fails."""

    supplies_mv: tuple
    tables: tuple

    def weights(self, vdd):
        volts = [mv / 1000 for mv in self.supplies_mv]
        if not volts[0] - 1e-9 <= vdd <= volts[-1] + 1e-9:
            raise ModelError(f"a stage fitted from {volts[0]:g} to {volts[-1]:g} V is asked for at {vdd:g} V")
        weights = []
        for index, here in enumerate(volts):
            below = (vdd - volts[index - 1]) / (here - volts[index - 1]) if index > 0 else 1.0
            above = (volts[index + 1] - vdd) / (volts[index + 1] - here) if index + 1 < len(volts) else 1.0
            weights.append(max(0.0, min(below, above, 1.0)))
        return weights

    def __call__(self, x, y, z, vdd):
        return sum(weight * table(x, y, z) for weight, table in zip(self.weights(vdd), self.tables) if weight)


def three_port_tables(per_supply, temperature):
    """Per fitted supply, the two static currents as asinh of g over both gates and the output, and the
    nine capacitances on the cube, each a Blend; with the two currents' asinh scales."""
    supplies = tuple(sorted(per_supply))
    vt = thermal_voltage(temperature)
    output = OUTPUT_AXIS[:, None, None]
    divided_currents = {"pull_up": [], "pull_down": []}
    for mv in supplies:
        vdd = mv / 1000
        divided_currents["pull_up"].append(divided(per_supply[mv]["pull_up"], vdd * (1 - output), vt, axis=0))
        divided_currents["pull_down"].append(divided(per_supply[mv]["pull_down"], vdd * output, vt, axis=0))
    stacked = {name: np.stack(values) for name, values in divided_currents.items()}
    inside_output = (OUTPUT_AXIS > 0) & (OUTPUT_AXIS < 1)
    inside_gate = (GATE_AXIS > 0) & (GATE_AXIS < 1)
    inside = inside_output[:, None, None] & inside_gate[None, :, None] & inside_gate[None, None, :]
    scales = current_scales(stacked, np.broadcast_to(inside, stacked["pull_up"].shape))
    labels = ("related input / VDD", "internal net / VDD", "output / VDD")
    blends = {key: Blend(supplies, tuple(Table(GATE_AXIS, GATE_AXIS, OUTPUT_AXIS, to_asinh(values, scales[key]),
                                               labels) for values in stacked[source]))
              for key, source in (("up", "pull_up"), ("down", "pull_down"))}
    for key in THREE_PORT_CAPACITANCES:
        blends[key] = Blend(supplies, tuple(Table(CUBE_AXIS, CUBE_AXIS, CUBE_AXIS,
                                                  np.asarray(per_supply[mv][key]) / CAPACITANCE_UNIT, labels)
                                            for mv in supplies))
    return blends, scales


def three_port(folder, name, related_pin, second, output, temperature, per_supply):
    """The subcircuit of a stage driven by two moving gates: one table3D per fitted supply for each
    current and capacitance, blended in the supply."""
    blends, scales = three_port_tables(per_supply, temperature)
    supplies = next(iter(blends.values())).supplies_mv
    lines, models, limits = [], [], {}
    for key, blend in blends.items():
        limits[key] = max(float(np.abs(table.values).max()) for table in blend.tables) + 1
        for index, (mv, table) in enumerate(zip(supplies, blend.tables)):
            path = folder / f"{name}.{key}.{supply_name(mv)}.table"
            table.write(path, f"{name} {key} at {mv / 1000:g} V: written by etacurve csm")
            lines.append(f"a_{key}_{index} s_in s_second s_out %v(t_{key}_{index}) {name}__{key}_{index}")
            models.append(f'.model {name}__{key}_{index} table3d (order=2 file="{path}")')
    weights = [f"b_weight_{index} w_{index} 0 v = {weight(supplies, index)}" for index in range(len(supplies))]
    sums = [f"b_{key} t_{key} 0 v = " + " + ".join(f"v(w_{index}) * v(t_{key}_{index})"
                                                   for index in range(len(supplies))) for key in blends]
    vt = thermal_voltage(temperature)
    return decks.render(
        "csm_three_port", name=name, related_pin=related_pin, second=second, output=output,
        tables="\n".join(lines + models), weights="\n".join(weights), blends="\n".join(sums),
        up_current=current_expression(f"{scales['up']:.6e}", "t_up", f"{limits['up']:.4g}",
                                      f"v(s_vdd) * (1 - {held('s_out', OUTPUT_AXIS)})", vt),
        down_current=current_expression(f"{scales['down']:.6e}", "t_down", f"{limits['down']:.4g}",
                                        f"v(s_vdd) * {held('s_out', OUTPUT_AXIS)}", vt))


def emit_two_stage(folder, cell, ports, arc, temperature, per_supply, valid, internal):
    """Write a model in two stages joined at the internal net: the first stage drives the net from the
    related input, the output stage drives the output from the net, and from the related input as well
    where that reaches its gates."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = arc.model_name(cell)
    ranges = checked_ranges(name, per_supply, valid)
    supplies = sorted(per_supply)
    first = {mv: per_supply[mv]["first"]["tables"] for mv in supplies}
    last = {mv: per_supply[mv]["output"]["tables"] for mv in supplies}
    output_arc = per_supply[supplies[0]]["output"]
    node = INTERNAL_NODE
    subcircuits = [two_port(folder, f"{name}__first", (arc.related_pin, node, "VPWR", "VGND"), arc.related_pin,
                            node, temperature, first)]
    instances = [f"x_first {arc.related_pin} {node} VPWR VGND {name}__first"]
    if output_arc["second"] is None:
        subcircuits.append(two_port(folder, f"{name}__output", (node, arc.output, "VPWR", "VGND"), node, arc.output,
                                    temperature, last))
        instances.append(f"x_output {node} {arc.output} VPWR VGND {name}__output")
    else:
        subcircuits.append(three_port(folder, f"{name}__output", arc.related_pin, node, arc.output, temperature,
                                      last))
        instances.append(f"x_output {arc.related_pin} {node} {arc.output} VPWR VGND {name}__output")
    text = decks.render("csm_two_stage_model", name=name, ports=" ".join(ports), internal=internal,
                        stages="\n".join(instances), subcircuits="".join(subcircuits),
                        **header_fields(cell, arc, temperature, ranges))
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


FIELD = re.compile(r"^\* (arc|valid-supplies-mV|side-inputs|temperature-C|internal-net|states): (.*)$")


def load(path):
    """Read a model's opening lines and check that every table it names parses."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read model {path}: {error}") from None
    fields = {}
    for line in lines[:16]:
        match = FIELD.match(line)
        if match:
            fields[match.group(1)] = match.group(2).strip()
    missing = [key for key in ("arc", "valid-supplies-mV", "side-inputs", "temperature-C") if key not in fields]
    if missing or not lines or not lines[0].startswith("* "):
        raise ModelError(f"{path} lacks its opening lines ({', '.join(missing) or 'name'})")
    try:
        valid = [tuple(int(part) for part in span.split("-")) for span in fields["valid-supplies-mV"].split()]
        side = {} if fields["side-inputs"] == "none" else {
            pin: int(level) for pin, level in (item.split("=") for item in fields["side-inputs"].split())}
        temperature = int(fields["temperature-C"])
        related_pin, output, timing_sense = fields["arc"].split()
    except ValueError:
        raise ModelError(f"{path}: unreadable opening lines {fields}") from None
    if not valid or any(len(span) != 2 or span[0] > span[1] for span in valid):
        raise ModelError(f"{path}: no valid supply range in {fields['valid-supplies-mV']!r}")
    for file in re.findall(r'file="([^"]+)"', "\n".join(lines)):
        try:
            read(file)
        except TableError as error:
            raise ModelError(f"{path}: {error}") from None
    return Model(path, lines[0][2:].strip(), related_pin, output, timing_sense, valid, side, temperature,
                 fields.get("internal-net"), tuple(fields.get("states", "").split()))
