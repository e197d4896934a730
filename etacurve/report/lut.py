"""reports/lut.md from the device tables, etacurve lut's summary and the records of etacurve check lut."""

import json
import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline

from .. import lut
from ..checks.lut import BANDS, CAPACITANCE_SHARE, FLOOR_CURRENT, LutCheckError, capacitance_verdict, current_verdict
from ..kit import Device

PREFIX = "sky130_fd_pr__"
GENERATOR = "etacurve report lut"
PLOT_TEMPERATURE = 25
PLOT_DRAINS = (0.05, 0.3)
PLOT_STEP_MV = 1
# A share of a capacitance near zero means little, and pfet_01v8_hvt's Cgs crosses zero at Vds = 0 and 125 C,
# so the axis study judges in percent only where the stored value is at least this share of Cgg.
SMALL_SHARE = 0.01
QUANTITIES = ("Id", *lut.CAPACITANCES)
UNIT_NUMBERS = ("points", "load_seconds", "sweep_seconds", "unit_seconds", "simulated_temperatures")
RECORD_NUMBERS = ("temperature", "vgs", "vds", "table", "direct", "error_pct")


class ReportError(RuntimeError):
    pass


def short(name):
    return name.removeprefix(PREFIX)


def device_of(name):
    found = re.fullmatch(r"(.+)__w(\d+)_l(\d+)", name)
    if not found:
        raise ReportError(f"{name!r} is not a device name of the form FLAVOUR__wWIDTH_lLENGTH")
    return Device(found[1], int(found[2]), int(found[3]))


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where} is {value!r}, not a finite number")
    return value


def read_json(path, writer):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {path}; {writer} writes it")
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{path} is not readable JSON: {error}") from None


def read_run(data, path):
    run = data.get("run")
    if not isinstance(run, dict) or any(not isinstance(run.get(key), str) for key in ("command", "commit", "date")):
        raise ReportError(f"{path} names no run with a command, a commit and a date")
    return run


def read_summary(path):
    data = read_json(path, "etacurve lut")
    for key in ("devices", "units"):
        if not isinstance(data.get(key), list):
            raise ReportError(f"{path} has no list of {key}")
    run = read_run(data, path)
    for index, unit in enumerate(data["units"]):
        where = f"{path}: unit {index}"
        if (not isinstance(unit, dict) or unit.get("device") not in data["devices"]
                or unit.get("kind") not in ("currents", "capacitances")):
            raise ReportError(f"{where} is not a currents or capacitances unit of a listed device")
        for key in UNIT_NUMBERS:
            number(unit.get(key), f"{where}'s {key}")
    for name in data["devices"]:
        kinds = sorted(unit["kind"] for unit in data["units"] if unit["device"] == name)
        if kinds != ["capacitances", "currents"]:
            raise ReportError(f"{path} does not hold one currents and one capacitances unit of {name}")
    return {"run": run, "devices": data["devices"], "units": data["units"], "left_out": data.get("left_out", []),
            "seconds": data.get("seconds")}


def read_check(path, devices):
    data = read_json(path, "etacurve check lut")
    if not isinstance(data.get("records"), list):
        raise ReportError(f"{path} has no list of records")
    run = read_run(data, path)
    for index, record in enumerate(data["records"]):
        where = f"{path}: record {index}"
        if not isinstance(record, dict):
            raise ReportError(f"{where} is not an object")
        for key in RECORD_NUMBERS:
            number(record.get(key), f"{where}'s {key}")
        if record.get("device") not in devices:
            raise ReportError(f"{where} is of {record.get('device')!r}, which summary.json does not list")
        if record.get("quantity") not in QUANTITIES or not isinstance(record.get("point"), str):
            raise ReportError(f"{where} has no point name or a quantity outside {', '.join(QUANTITIES)}")
        if not isinstance(record.get("within"), bool):
            raise ReportError(f"{where}'s within is {record.get('within')!r}, not true or false")
    return {"run": run, "records": data["records"]}


def table_folder(folder, summary, name):
    return Path(folder) / "left_out" if name in summary["left_out"] else Path(folder)


def read_build(folder):
    """summary.json, check.json and every table the summary lists, read before anything is simulated."""
    folder = Path(folder)
    summary = read_summary(folder / "summary.json")
    check = read_check(folder / "check.json", summary["devices"])
    tables = {}
    for name in summary["devices"]:
        device = device_of(name)
        for temperature in lut.TEMPERATURES:
            tables[name, temperature] = lut.read(table_folder(folder, summary, name), device, temperature)
    return {"folder": folder, "summary": summary, "check": check, "tables": tables}


