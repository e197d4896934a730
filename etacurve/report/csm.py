"""reports/csm.md: the worst playback error of each current-source model, from etacurve csm's summaries."""

import argparse
import json
import shutil
import sys
from pathlib import Path

from ..bound import SHARE
from ..csm.playback import STATE_SHARE
from ..csm.supplies import name as supply_name, temperature_name

FIGURES = ((25, 300), (25, 875))
EDGES_HEAD = ["| cell | model | temperature | supply | delay | slew | crossing case's delay | points (crossing cases) | "
              "verdict |", "|---|---|---|---|---|---|---|---|---|"]


class ReportError(RuntimeError):
    pass


def read(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    for key in ("command", "commit", "date", "records", "cuts", "floors"):
        if key not in data:
            raise ReportError(f"{path} has no {key}")
    return data


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def volts(mv):
    return f"{mv / 1000:g} V"


def failure(record):
    """A failed unit's reason, without the chain name that opens a glitch failure."""
    text = record["failed"]
    if "gmin stepping failed" in text:
        return "no operating point"
    first, _, rest = text.partition(" ")
    return (rest if first.startswith("xnor2_1_ab-") else text)[:110]


def record_rows(summary, kind, columns, figures):
    """One row per cell, model, temperature and supply of one kind of playback unit; a failed unit is a
    row of its own."""
    found = []
    for record in summary["records"]:
        if record.get("kind", "edges") != kind:
            continue
        head = (f"| {short(record['cell'])} | {record.get('model', 'all')} | {record['temperature']} C | "
                f"{volts(record['mv'])} |")
        if "failed" in record:
            found.append(f"{head}{' |' * columns} {kind} failed ({failure(record)}) |")
            continue
        verdict = "misses" if record["missed"] else "passes"
        found.append(f"{head} {figures(record)} | {verdict} |")
    return found


def edges_figures(record):
    try:
        crossing = record.get("crossing_delay_error_pct")
        return (f"{record['delay_error_pct']:.2f} % | {record['slew_error_pct']:.2f} % | "
                f"{'none' if crossing is None else f'{crossing:.2f} %'} | "
                f"{record['points']} ({record['crossing_points']})")
    except KeyError as error:
        raise ReportError(f"a playback record of {record.get('cell')} has no {error}") from None


def rows(summary):
    return record_rows(summary, "edges", 4, edges_figures)


def glitch_rows(summary):
    return record_rows(summary, "glitch", 4, lambda record: " | ".join(
        f"{record[f'glitch_{name}_error_pct']:.2f} %" for name in ("delay", "slew", "peak", "width")))


def glitch_table(summary):
    """The glitch cases of a comparison run, under the same heads as the main table."""
    found = glitch_rows(summary)
    if not found:
        return []
    return ["", "| cell | model | temperature | supply | glitch delay | glitch slew | peak | width | verdict |",
            "|---|---|---|---|---|---|---|---|---|", *found]


def chain_rows(summary):
    found = []
    for record in summary.get("chains", []):
        head = f"| {record['chain']} | {record['temperature']} C | {volts(record['mv'])} |"
        if record.get("missing"):
            found.append(f"{head} | | | not played: a model of the chain is cut at this supply |")
        elif "failed" in record:
            found.append(f"{head} | | | chain failed ({failure(record)}) |")
        else:
            verdict = "misses" if record["missed"] else "passes"
            found.append(f"{head} {record['delay_error_pct']:.2f} % | {record['slew_error_pct']:.2f} % | "
                         f"{record['points']} | {verdict} |")
    return found


def state_rows(summary):
    """The states check of each model that has states, from its playback records."""
    found = []
    for record in summary["records"]:
        if record.get("kind", "edges") != "edges" or "state_error_pct" not in record:
            continue
        verdict = "misses" if record["state_error_pct"] > 100 * STATE_SHARE else "passes"
        found.append(f"| {short(record['cell'])} | {record['model']} | {record['temperature']} C | "
                     f"{volts(record['mv'])} | {record['state_error_pct']:.2f} % | {verdict} |")
    return found


def device_cost_rows(summary):
    return [f"| {key.rsplit(' ', 1)[0].replace('sky130_fd_sc_hd__', '')} | {key.rsplit(' ', 1)[1]} C | "
            f"{seconds:.1f} s | {summary['states'].get(key.rsplit(' ', 1)[0], '')} |"
            for key, seconds in sorted(summary.get("device_seconds", {}).items())]


def side_rows(summary):
    found = []
    for record in summary["records"]:
        if record.get("kind") != "sides":
            continue
        if "failed" in record:
            found.append(f"| {record['model']} | {volts(record['mv'])} | | | | failed ({failure(record)}) |")
            continue
        for side, figures in record["by_side"].items():
            found.append(f"| {record['model']} | {volts(record['mv'])} | {side} | {figures['delay_error_pct']:.2f} % | "
                         f"{figures['slew_error_pct']:.2f} % |")
    return found


def section(heading, text, columns, rows):
    """A heading, its paragraph and a table, or nothing where there are no rows."""
    if not rows:
        return []
    return [f"## {heading}", "", text, "", "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns), *rows, ""]


def run_line(summary):
    return f"`{summary['command']}` at commit {summary['commit']} on {summary['date']}"


def write(summary_path, output, figures, two_voltage_path=None, delivered_path=None, sides_path=None):
    summary = read(summary_path)
    lines = ["# Current-source models", "",
             f"Written by `python -m etacurve.report.csm` from the run {run_line(summary)}.", "",
             "Each model is played back against the kit's transistor netlist on the same stimulus and load, at "
             "input transitions and loads drawn with a fixed seed inside the supply's NLDM index ranges and off "
             "their grid points, as ramps and as exponential edges. A figure is the worst error over every point: "
             "a delay or slew error as a share of the transistor-level value or of 40 ps where that is larger "
             "(the specification's 5 % or 2 ps), so that a delay near zero is allowed 2 ps. Where a ramp's delay "
             "crosses zero inside the range, the case at the crossing is played as well and held to the same "
             "bound. Its delay figure is given again in a column of its own, and the points column counts the "
             f"crossing cases beside all points. The bound is {100 * SHARE:g} %.", "",
             "## Worst errors", "",
             *EDGES_HEAD]
    lines += rows(summary)
    lines += ["", "The model column names the related pin and the side-input levels. nor3_1's three models, "
              "a21oi_2's A1 and A2 models and its B1 model with A1 = 1 and A2 = 0 hold every internal node of the "
              "output stage as a state, each device group with tables of its own. xnor2_1's "
              "models, buf_8's and mux2i_1's S models are two stages joined at the cell's internal net, and the "
              "output stages of xnor2_1 and of mux2i_1's S arc depend on the related input as well. Every other "
              "model holds the input and the output alone.", ""]
    lines += section("States", "At every point a model with states plays, each state's voltage is compared with the "
                     "same net of the kit's cell over the whole transient. The figure is the largest difference over "
                     f"the model's points as a share of the supply, against {100 * STATE_SHARE:g} %. A miss cuts the "
                     "model at that supply as a playback miss does.",
                     ("cell", "model", "temperature", "supply", "largest difference", "verdict"), state_rows(summary))
    lines += section("Fit cost of the device tables", "The seconds of ngspice runs that tabulate each model's device "
                     "groups at its fitted supplies, without the model loads; a group that two models share counts "
                     "in both, and a table found stored counts nothing.", ("model", "temperature", "seconds", "states"),
                     device_cost_rows(summary))
    glitches = glitch_rows(summary)
    if glitches:
        lines += ["## Glitch cases", "",
                  "The kit's xnor2_1 drives each model's related pin on one side and the cell's on the other, its "
                  "inputs A and B rising, or A rising and B falling, a fraction of its own delay apart. Each model "
                  "plays three separations for each pulse: a full pulse, a partial pulse whose peak passes the "
                  "driven output's threshold by 20 % of the supply, and one that peaks at the threshold. The input "
                  "transition and the load are drawn once per model with a fixed seed between the two lowest points "
                  "of the supply's index ranges. Delays are "
                  "counted from A's edge for the pulse's leading edge and from B's for its trailing edge. Where the "
                  "cell's pulse passes the threshold by 10 % of the supply the crossings are judged, elsewhere the "
                  "peak (in percent of the supply) and the width at half the peak.", "",
                  "| cell | model | temperature | supply | delay | slew | peak | width | verdict |",
                  "|---|---|---|---|---|---|---|---|---|"]
        lines += glitches
        lines.append("")
    chains = chain_rows(summary)
    if chains:
        lines += ["## Chains", "",
                  "inv_1's model drives the related pin of each of nor3_1's models, which drives the load, against "
                  "the same chain of kit cells. The input transition is drawn from inv_1's range and the load from "
                  "nor3_1's, four of each for each input edge, as ramps and exponential edges. The figures are the "
                  "chain's delay from inv_1's input to nor3_1's output and nor3_1's output transition. A chain that "
                  "misses cuts nor3_1's model at that supply.", "",
                  "| chain | temperature | supply | delay | slew | points | verdict |", "|---|---|---|---|---|---|---|"]
        lines += chains
        lines.append("")
    if summary.get("below_floor"):
        lines += ["## Supplies below a cell's floor", "",
                  "These are facts of the kit's transistors at the grid's supplies, not accuracy misses.", "",
                  "| cell | temperature | supply | reason |", "|---|---|---|---|"]
        lines += [f"| {short(item['cell'])} | {item['temperature']} C | {volts(item['mv'])} | {item['reason']} |"
                  for item in summary["below_floor"]]
        lines.append("")
    if summary.get("left_out"):
        lines += ["## Supplies left out", "", "| cell | temperature | supply | reason |", "|---|---|---|---|"]
        lines += [f"| {short(item['cell'])} | {item['temperature']} C | {volts(item['mv'])} | {item['reason'][:90]} |"
                  for item in summary["left_out"]]
        lines.append("")
    if summary["cuts"]:
        lines += ["## Cut from the delivered models", "",
                  "A model is delivered only for the supply intervals whose never-fitted middle passed. These "
                  "missed and stand in signoff/pending by name.", "",
                  "| model | temperature | played supply |", "|---|---|---|"]
        lines += [f"| {cut['model']} | {cut['temperature']} C | {volts(cut['mv'])} |" for cut in summary["cuts"]]
        lines.append("")
    if sides_path:
        other = read(sides_path)
        lines += ["## One side state's model in another", "",
                  f"Each model of an arc with several side states, played against the cell held in each other side "
                  f"state of the arc, on the same draws, from the run {run_line(other)}. Its own state's figures "
                  f"stand in the table below it.", "",
                  "| model | supply | cell's side state | delay | slew |", "|---|---|---|---|---|"]
        lines += side_rows(other)
        lines += ["", *EDGES_HEAD]
        lines += rows(other)
        lines += glitch_table(other)
        lines.append("")
    comparisons = [(two_voltage_path, "The two-voltage models", "models that hold the input and the output alone"),
                   (delivered_path, "The delivered forms at other supplies", "the models as delivered")]
    for path, heading, what in comparisons:
        if not path:
            continue
        other = read(path)
        lines += [f"## {heading}", "",
                  f"The same playback of {what}, from the run {run_line(other)}.", "",
                  *EDGES_HEAD]
        lines += rows(other)
        lines += glitch_table(other)
        lines.append("")
    lines += ["## Functional floors", "", "The lowest fitted supply at each temperature is the cell's floor.", "",
              "| cell and temperature | floor |", "|---|---|"]
    lines += [f"| {short(key.split()[0])} at {key.split()[1]} C | {volts(value)} |"
              for key, value in sorted(summary["floors"].items())]
    lines += ["", "## Histograms", ""]
    figures = Path(figures)
    figures.mkdir(parents=True, exist_ok=True)
    source = Path(summary_path).parent / "playback"
    for temperature, mv in FIGURES:
        for record in sorted({record["cell"] for record in summary["records"]}):
            name = f"{record}__{temperature_name(temperature)}_{supply_name(mv)}.png"
            if not (source / name).is_file():
                raise ReportError(f"no histogram {source / name}")
            shutil.copyfile(source / name, figures / name)
            lines.append(f"![{short(record)} at {temperature} C and {volts(mv)}]({figures.name}/{name})")
    Path(output).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m etacurve.report.csm")
    parser.add_argument("--summary", default="build/csm/summary.json")
    parser.add_argument("--two-voltage", help="summary.json of a run with --two-voltage, for the comparison")
    parser.add_argument("--delivered", help="summary.json of a run of the delivered forms at other supplies")
    parser.add_argument("--sides", help="summary.json of a run with --sides, for the table of side states")
    parser.add_argument("--output", default="reports/csm.md")
    parser.add_argument("--figures", default="reports/csm")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.summary, arguments.output, arguments.figures, arguments.two_voltage, arguments.delivered,
              arguments.sides)
    except ReportError as error:
        print(f"etacurve report csm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
