"""The device tables against direct operating points and AC runs of the kit's devices, off the grid."""

import json
import math
import sys
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks, lut
from ..kit import Kit
from ..spice.cache import Cache, point_key
from ..spice.ngspice import instance
from ..spice.pool import run_units

POINT_SEED = 20261221
CURRENT_SHARE = 0.02
CURRENT_FLOOR = 1e-12
CAPACITANCE_SHARE = 0.02
CHECK_VERSION = "lut-check/2"
# Below 50 pA the 1 pA floor is the wider bound, so errors there are reported in amperes.
FLOOR_CURRENT = CURRENT_FLOOR / CURRENT_SHARE
# Where each named point lies, as bands of millivolts for Vgs and Vds; "first" and "last" take the first
# or the last interval of that axis. At -40 C the currents below 0.45 V are mostly under 50 pA, where the
# 1 pA floor is the wider bound, so moderate_inversion and the strong points judge Id on its 2 %.
BANDS = (
    ("subthreshold_1", (250, 400), (5, 450)),
    ("subthreshold_2", (250, 400), (5, 450)),
    ("subthreshold_3", (250, 400), (5, 450)),
    ("both_coarse", ("quarter", "top"), ("quarter", "top")),
    ("first_vds", (250, 450), "first"),
    ("first_vds_strong", ("three_quarters", "top"), "first"),
    ("moderate_inversion", (450, 700), (5, 450)),
    ("last_vgs", "last", (5, 450)),
    ("last_vds", (250, 450), "last"),
    ("far_apart", (250, 400), ("three_quarters", "top")),
    ("far_apart_reversed", ("three_quarters", "top"), (50, 400)),
)


class LutCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    vgs: float
    vds: float


@dataclass(frozen=True)
class DirectUnit:
    """Every device of the check in one deck of the check's own, at every temperature and point."""

    setup: lut.Setup
    devices: tuple
    temperatures: tuple
    points: tuple  # per device, a tuple of (temperature, Point)

    def __str__(self):
        return f"direct operating points of {len(self.devices)} devices"


def load_cases(path):
    """Fixed points found in review, each for one device at one temperature, beside the seeded ones."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("point", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LutCheckError(f"fixed points {path}: {error}") from None
    cases = []
    for entry in entries:
        try:
            name, device, temperature = str(entry["name"]), str(entry["device"]), int(entry["temperature"])
            vgs, vds = float(entry["vgs"]), float(entry["vds"])
            str(entry["reason"])
        except (KeyError, TypeError, ValueError) as error:
            raise LutCheckError(f"{path}: a point lacks or garbles {error}") from None
        if temperature not in lut.TEMPERATURES or not (math.isfinite(vgs) and math.isfinite(vds)):
            raise LutCheckError(f"{path}: point {name} is at {temperature} C, {vgs} V, {vds} V, off the tables")
        cases.append((device, temperature, Point(name, vgs, vds)))
    names = [point.name for _, _, point in cases]
    if len(set(names)) != len(names):
        raise LutCheckError(f"{path}: two points share a name")
    return cases


def interval(axis_mv, band, rng):
    """A voltage strictly inside one interval of the axis, within the band."""
    axis_mv = np.asarray(axis_mv)
    top = int(axis_mv[-1])
    if band == "first":
        index = 0
    elif band == "last":
        index = axis_mv.size - 2
    else:
        low, high = ({"quarter": top // 4, "three_quarters": 3 * top // 4, "top": top}.get(edge, edge) for edge in band)
        choices = np.flatnonzero((axis_mv[:-1] >= low) & (axis_mv[1:] <= high))
        if choices.size == 0:
            raise LutCheckError(f"no interval of the axis lies within {low} to {high} mV")
        index = int(rng.choice(choices))
    share = rng.uniform(0.25, 0.75)
    return round((axis_mv[index] + share * (axis_mv[index + 1] - axis_mv[index])) / 1000, 6)


def points(device, axis_mv):
    """The fixed points of one device's tables; the seed and the device's name fix them."""
    rng = np.random.default_rng([POINT_SEED, zlib.crc32(device.name.encode())])
    return tuple(Point(name, interval(axis_mv, gate, rng), interval(axis_mv, drain, rng))
                 for name, gate, drain in BANDS)


def current_verdict(table, direct):
    """Error of a tabulated current in percent of the direct one, and whether it is within 2 % or 1 pA."""
    for value in (table, direct):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LutCheckError(f"current {value!r} is not a finite number")
    error = table - direct
    allowance = max(CURRENT_SHARE * abs(direct), CURRENT_FLOOR)
    share = 100.0 * error / abs(direct) if direct else math.inf
    return share, bool(abs(error) <= allowance)


def capacitance_verdict(table, direct):
    """Error in percent of the direct value's magnitude. Cgs and Cgd may be negative (BSIM4 gives the pfets a
    slightly negative Cgs at 125 C near Vds = 0), and a direct value of zero allows no error."""
    for value in (table, direct):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LutCheckError(f"capacitance {value!r} is not a finite number")
    share = 100.0 * (table - direct) / abs(direct) if direct else (0.0 if table == direct else math.inf)
    return share, bool(abs(table - direct) <= CAPACITANCE_SHARE * abs(direct))


def deck_lines(devices):
    lines = []
    for number, device in enumerate(devices):
        lines += [f"v_gate_{number} gate_{number} 0 dc 0 ac 0",
                  f"v_drain_{number} drain_{number} 0 dc 0 ac 0",
                  f"v_source_{number} source_{number} 0 dc 0 ac 0",
                  device.instance(str(number), f"drain_{number}", f"gate_{number}", f"source_{number}", "0")]
    return lines


def direct(unit):
    """Drain current from an operating point and Cgg, Cgs, Cgd and Cdd from one AC run per driven
    terminal, at each device's points, answered from the cache where it can be."""
    kit = Kit(unit.setup.kit, unit.setup.pdk_root)
    deck = decks.render("lut_point", models=kit.models_path, section=unit.setup.section, options=unit.setup.options,
                        temperature=unit.temperatures[0], devices="\n".join(deck_lines(unit.devices)))
    digest = kit.model_digest(unit.setup.section)
    cache = Cache(Path(unit.setup.cache) / "lut.sqlite")
    simulator = instance()
    loaded = False
    found = {}
    try:
        for number, device in enumerate(unit.devices):
            for temperature, point in unit.points[number]:
                key = point_key(CHECK_VERSION, deck, device.name, temperature, point.vgs, point.vds,
                                lut.AC_FREQUENCY, simulator.version, digest)
                values = cache.get(key)
                if values is None:
                    if not loaded:
                        simulator.load(deck)
                        loaded = True
                    values = measure(simulator, number, device, temperature, point)
                    cache.put(key, values)
                found[device.name, temperature, point.name] = derived(device, values)
    finally:
        if loaded:
            simulator.remove_circuit()
        cache.close()
    return found


