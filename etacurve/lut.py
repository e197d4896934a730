"""Device look-up tables: drain current and capacitances of each transistor flavour and size over Vgs and Vds."""

import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline

from . import decks
from .config import read as read_config
from .kit import Device, Kit
from .spice.cache import point_key
from .spice.ngspice import instance
from .spice.pool import run_units
from .spice.session import Session, SimulationSetup as Setup

KIT = "sky130A"
SECTION = "tt"
TEMPERATURES = (-40, 25, 125)
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CELSIUS_ZERO = 273.15

# Both axes run in 5 mV steps through the subthreshold grid and in coarser steps above it.
FINE_STEP_MV = 5
FINE_TOP_MV = 450
COARSE_STEP_MV = 25
HIGH_VOLTAGE = Device("sky130_fd_pr__nfet_g5v0d10v5", 1000, 500)
HIGH_VOLTAGE_TOP_MV = 5000
HIGH_VOLTAGE_STEP_MV = 50

AC_FREQUENCY = 1.0
# The Vds = 0 column of every table is taken at 1 uV, the forward limit. BSIM4 exchanges source and drain
# at Vds = 0, where the capacitances jump, and its gds leaves out the series resistance outside the channel.
FORWARD_VDS = 1e-6
CAPACITANCES = ("cgg", "cgs", "cgd", "cdd")
UNITS = {"vgs_mv": "mV", "vds_mv": "mV", "capacitance_vgs_mv": "mV", "g": "A", "thermal_voltage": "V",
         **{name: "F" for name in CAPACITANCES}}
CONVENTION = ("g = Id / (1 - exp(-Vds / vT)), the Vds = 0 column taken at Vds = 1 uV like the capacitances; "
              "for a pfet Vgs, Vds and Id are the magnitudes Vsg, Vsd and the current out of the drain; tables are "
              "indexed [Vgs, Vds]")
SWEEP_VERSION = "lut-sweep/2"
LEFT_OUT_PREFIX = "todo:lut:left-out:"


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class SweepUnit:
    """One sweep kind of one device at every temperature, in one model load."""

    setup: Setup
    device: Device
    kind: str  # currents or capacitances
    axis_mv: tuple
    temperatures: tuple
    gate_axis_mv: tuple = ()

    def __str__(self):
        return f"{self.kind} of {self.device} at {', '.join(str(t) for t in self.temperatures)} C"


def temperature_name(temperature):
    return f"n{-temperature:02d}C" if temperature < 0 else f"{temperature:03d}C"


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + CELSIUS_ZERO)


def axis(top_mv, coarse_mv=COARSE_STEP_MV):
    """Integer-millivolt axis from 0 to top_mv, 5 mV apart up to 0.45 V and coarse_mv above."""
    if top_mv <= FINE_TOP_MV or (top_mv - FINE_TOP_MV) % coarse_mv:
        raise TableError(f"an axis to {top_mv} mV does not continue the 5 mV steps in steps of {coarse_mv} mV")
    fine = np.arange(0, FINE_TOP_MV + 1, FINE_STEP_MV)
    coarse = np.arange(FINE_TOP_MV + coarse_mv, top_mv + 1, coarse_mv)
    return np.concatenate([fine, coarse])


def device_axis(device, nominal_mv):
    if device == HIGH_VOLTAGE:
        return axis(HIGH_VOLTAGE_TOP_MV, HIGH_VOLTAGE_STEP_MV)
    return axis(nominal_mv)


def devices(kit, cells):
    """The flavours and sizes the cells instantiate, and the 5 V nfet."""
    return kit.device_sizes(cells) + [HIGH_VOLTAGE]


def index_level(index, axis_mv, sign, first=0.0):
    """A B-source expression that maps a swept integer index onto the axis, in volts with the device's sign,
    the first point at first volts."""
    fine_points = FINE_TOP_MV // FINE_STEP_MV
    coarse = (int(axis_mv[-1]) - FINE_TOP_MV) / (len(axis_mv) - 1 - fine_points) / 1000
    if not np.array_equal(axis(int(axis_mv[-1]), round(coarse * 1000)), np.asarray(axis_mv)):
        raise TableError("the current axis is not 5 mV steps to 0.45 V and even steps above")
    return (f"{sign} * (v({index}) < 0.5 ? {first:g} : (v({index}) <= {fine_points} ? "
            f"{FINE_STEP_MV / 1000:g} * v({index}) : "
            f"{FINE_TOP_MV / 1000:g} + {coarse:g} * (v({index}) - {fine_points})))")