def run_text(run):
    return f"`{run['command']}` at commit {run['commit']} on {run['date']}"


def listing(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def millivolts(volts):
    return np.rint(np.asarray(volts) * 1000).astype(int)


def describe_axis(volts):
    """An axis as its stretches of equal steps, such as 0 to 0.45 V in 5 mV steps, then to 1.8 V in 25 mV steps."""
    mv = millivolts(volts)
    steps = np.diff(mv)
    parts = []
    start = 0
    for index in range(1, steps.size + 1):
        if index == steps.size or steps[index] != steps[start]:
            ending = f"to {mv[index] / 1000:g} V in {steps[start]} mV steps"
            parts.append(f"{mv[0] / 1000:g} {ending}" if not parts else f"then {ending}")
            start = index
    return ", ".join(parts)


def flavours(devices):
    found = {}
    for name in devices:
        device = device_of(name)
        found.setdefault(device.flavour, []).append(device)
    return found


def table_lines(build):
    lines = ["| flavour | sizes W/L (um) | Vgs and Vds | capacitance Vgs | temperatures |", "|---|---|---|---|---|"]
    for flavour, members in flavours(build["summary"]["devices"]).items():
        sizes = ", ".join(f"{device.width_nm / 1000:g}/{device.length_nm / 1000:g}" for device in members)
        axes = {(describe_axis(table.vgs), describe_axis(table.capacitance_vgs))
                for (name, _), table in build["tables"].items() if device_of(name).flavour == flavour}
        currents = " or ".join(sorted({gate for gate, _ in axes}))
        capacitances = " or ".join(sorted({gate for _, gate in axes}))
        temperatures = ", ".join(f"{temperature} C" for temperature in lut.TEMPERATURES)
        lines.append(f"| {short(flavour)} | {sizes} | {currents} | {capacitances} | {temperatures} |")
    return lines


def sign_lines(build):
    """Where a stored capacitance is not positive, read at the table's own grid points."""
    rows = []
    for (name, temperature), table in build["tables"].items():
        gate, drain = np.meshgrid(table.capacitance_vgs, table.vds, indexing="ij")
        for quantity in lut.CAPACITANCES:
            values = table.capacitance(quantity, gate, drain)
            low = values <= 0
            if low.any():
                drains = ", ".join(f"{vds:g}" for vds in sorted(set(drain[low].tolist())))
                rows.append(f"| {short(name)} | {temperature} C | {quantity} | {int(low.sum())} | "
                            f"{gate[low].min():g} to {gate[low].max():g} | {drains} | {values.min() * 1e18:.3g} |")
    if not rows:
        return ["Every stored capacitance is positive."]
    return ["Every stored capacitance is positive except at the grid points below.", "",
            "| device | temperature | capacitance | points | Vgs (V) | Vds (V) | lowest (aF) |",
            "|---|---|---|---|---|---|---|", *rows]


def check_figures(records):
    """Per device and temperature, the worst Id share at 50 pA and above, the largest Id error in amperes
    below it and the worst capacitance share, each with its point, and whether any figure missed."""
    found = {}
    for record in records:
        where = f"check.json: {record['device']} at {record['temperature']} C, point {record['point']}"
        try:
            if record["quantity"] == "Id":
                share, within = current_verdict(record["table"], record["direct"])
            else:
                share, within = capacitance_verdict(record["table"], record["direct"])
        except LutCheckError as error:
            raise ReportError(f"{where}, {record['quantity']}: {error}") from None
        if within != record["within"]:
            raise ReportError(f"{where}, {record['quantity']}: the record says within is {record['within']}, "
                              f"but {record['table']!r} against {record['direct']!r} gives {within}")
        if record["quantity"] != "Id":
            kind, figure = "capacitance", share
        elif abs(record["direct"]) >= FLOOR_CURRENT:
            kind, figure = "Id", share
        else:
            kind, figure = "small Id", record["table"] - record["direct"]
        entry = found.setdefault((record["device"], record["temperature"]), {"missed": False})
        entry["missed"] |= not within
        if kind not in entry or abs(figure) > abs(entry[kind][0]):
            entry[kind] = (figure, record["quantity"], record["point"])
    return found


def check_lines(build):
    figures = check_figures(build["check"]["records"])
    lines = ["| device | temperature | worst Id from 50 pA | largest Id error below 50 pA | worst capacitance | "
             "verdict |", "|---|---|---|---|---|---|"]
    missed = []
    unchecked = []
    for name in build["summary"]["devices"]:
        for temperature in lut.TEMPERATURES:
            entry = figures.get((name, temperature))
            if entry is None:
                unchecked.append(f"{short(name)} at {temperature} C")
                lines.append(f"| {short(name)} | {temperature} C | | | | not checked |")
                continue
            current = f"{entry['Id'][0]:+.2g} % at {entry['Id'][2]}" if "Id" in entry else "none"
            small = (f"{entry['small Id'][0] * 1e15:+.3g} fA at {entry['small Id'][2]}" if "small Id" in entry
                     else "none")
            capacitance = (f"{entry['capacitance'][1]} {entry['capacitance'][0]:+.2g} % at {entry['capacitance'][2]}"
                           if "capacitance" in entry else "none")
            verdict = "misses" if entry["missed"] else "passes"
            if entry["missed"]:
                missed.append(f"{short(name)} at {temperature} C")
            lines.append(f"| {short(name)} | {temperature} C | {current} | {small} | {capacitance} | {verdict} |")
    rows = len(build["summary"]["devices"]) * len(lut.TEMPERATURES)
    if missed:
        notes = [f"{len(missed)} of the {rows} rows miss, namely {', '.join(missed)}."]
    elif unchecked:
        notes = ["Every checked row passes."]
    else:
        notes = [f"All {rows} rows pass."]
    if unchecked:
        notes.append(f"The check holds no records of {', '.join(unchecked)}, so these were not checked.")
    if build["summary"]["left_out"]:
        notes.append(f"The devices {', '.join(short(name) for name in build['summary']['left_out'])} are left out "
                     f"of the delivered tables and are read from the left_out folder.")
    return lines + ["", " ".join(notes)]


def cost_lines(summary):
    lines = ["| device | load (s) | currents (s) | capacitances (s) |", "|---|---|---|---|"]
    totals = {"load": 0.0, "currents": 0.0, "capacitances": 0.0}
    for name in summary["devices"]:
        units = {unit["kind"]: unit for unit in summary["units"] if unit["device"] == name}
        load = sum(unit["load_seconds"] for unit in units.values())
        totals["load"] += load
        cells = []
        for kind in ("currents", "capacitances"):
            unit = units[kind]
            totals[kind] += unit["sweep_seconds"]
            simulated = unit["simulated_temperatures"]
            if simulated == 0:
                cells.append("stored")
            elif simulated < len(lut.TEMPERATURES):
                cells.append(f"{unit['sweep_seconds']:.1f} ({simulated} of {len(lut.TEMPERATURES)} temperatures)")
            else:
                cells.append(f"{unit['sweep_seconds']:.1f}")
        lines.append(f"| {short(name)} | {load:.1f} | {' | '.join(cells)} |")
    lines.append(f"| all | {totals['load']:.1f} | {totals['currents']:.1f} | {totals['capacitances']:.1f} |")
    if summary["seconds"] is not None:
        lines += ["", f"The whole run took {number(summary['seconds'], 'summary.json seconds'):.0f} s of wall time."]
    return lines


def plotted(build):
    """The device of each flavour drawn in the figures: the largest width of the delivered sizes, or of the
    left-out sizes where none is delivered, since a device is left out for a miss at one temperature."""
    chosen = {}
    for names in (build["summary"]["devices"], delivered(build["summary"])):
        for flavour, members in flavours(names).items():
            chosen[flavour] = max(members, key=lambda device: (device.width_nm, -device.length_nm))
    return chosen


def draw(table, device, path, source):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    top_mv = int(millivolts(table.vgs[-1]))
    vgs = np.arange(0, top_mv + 1, PLOT_STEP_MV) / 1000
    drains = (*PLOT_DRAINS, float(table.vds[-1]))
    pfet = device.sign < 0
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.5))
    for vds in drains:
        held = np.full_like(vgs, vds)
        current = table.current(vgs, held)
        efficiency = table.efficiency(vgs, held)
        left.semilogy(vgs, current, label=f"{'Vsd' if pfet else 'Vds'} {vds:g} V")
        right.semilogx(current, efficiency, label=f"{'Vsd' if pfet else 'Vds'} {vds:g} V")
    right.axhline(1 / table.thermal_voltage, color="grey", linestyle="--", linewidth=0.8, label="1 / vT")
    left.set_xlabel("Vsg (V)" if pfet else "Vgs (V)")
    left.set_ylabel("current out of the drain (A)" if pfet else "Id (A)")
    right.set_xlabel("current out of the drain (A)" if pfet else "Id (A)")
    right.set_ylabel("gm / Id (1/V)")
    for axes in (left, right):
        axes.grid(True, which="major", linewidth=0.4)
        axes.legend(fontsize=7)
    figure.suptitle(f"{short(device.flavour)}, W {device.width_nm / 1000:g} um, L {device.length_nm / 1000:g} um, "
                    f"at {table.temperature} C", fontsize=9)
    figure.text(0.01, 0.01, f"{GENERATOR} from the tables of {source}", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Source": source})
    pyplot.close(figure)


def falling(table, device):
    """Where the drain current of a figure's curve falls as Vgs rises, as (Vds, highest such Vgs) in volts."""
    found = []
    for vds in (*PLOT_DRAINS, float(table.vds[-1])):
        vgs = np.arange(0, int(millivolts(table.vgs[-1])) + 1, PLOT_STEP_MV) / 1000
        negative = vgs[table.efficiency(vgs, np.full_like(vgs, vds)) < 0]
        if negative.size:
            found.append((vds, float(negative.max())))
    return found


def figure_lines(build, output, figures):
    figures = Path(figures)
    figures.mkdir(parents=True, exist_ok=True)
    source = build["summary"]["run"]
    source_text = f"{source['command']} at commit {source['commit']} on {source['date']}"
    relative = Path(os.path.relpath(figures, Path(output).resolve().parent))
    chosen = plotted(build)
    tops = sorted({float(build["tables"][device.name, PLOT_TEMPERATURE].vds[-1]) for device in chosen.values()})
    lines = [f"Each figure draws the largest width of one flavour at {PLOT_TEMPERATURE} C through `Table`, at "
             f"{PLOT_STEP_MV} mV steps of Vgs, for Vds of {' V, '.join(f'{vds:g}' for vds in PLOT_DRAINS)} V and "
             f"the top of the axis ({' or '.join(f'{top:g} V' for top in tops)}). The left panel gives the drain "
             "current and the right panel gm/Id against it, with the subthreshold limit 1 / vT dashed. A pfet's "
             "figure gives magnitudes.", ""]
    notes = []
    for flavour, device in chosen.items():
        name = f"{flavour}.png"
        table = build["tables"][device.name, PLOT_TEMPERATURE]
        draw(table, device, figures.resolve() / name, source_text)
        lines += [f"![{short(flavour)} at W {device.width_nm / 1000:g} um, L {device.length_nm / 1000:g} um and "
                  f"{PLOT_TEMPERATURE} C]({(relative / name).as_posix()})", ""]
        for vds, vgs in falling(table, device):
            notes.append(f"At a drain voltage of {vds:g} V the current of {short(device.name)} falls as the gate "
                         f"voltage rises up to {vgs:g} V, so its gm/Id is negative there.")
    if notes:
        lines += [" ".join(notes), ""]
    left_out = sorted(short(device.name) for device in chosen.values()
                      if device.name in build["summary"]["left_out"])
    if left_out:
        lines += [f"The figures of {', '.join(left_out)} come from tables that are left out of the delivered ones "
                  "for the misses listed above.", ""]
    return lines


def stored_capacitances(table):
    with np.load(table.path) as data:
        return {name: data[name] for name in lut.CAPACITANCES}


def compare_axis(gate_mv, drain_mv, stored):
    """Per capacitance, a spline through the stored Vgs points of the 25 mV grid against the stored values at the
    Vgs points off it, at every Vds. "worst" is the error in percent of the stored value with its Vgs and Vds, the
    spline's value and the stored values along Vgs around it. "small" is the count, the largest error in farads
    with its Vgs and Vds, and the lowest stored value of the points below the floor."""
    gate_mv = np.asarray(gate_mv)
    kept = gate_mv % lut.COARSE_STEP_MV == 0
    if kept.sum() < 4 or kept.all():
        raise ReportError(f"the capacitance Vgs axis holds {kept.sum()} points on the 25 mV grid and "
                          f"{(~kept).sum()} off it, and the study needs four on it and one off it")
    gate = gate_mv / 1000
    drain = np.asarray(drain_mv) / 1000
    rows = np.flatnonzero(~kept)
    total = np.asarray(stored["cgg"])[rows]
    if np.any(total <= 0):
        raise ReportError("Cgg is not positive everywhere")
    result = {}
    for name in lut.CAPACITANCES:
        values = np.asarray(stored[name])
        if values.shape != (gate.size, drain.size):
            raise ReportError(f"{name} is {values.shape}, not {(gate.size, drain.size)} as its axes give")
        spline = RectBivariateSpline(gate[kept], drain, values[kept], kx=3, ky=3, s=0)
        difference = spline(gate[rows], drain) - values[rows]
        judged = values[rows] >= SMALL_SHARE * total
        share = 100 * difference / np.where(judged, values[rows], 1.0)
        entry = {"worst": None, "small": None}
        if judged.any():
            row, column = np.unravel_index(np.argmax(np.where(judged, np.abs(share), -1.0)), share.shape)
            full_row = rows[row]
            around = range(max(full_row - 1, 0), min(full_row + 2, gate.size))
            entry["worst"] = (float(share[row, column]), float(gate[full_row]), float(drain[column]),
                              float(values[full_row, column] + difference[row, column]),
                              [(float(gate[index]), float(values[index, column])) for index in around])
        below = ~judged
        if below.any():
            row, column = np.unravel_index(np.argmax(np.where(below, np.abs(difference), -1.0)), share.shape)
            entry["small"] = (int(below.sum()), float(difference[row, column]), float(gate[rows[row]]),
                              float(drain[column]), float(values[rows][below].min()))
        result[name] = entry
    return result


def delivered(summary):
    return [name for name in summary["devices"] if name not in summary["left_out"]]


def axis_study(build):
    """The 25 mV comparison on every table, left out or not, with the table's Vgs rows and those of the 25 mV
    grid."""
    study = []
    for name in build["summary"]["devices"]:
        for temperature in lut.TEMPERATURES:
            table = build["tables"][name, temperature]
            gate_mv = millivolts(table.capacitance_vgs)
            if not np.array_equal(gate_mv, millivolts(table.vgs)):
                raise ReportError(f"{table.path.name}: the capacitances' Vgs axis is not the currents' axis, "
                                  "which the axis study reads as the table's own")
            try:
                result = compare_axis(gate_mv, millivolts(table.vds), stored_capacitances(table))
            except ReportError as error:
                raise ReportError(f"{table.path.name}: {error}") from None
            study.append({"device": name, "temperature": temperature, "top": float(table.capacitance_vgs[-1]),
                          "rows": int(gate_mv.size), "grid_rows": int(np.sum(gate_mv % lut.COARSE_STEP_MV == 0)),
                          **result})
    return study


def study_lines(study, source):
    off_grid = sorted({entry["rows"] - entry["grid_rows"] for entry in study})
    lines = ["The tables hold the capacitances on the currents' Vgs axis, with its 5 mV steps up to 0.45 V. This "
             "section measures on the stored tables what a 25 mV axis would lose. For each table we fit "
             "each capacitance with a cubic spline, as `Table` does, through the stored Vgs points on the 25 mV grid "
             f"and every Vds point. We then compare the spline with the stored values at the "
             f"{' or '.join(str(count) for count in off_grid)} Vgs {'point' if off_grid == [1] else 'points'} off "
             "that grid, at every Vds. A figure is the spline's worst error in percent of the stored value, at the "
             "Vgs and Vds given in volts, over the points where the stored value is at least "
             f"{100 * SMALL_SHARE:g} % of Cgg at the same bias. The tables come from the run {run_text(source)}.", "",
             "| device | temperature | cgg | cgs | cgd | cdd |", "|---|---|---|---|---|---|"]
    worst = None
    over = []
    small = []
    for entry in study:
        where = f"{short(entry['device'])} at {entry['temperature']} C"
        cells = []
        for name in lut.CAPACITANCES:
            figure = entry[name]["worst"]
            if figure is None:
                cells.append("none")
            else:
                cells.append(f"{figure[0]:+.2g} % at {figure[1]:g}, {figure[2]:g}")
                if worst is None or abs(figure[0]) > abs(worst[0][0]):
                    worst = (figure, f"{name} of {where}")
            if entry[name]["small"]:
                count, error, vgs, vds, lowest = entry[name]["small"]
                small.append(f"| {short(entry['device'])} | {entry['temperature']} C | {name} | {count} | "
                             f"{lowest * 1e18:.3g} | {error * 1e18:+.3g} at {vgs:g}, {vds:g} |")
        if any(entry[name]["worst"] and abs(entry[name]["worst"][0]) > 100 * CAPACITANCE_SHARE
               for name in lut.CAPACITANCES):
            over.append(where)
        lines.append(f"| {short(entry['device'])} | {entry['temperature']} C | {' | '.join(cells)} |")
    bound = f"the check's {100 * CAPACITANCE_SHARE:g} % bound for capacitances"
    notes = []
    if worst is None:
        notes.append(f"No stored value off the 25 mV grid reaches {100 * SMALL_SHARE:g} % of Cgg.")
    else:
        figure, where = worst
        around = figure[4]
        notes.append(f"The worst error is {figure[0]:+.2g} %, in {where} at {figure[1]:g} V and {figure[2]:g} V. "
                     f"There the spline gives {figure[3] * 1e18:.4g} aF and the table stores "
                     f"{listing([f'{value * 1e18:.4g}' for _, value in around])} aF at Vgs "
                     f"{listing([f'{vgs:g}' for vgs, _ in around])} V.")
    if over:
        notes.append(f"{len(over)} of the {len(study)} tables {'has' if len(over) == 1 else 'have'} a figure over "
                     f"{bound}, namely {listing(over)}. This is why the tables keep the 5 mV steps.")
    else:
        notes.append(f"Every figure is within {bound}, so a 25 mV axis would have served these tables.")
    rows = sorted({(entry["top"], entry["rows"], entry["grid_rows"]) for entry in study})
    notes.append(" ".join(f"A {top:g} V table holds {count} Vgs rows of capacitances, where a 25 mV axis would "
                          f"hold {grid}." for top, count, grid in rows))
    lines += ["", " ".join(notes)]
    if small:
        lines += ["", f"Below {100 * SMALL_SHARE:g} % of Cgg a share says little, so the table below gives those "
                  "points in aF, with the lowest stored value and the spline's largest error among them.", "",
                  "| device | temperature | capacitance | points | lowest (aF) | largest error (aF) at Vgs, Vds (V) |",
                  "|---|---|---|---|---|---|", *small]
    return lines


def write(build, output, figures, run):
    """The report at output and one figure per flavour in figures; run is this report's own run."""
    summary = build["summary"]
    check = build["check"]
    stored = sum(unit["simulated_temperatures"] == 0 for unit in summary["units"])
    lines = ["# Device tables", "",
             f"Generated by {run_text(run)} from the tables of the run {run_text(summary['run'])} and the check "
             f"of the run {run_text(check['run'])}. A sweep unit whose simulated temperatures are 0 came from the "
             f"stored sweeps of an earlier run, and {stored or 'none'} of the {len(summary['units'])} units of this "
             "run did.",
             "",
             "Each table holds one flavour and size at one temperature. Over Vgs and Vds it stores "
             "g = Id / (1 - exp(-Vds / vT)) and the capacitances Cgg, Cgs, Cgd and Cdd from AC runs at 1 Hz, with "
             "the Vds = 0 column of each taken at 1 uV, the forward limit. A pfet's table holds the magnitudes "
             "Vsg, Vsd and the current out of the drain. Every figure here reads the tables through `Table`, which "
             "interpolates log g and each capacitance with cubic splines, except the axis study at the end, which "
             "fits splines of its own.", "",
             "## The tables", ""]
    lines += table_lines(build)
    lines += ["", "Device names in the other tables drop the sky130_fd_pr__ prefix, and their w and l are in "
              "nanometres.", ""]
    lines += sign_lines(build)
    lines += ["",
              "## Check off the grid", "",
              "`etacurve check lut` compares each table with an operating point and AC runs of the device alone at "
              f"{len(BANDS)} seeded points off both axes and at the fixed points of tests/cases/lut_points.toml, "
              "found in review. The bound is 2 % or 1 pA for Id, whichever is wider, and 2 % for each capacitance. "
              "Below 50 pA the 1 pA floor is the wider bound, so there the table gives the largest Id error in fA. "
              "Each figure names the point where it occurs.", ""]
    lines += check_lines(build)
    lines += ["", "## Sweep cost", "",
              "Seconds of ngspice per device over its three temperatures. The load column sums the model loads of "
              "the device's two units, and the sweep columns leave them out. A unit marked stored came from the "
              "stored sweeps and cost nothing here.", ""]
    lines += cost_lines(summary)
    lines += ["", f"## Curves at {PLOT_TEMPERATURE} C", ""]
    lines += figure_lines(build, output, figures)
    lines += ["## Capacitance Vgs axis", ""]
    lines += study_lines(axis_study(build), summary["run"])
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines).rstrip() + "\n")