def measure(simulator, number, device, temperature, point):
    """Branch currents as ngspice gives them, so that the cache holds no value derived from them."""
    sign = device.sign
    simulator.command(f"option temp={temperature}")
    simulator.command(f"alter v_gate_{number} dc = {sign * point.vgs:.9g}")
    simulator.command(f"alter v_drain_{number} dc = {sign * point.vds:.9g}")
    simulator.command("op")
    raw = {"drain": float(simulator.vector(f"v_drain_{number}#branch")[0]), "ac": {}}
    simulator.command("destroy all")
    for terminal in ("gate", "drain", "source"):
        source = f"v_{terminal}_{number}"
        simulator.command(f"alter @{source}[acmag] = 1")
        simulator.command(f"ac lin 1 {lut.AC_FREQUENCY:g} {lut.AC_FREQUENCY:g}")
        raw["ac"][terminal] = {}
        for held in ("gate", "drain"):
            current = simulator.complex_vector(f"v_{held}_{number}#branch")[0]
            raw["ac"][terminal][held] = [float(current.real), float(current.imag)]
        simulator.command("destroy all")
        simulator.command(f"alter @{source}[acmag] = 0")
    simulator.command(f"alter v_gate_{number} dc = 0")
    simulator.command(f"alter v_drain_{number} dc = 0")
    return raw


def derived(device, raw):
    """Id (a magnitude for a pfet) and Cgg, Cgs, Cgd and Cdd, each driven terminal in an AC run of its own."""
    omega = 2 * math.pi * lut.AC_FREQUENCY
    # a source's branch current flows from its positive node through it, so into the device it is -i
    into = {terminal: {held: -imaginary / omega for held, (_, imaginary) in currents.items()}
            for terminal, currents in raw["ac"].items()}
    return {"id": -device.sign * raw["drain"], "cgg": into["gate"]["gate"], "cgd": -into["drain"]["gate"],
            "cdd": into["drain"]["drain"], "cgs": -into["source"]["gate"]}


def compare(table, point, measured):
    """Every figure of one point: (quantity, table value, direct value, error in percent, within bound)."""
    rows = []
    current = float(table.current(point.vgs, point.vds))
    rows.append(("Id", current, measured["id"], *current_verdict(current, measured["id"])))
    for name in lut.CAPACITANCES:
        value = float(table.capacitance(name, point.vgs, point.vds))
        rows.append((name, value, measured[name], *capacitance_verdict(value, measured[name])))
    return rows


def describe(device_name, temperature, point):
    return f"{device_name} at {temperature} C, point {point.name} (Vgs {point.vgs:g} V, Vds {point.vds:g} V)"