def levels(axis_mv):
    """The axis in volts as the sweeps apply it, the first point at the forward limit."""
    volts = np.asarray(axis_mv) / 1000
    volts[0] = max(volts[0], FORWARD_VDS)
    return volts


class Sweep:
    """A deck of one device, loaded at most once, with every temperature set by option temp."""

    def __init__(self, unit):
        self.unit = unit
        self.kit = Kit(unit.setup.kit, unit.setup.pdk_root)
        self.device = unit.device
        self.axis_mv = np.asarray(unit.axis_mv)
        self.seconds = 0.0
        self.simulated = 0
        self.folder = Path(unit.setup.cache) / "lut_sweeps"
        fields = {"device": str(self.device), "models": self.kit.models_path, "section": unit.setup.section,
                  "options": unit.setup.options, "temperature": unit.temperatures[0]}
        if unit.kind == "currents":
            sign = self.device.sign
            self.deck = decks.render(
                "lut_currents", gate_level=index_level("gate_index", self.axis_mv, sign),
                drain_level=index_level("drain_index", self.axis_mv, sign, FORWARD_VDS),
                device_line=self.device.instance("device", "drain", "gate", "0", "0"), **fields)
        elif unit.kind == "capacitances":
            copies, saved = self.copies()
            self.deck = decks.render("lut_capacitances", copies="\n".join(copies), saved="\n".join(saved), **fields)
        else:
            raise TableError(f"unknown sweep kind {unit.kind!r}")
        self.digest = self.kit.model_digest(unit.setup.section)
        self.session = Session(self.deck, None, self.digest)

    def copies(self):
        """Per drain level, one copy with its gate driven and one with its drain driven, each gate through a
        zero-volt source of its own so that its current can be read."""
        sign = self.device.sign
        lines = []
        saved = []
        for column, millivolts in enumerate(self.axis_mv):
            drain = sign * max(millivolts / 1000, FORWARD_VDS)
            # The source swings in quadrature with the gate, so the gate current's real part is omega Cgs:
            # the gate conducts nothing (igcmod and igbmod are 0 throughout the kit's models).
            lines += [
                f"v_gate_sense_g{column} gate_g{column} gate_driven 0",
                f"v_drain_g{column} drain_g{column} 0 {drain:.9g}",
                f"v_source_g{column} source_g{column} 0 dc 0 ac 1 90",
                self.device.instance(f"g{column}", f"drain_g{column}", f"gate_g{column}", f"source_g{column}", "0"),
                f"v_gate_sense_d{column} gate_d{column} gate 0",
                f"v_drain_d{column} drain_d{column} 0 {drain:.9g} ac 1",
                self.device.instance(f"d{column}", f"drain_d{column}", f"gate_d{column}", "0", "0"),
            ]
            saved.append(f".save i(v_gate_sense_g{column}) i(v_gate_sense_d{column}) i(v_drain_d{column})")
        return lines, saved

    def key(self, temperature):
        return point_key(SWEEP_VERSION, self.deck, self.unit.kind, self.unit.axis_mv, self.unit.gate_axis_mv,
                         temperature, AC_FREQUENCY, FORWARD_VDS, instance().version, self.digest)

    @property
    def load_seconds(self):
        return self.session.load_seconds

    def command(self, line):
        return self.session.load().command(line)

    def run(self, temperature):
        """The raw sweep at one temperature: branch currents as ngspice gives them, stored so that a change in
        what is derived from them never meets a stale stored value."""
        path = self.folder / f"{self.key(temperature)}.npz"
        if path.is_file():
            with np.load(path) as data:
                return {name: data[name] for name in data.files}
        start = time.monotonic()
        loading = self.load_seconds
        self.command(f"option temp={temperature}")
        result = self.currents() if self.unit.kind == "currents" else self.capacitances()
        self.simulated += 1
        for name, values in result.items():
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.unit} at {temperature} C: {name} holds a non-finite value")
        self.seconds += time.monotonic() - start - (self.load_seconds - loading)
        self.folder.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".partial.npz")
        np.savez_compressed(partial, **result)
        partial.replace(path)
        return result

    def currents(self):
        simulator = instance()
        size = self.axis_mv.size
        self.command("save gate drain v_drain#branch")
        self.command(f"dc v_drain_index 0 {size - 0.5} 1 v_gate_index 0 {size - 0.5} 1")
        sign = self.device.sign
        # the outer sweep is the gate's, so rows run over Vgs and columns over Vds
        gate = sign * simulator.vector("gate").reshape(size, size)
        drain = sign * simulator.vector("drain").reshape(size, size)
        if np.max(np.abs(gate - self.axis_mv[:, None] / 1000)) > 1e-9 or \
                np.max(np.abs(drain - levels(self.axis_mv)[None, :])) > 1e-12:
            raise TableError(f"{self.unit}: the DC sweep's biases are not the axis")
        result = {"drain_branch": simulator.vector("v_drain#branch").reshape(size, size)}
        self.command("destroy all")
        return result

    def capacitances(self):
        simulator = instance()
        rows = np.asarray(self.unit.gate_axis_mv)
        columns = self.axis_mv.size
        names = ("v_gate_sense_g", "v_gate_sense_d", "v_drain_d")
        result = {name: np.zeros((rows.size, columns), dtype=complex) for name in names}
        for row, millivolts in enumerate(rows):
            level = self.device.sign * millivolts / 1000
            self.command(f"alter v_gate dc = {level:.9g}")
            self.command(f"alter v_gate_driven dc = {level:.9g}")
            self.command(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
            for name in names:
                result[name][row] = [simulator.complex_vector(f"{name}{column}#branch")[0]
                                     for column in range(columns)]
            self.command("destroy all")
        return result

    def close(self):
        if self.session.loaded:
            instance().remove_circuit()
            self.session.loaded = False


def drain_current(device, raw):
    """Id into the drain, or for a pfet out of it, from v_drain's branch current, which flows into the drain."""
    return device.sign * np.asarray(raw["drain_branch"])


def conductance(device, temperature, axis_mv, raw):
    """g = Id / (1 - exp(-Vds / vT)). Its first column is Id at the forward limit over the same factor, which
    is the limit at Vds = 0 of the terminal current; BSIM4's gds leaves out the series resistance outside the
    channel and came out 1.28 times too high on nfet_01v8 at -40 C and Vgs 1.80 V."""
    vt = thermal_voltage(temperature)
    g = drain_current(device, raw) / -np.expm1(-levels(axis_mv)[None, :] / vt)
    low = np.argwhere(~(g > 0))
    if low.size:
        row, column = low[0]
        raise TableError(f"{device.name} at {temperature} C: g is {g[row, column]:.4g} A, not positive, at "
                         f"Vgs {axis_mv[row]} mV, Vds {axis_mv[column]} mV")
    return g


def capacitances(raw):
    """Cgg and Cgs from the gate current of the copy whose gate is driven (its source swings in quadrature),
    Cgd and Cdd from the copy whose drain is driven."""
    omega = 2 * math.pi * AC_FREQUENCY
    # a source's branch current flows from its positive node through it, so into the device it is -i
    gate = -np.asarray(raw["v_gate_sense_g"]) / omega
    return {"cgg": gate.imag, "cgs": gate.real, "cgd": np.asarray(raw["v_gate_sense_d"]).imag / omega,
            "cdd": -np.asarray(raw["v_drain_d"]).imag / omega}


def sweep(unit):
    """Every temperature of one sweep unit, each answered from the stored sweeps where it can be."""
    session = Sweep(unit)
    try:
        tables = {temperature: session.run(temperature) for temperature in unit.temperatures}
    finally:
        session.close()
    return {"tables": tables, "load_seconds": session.load_seconds, "sweep_seconds": session.seconds,
            "simulated_temperatures": session.simulated}


def write(folder, device, temperature, axis_mv, gate_axis_mv, currents, capacitances, run):
    """One device at one temperature as an .npz file, from {"g": ...} and the four capacitances."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{device.name}__{temperature_name(temperature)}.npz"
    arrays = {
        "vgs_mv": np.asarray(axis_mv, dtype=np.int64),
        "vds_mv": np.asarray(axis_mv, dtype=np.int64),
        "capacitance_vgs_mv": np.asarray(gate_axis_mv, dtype=np.int64),
        "g": np.asarray(currents["g"]),
        **{name: np.asarray(capacitances[name]) for name in CAPACITANCES},
        "thermal_voltage": np.float64(thermal_voltage(temperature)),
        "temperature": np.int64(temperature),
        "device": np.str_(device.name),
        "units": np.str_(json.dumps(UNITS)),
        "convention": np.str_(CONVENTION),
        "run": np.str_(json.dumps(run)),
    }
    for name, values in arrays.items():
        if np.asarray(values).dtype.kind == "f" and not np.all(np.isfinite(values)):
            raise TableError(f"{path.name}: {name} holds a non-finite value")
    partial = path.with_suffix(".partial.npz")
    np.savez_compressed(partial, **arrays)
    partial.replace(path)
    return path


def table_path(folder, device, temperature):
    return Path(folder) / f"{device.name}__{temperature_name(temperature)}.npz"


class Table:
    """One stored table with cubic splines on log g and on each capacitance. Every user of the tables reads
    them here."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"no table {self.path}")
        try:
            with np.load(self.path) as data:
                stored = {name: data[name] for name in data.files}
        except Exception as error:
            raise TableError(f"{self.path} is not a readable table: {error}") from None
        required = ("vgs_mv", "vds_mv", "capacitance_vgs_mv", "g", "thermal_voltage", "temperature", "device",
                    *CAPACITANCES)
        missing = [name for name in required if name not in stored]
        if missing:
            raise TableError(f"{self.path} has no {', '.join(missing)}")
        axes = {}
        for name in ("vgs_mv", "vds_mv", "capacitance_vgs_mv"):
            values = stored[name]
            if values.ndim != 1 or values.dtype.kind not in "iu" or values.size < 4 or np.any(np.diff(values) <= 0):
                raise TableError(f"{self.path}: {name} is not a rising integer-millivolt axis of four points or more")
            axes[name] = values
        for name in ("g", *CAPACITANCES):
            if not np.all(np.isfinite(stored[name])):
                raise TableError(f"{self.path}: {name} holds a non-finite value")
        expected = {"g": (axes["vgs_mv"].size, axes["vds_mv"].size)}
        expected.update({name: (axes["capacitance_vgs_mv"].size, axes["vds_mv"].size) for name in CAPACITANCES})
        for name, shape in expected.items():
            if stored[name].shape != shape:
                raise TableError(f"{self.path}: {name} is {stored[name].shape}, not {shape} as its axes give")
        if np.any(stored["g"] <= 0):
            raise TableError(f"{self.path}: g is not positive everywhere")
        self.device = str(stored["device"])
        self.temperature = int(stored["temperature"])
        self.thermal_voltage = float(stored["thermal_voltage"])
        self.vgs = axes["vgs_mv"] / 1000
        self.vds = axes["vds_mv"] / 1000
        self.capacitance_vgs = axes["capacitance_vgs_mv"] / 1000
        self.log_g = RectBivariateSpline(self.vgs, self.vds, np.log(stored["g"]), kx=3, ky=3, s=0)
        self.splines = {name: RectBivariateSpline(self.capacitance_vgs, self.vds, stored[name], kx=3, ky=3, s=0)
                        for name in CAPACITANCES}

    def inside(self, vgs, vds, gate_axis):
        for value, low, high, what in ((vgs, gate_axis[0], gate_axis[-1], "Vgs"),
                                       (vds, self.vds[0], self.vds[-1], "Vds")):
            if not np.all((np.asarray(value) >= low) & (np.asarray(value) <= high)):
                raise TableError(f"{self.path.name}: {what} {value} V lies outside {low:g} to {high:g} V")

    def current(self, vgs, vds):
        """Drain current in amperes at Vgs and Vds in volts (magnitudes for a pfet)."""
        self.inside(vgs, vds, self.vgs)
        g = np.exp(self.log_g.ev(vgs, vds))
        return g * -np.expm1(-np.asarray(vds, dtype=float) / self.thermal_voltage)

    def efficiency(self, vgs, vds):
        """gm / Id in 1/V, the slope of log Id in Vgs."""
        self.inside(vgs, vds, self.vgs)
        return self.log_g.ev(vgs, vds, dx=1)

    def capacitance(self, name, vgs, vds):
        """One of Cgg, Cgs, Cgd and Cdd in farads."""
        if name not in self.splines:
            raise TableError(f"no capacitance {name!r}; the tables hold {', '.join(CAPACITANCES)}")
        self.inside(vgs, vds, self.capacitance_vgs)
        return self.splines[name].ev(vgs, vds)


def read(folder, device, temperature):
    table = Table(table_path(folder, device, temperature))
    if table.device != device.name or table.temperature != temperature:
        raise TableError(f"{table.path} holds {table.device} at {table.temperature} C, not {device.name} at "
                         f"{temperature} C")
    return table


def left_out(pending_text):
    """Devices that signoff/pending lists as left out of the written tables."""
    names = set()
    for line in pending_text.splitlines():
        words = line.split()
        if words and words[0].startswith(LEFT_OUT_PREFIX):
            names.add(words[0][len(LEFT_OUT_PREFIX):])
    return names


def setup_for(cache, root="."):
    data = read_config(Path(root) / "signoff/common.toml", Path(root))
    try:
        options = data["spice"]["options"]
    except KeyError:
        raise TableError("signoff/common.toml has no [spice] options") from None
    kit = Kit(KIT)
    return Setup(kit=KIT, pdk_root=str(kit.root.parent), section=SECTION, options=options,
                 cache=str(Path(cache).resolve()))


def device_set(kit, full, root="."):
    """The CI set, the six current-source model cells' devices, or with full every cell of the CI
    sample's configuration, each with the 5 V nfet."""
    if full:
        cells = read_config(Path(root) / "signoff/etacurve.toml", Path(root))["library"]["cells"]
    else:
        from .csm.build import CELLS
        cells = list(CELLS)
    return devices(kit, cells)


def units_for(setup, chosen, nominal_mv, temperatures):
    units = []
    for device in chosen:
        axis_mv = tuple(int(value) for value in device_axis(device, nominal_mv))
        # The capacitances keep the currents' 5 mV Vgs steps: at 125 C BSIM4's Cgs steps down within one
        # 5 mV interval near Vds = 0, and a 25 mV axis missed it by 3.7 % (reports/lut.md).
        units.append(SweepUnit(setup, device, "capacitances", axis_mv, tuple(temperatures), axis_mv))
        units.append(SweepUnit(setup, device, "currents", axis_mv, tuple(temperatures)))
    return units


def run(full, names, jobs, cache, runs, output, pending, command, commit, date, root="."):
    """Sweep, write and summarise the tables; a failed sweep writes nothing of its device."""
    start = time.monotonic()
    setup = setup_for(Path(cache), root)
    kit = Kit(KIT)
    header, _ = kit.liberty_structure(["sky130_fd_sc_hd__inv_1"])
    nominal_mv = round(header.nominal_voltage * 1000)
    chosen = device_set(kit, full, root)
    if names:
        unknown = sorted(set(names) - {device.name for device in chosen})
        if unknown:
            raise TableError(f"devices {', '.join(unknown)} are not in the set; it holds "
                             f"{', '.join(device.name for device in chosen)}")
        chosen = [device for device in chosen if device.name in names]
    # The longest units go first, so that the 5 V nfet's capacitances do not start last.
    units = sorted(units_for(setup, chosen, nominal_mv, TEMPERATURES),
                   key=lambda unit: (unit.kind != "capacitances", -len(unit.axis_mv)))
    results = dict(zip(((unit.device, unit.kind) for unit in units), run_units(sweep, units, jobs, Path(runs) / "lut")))
    kinds = {(unit.device, unit.kind): unit for unit in units}

    listed = left_out(Path(pending).read_text()) if pending else set()
    the_run = {"command": command, "commit": commit, "date": date}
    status = 0
    summary = {"run": the_run, "devices": [], "units": [], "left_out": sorted(listed)}
    for device in chosen:
        current_sweep, capacitance_sweep = results[device, "currents"], results[device, "capacitances"]
        failed = [result for result in (capacitance_sweep, current_sweep) if isinstance(result, Exception)]
        if failed:
            print(f"etacurve lut: {device.name}: {failed[0]}", file=sys.stderr)
            status = 1
            continue
        axis_mv, gate_axis_mv = kinds[device, "currents"].axis_mv, kinds[device, "capacitances"].gate_axis_mv
        try:
            derived = {temperature: ({"g": conductance(device, temperature, axis_mv,
                                                       current_sweep["tables"][temperature])},
                                     capacitances(capacitance_sweep["tables"][temperature]))
                       for temperature in TEMPERATURES}
        except TableError as error:
            print(f"etacurve lut: {error}", file=sys.stderr)
            status = 1
            continue
        folder, other = (Path(output) / "left_out", Path(output)) if device.name in listed else \
            (Path(output), Path(output) / "left_out")
        for temperature, (g, capacitance) in derived.items():
            table_path(other, device, temperature).unlink(missing_ok=True)
            write(folder, device, temperature, axis_mv, gate_axis_mv, g, capacitance, the_run)
        summary["devices"].append(device.name)
        for kind, result in (("capacitances", capacitance_sweep), ("currents", current_sweep)):
            unit = kinds[device, kind]
            summary["units"].append({"device": device.name, "kind": kind, "points":
                                     len(unit.axis_mv) * (len(unit.gate_axis_mv) or len(unit.axis_mv)),
                                     "temperatures": len(unit.temperatures),
                                     **{key: result[key] for key in ("load_seconds", "sweep_seconds", "unit_seconds",
                                                                     "simulated_temperatures") if key in result}})
    summary["seconds"] = time.monotonic() - start
    Path(output).mkdir(parents=True, exist_ok=True)
    (Path(output) / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return status