def check(full, tables_folder, pending_path, jobs, cache, runs, root=".", output=None, run=None, stream=sys.stdout,
          cases_path="tests/cases/lut_points.toml"):
    """Every delivered device at every temperature; returns the exit status. A device listed as left out
    is measured from build/lut/left_out and must still miss."""
    try:
        pending = Path(pending_path).read_text()
    except OSError as error:
        raise LutCheckError(f"pending list {pending_path}: {error}") from None
    listed = lut.left_out(pending)
    setup = lut.setup_for(Path(cache), root)
    kit = Kit(lut.KIT)
    header, _ = kit.liberty_structure(["sky130_fd_sc_hd__inv_1"])
    nominal_mv = round(header.nominal_voltage * 1000)
    chosen = lut.device_set(kit, full, root)
    unknown = sorted(listed - {device.name for device in chosen} - {device.name for device in
                                                                     lut.device_set(kit, True, root)})
    if unknown:
        raise LutCheckError(f"{pending_path} lists {', '.join(unknown)} as left out, which no cell instantiates")

    tables = {}
    for device in chosen:
        folder = Path(tables_folder) / "left_out" if device.name in listed else Path(tables_folder)
        if device.name in listed and lut.table_path(tables_folder, device, lut.TEMPERATURES[0]).is_file():
            raise LutCheckError(f"{device.name} is listed as left out but lut wrote its tables")
        for temperature in lut.TEMPERATURES:
            tables[device.name, temperature] = lut.read(folder, device, temperature)
    cases = load_cases(Path(root) / cases_path)
    known = {device.name for device in lut.device_set(kit, True, root)}
    for device_name, _, point in cases:
        if device_name not in known:
            raise LutCheckError(f"fixed point {point.name} names {device_name}, which no cell instantiates")
        if device_name not in {device.name for device in chosen}:
            print(f"fixed point {point.name}: {device_name} is not in this set", file=stream)
    fixed = tuple(tuple((temperature, point) for temperature in lut.TEMPERATURES
                        for point in points(device, lut.device_axis(device, nominal_mv))) +
                  tuple((temperature, point) for name, temperature, point in cases if name == device.name)
                  for device in chosen)
    unit = DirectUnit(setup, tuple(chosen), lut.TEMPERATURES, fixed)
    [found] = run_units(direct, [unit], jobs, Path(runs) / "lut_check")
    if isinstance(found, Exception):
        raise LutCheckError(f"the direct runs failed: {found}")

    status = 0
    records = []
    for device, device_points in zip(chosen, fixed):
        device_missed = False
        for temperature in lut.TEMPERATURES:
            table = tables[device.name, temperature]
            worst = {}
            missed = []
            for point in (point for at, point in device_points if at == temperature):
                for quantity, value, reference, share, within in compare(table, point,
                                                                         found[device.name, temperature, point.name]):
                    records.append({"device": device.name, "temperature": temperature, "point": point.name,
                                    "vgs": point.vgs, "vds": point.vds, "quantity": quantity, "table": value,
                                    "direct": reference, "error_pct": share, "within": within})
                    if quantity != "Id":
                        kind, figure = "capacitance", share
                    elif abs(reference) >= FLOOR_CURRENT:
                        kind, figure = "Id", share
                    else:
                        kind, figure = "small Id", value - reference
                    if kind not in worst or abs(figure) > abs(worst[kind][0]):
                        worst[kind] = (figure, quantity, point.name)
                    if not within:
                        unit_name = "A" if quantity == "Id" else "F"
                        bound = "2 % or 1 pA" if quantity == "Id" else "2 %"
                        missed.append(f"miss: {describe(device.name, temperature, point)}: {quantity} {value:.6g} "
                                      f"{unit_name} in the table against {reference:.6g} {unit_name} direct "
                                      f"({share:+.3g} %), over {bound}")
            figures = [f"worst Id {worst['Id'][0]:+.3f} % at {worst['Id'][2]}" if "Id" in worst else
                       "no Id above 50 pA"]
            if "small Id" in worst:
                figures.append(f"worst Id below 50 pA {worst['small Id'][0] * 1e15:+.3g} fA at {worst['small Id'][2]}")
            figures.append(f"worst capacitance {worst['capacitance'][1]} {worst['capacitance'][0]:+.3f} % at "
                           f"{worst['capacitance'][2]}")
            summary = f"{device.name} at {temperature} C: {', '.join(figures)}"
            for line in missed:
                print(line, file=stream)
            print(f"{summary}; {'misses' if missed else 'passes'}", file=stream)
            device_missed |= bool(missed)
        if device.name not in listed:
            status = max(status, int(device_missed))
        elif device_missed:
            print(f"{device.name} is left out of the tables and listed in {pending_path}", file=stream)
        else:
            print(f"{device.name} passes at every temperature, so its row {lut.LEFT_OUT_PREFIX}{device.name} "
                  f"must go", file=stream)
            status = 1
    if output:
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        Path(output).write_text(json.dumps({"run": run, "records": records}, indent=1) + "\n")
    return status
