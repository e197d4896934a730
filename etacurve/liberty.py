"""The Liberty writer: the kit's header set to the corner, and the measured cells."""

import copy

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from .arcs import text
from .measure import significant as number

GROUND_NAMES = ("VSS", "VGND", "VNB")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CELL_ATTRIBUTES = ("area", "cell_footprint", "driver_waveform_fall", "driver_waveform_rise", "dont_use", "dont_touch")
INPUT_ATTRIBUTES = ("clock", "direction", "related_ground_pin", "related_power_pin")
OUTPUT_ATTRIBUTES = ("direction", "function", "max_capacitance", "power_down_function", "related_ground_pin",
                     "related_power_pin")


class LibertyError(RuntimeError):
    pass


def quoted(value):
    return EscapedString(value)


def row(values):
    return quoted(", ".join(f"{value:.6g}" for value in values))


def library_name(library, corner):
    return f"etacurve__{library}__{corner.name}"


def header(kit_header, corner, scale, library, share):
    """The kit's library group, attribute by attribute, with the corner's own conditions."""
    group = copy.deepcopy(kit_header.group)
    group.args = [quoted(library_name(library, corner))]

    attributes = []
    for attribute in group.attributes:
        name, value = attribute.name, attribute.value
        if name == "default_operating_conditions":
            value = quoted(corner.name)
        elif name == "nom_voltage":
            value = corner.vdd
        elif name == "nom_temperature":
            value = float(corner.temperature)
        elif name == "nom_process":
            value = 1.0
        elif name == "default_max_transition":
            value = number(float(value) * scale)
        elif name == "voltage_map":
            supply = text(value[0])
            value = [quoted(supply), 0.0 if supply in GROUND_NAMES else corner.vdd]
        attributes.append(Attribute(name, value))
    group.attributes = attributes

    groups = []
    for child in group.groups:
        if child.group_name == "operating_conditions":
            child = Group("operating_conditions", [quoted(corner.name)], [
                Attribute("voltage", corner.vdd),
                Attribute("process", 1.0),
                Attribute("temperature", float(corner.temperature)),
                Attribute("tree_type", quoted("balanced_tree")),
            ])
        elif child.group_name == "normalized_driver_waveform":
            child = copy.deepcopy(child)
            transitions = child.get_array("index_1").ravel() * scale
            voltages = child.get_array("index_2").ravel()
            child["index_1"] = [row(transitions)]
            child["values"] = [row(slew * voltages / share) for slew in transitions]
        groups.append(child)
    for name in ("operating_conditions",):
        if not group.get_groups(name):
            raise LibertyError(f"the kit header has no {name} group")
    group.groups = groups
    return group


def copy_attributes(source, names):
    return [Attribute(attribute.name, attribute.value) for attribute in source.attributes if attribute.name in names]


def table(name, template, index_1, index_2, values):
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)) or not np.all(np.isfinite(values)):
        raise LibertyError(f"{name} table has shape {values.shape} or non-finite values")
    return Group(name, [quoted(template)], [
        Attribute("index_1", [row(index_1)]),
        Attribute("index_2", [row(index_2)]),
        Attribute("values", [row(line) for line in values]),
    ])


def template_for(kit_header, arc):
    """The kit's template when the grid kept its size, else one of the same form named for its size."""
    size = (len(arc["index_1"]), len(arc["index_2"]))
    kit_template = arc["template"]
    for group in kit_header.group.get_groups("lu_table_template"):
        if text(group.args[0]) == kit_template:
            index_1 = group.get_array("index_1").ravel()
            index_2 = group.get_array("index_2").ravel()
            if (index_1.size, index_2.size) == size:
                return kit_template, None
            name = f"del_1_{size[0]}_{size[1]}"
            extra = copy.deepcopy(group)
            extra.args = [quoted(name)]
            extra["index_1"] = [row(range(1, size[0] + 1))]
            extra["index_2"] = [row(range(1, size[1] + 1))]
            return name, extra
    raise LibertyError(f"template {kit_template} is not in the kit header")


def timing_group(kit_timing, arc, template):
    attributes = [Attribute("related_pin", quoted(arc["related_pin"])),
                  Attribute("timing_sense", quoted(arc["timing_sense"])),
                  Attribute("timing_type", quoted(arc["timing_type"]))]
    attributes += copy_attributes(kit_timing, ("when", "sdf_cond"))
    groups = [table(name, template, arc["index_1"], arc["index_2"], arc["tables"][name]) for name in TABLES]
    return Group("timing", [], attributes, groups)


def cell_group(kit_cell, measured, scale, kit_header, extra_templates, withheld=()):
    name = measured["cell"]
    cell = Group("cell", [quoted(name)], copy_attributes(kit_cell, CELL_ATTRIBUTES))
    written, skipped, found_withheld = [], [], set()
    cell.groups += [copy.deepcopy(group) for group in kit_cell.get_groups("pg_pin")]

    for kit_pin in kit_cell.get_groups("pin"):
        pin_name = text(kit_pin.args[0])
        direction = text(kit_pin.get("direction"))
        if direction == "input":
            capacitance = measured["pin_capacitance"].get(pin_name)
            if capacitance is None:
                raise LibertyError(f"{name} {pin_name} has no measured capacitance")
            pin = Group("pin", [quoted(pin_name)], copy_attributes(kit_pin, INPUT_ATTRIBUTES))
            pin.attributes += [
                Attribute("capacitance", number((capacitance["rise"] + capacitance["fall"]) / 2)),
                Attribute("rise_capacitance", number(capacitance["rise"])),
                Attribute("fall_capacitance", number(capacitance["fall"])),
            ]
        elif direction == "output":
            pin = Group("pin", [quoted(pin_name)], copy_attributes(kit_pin, OUTPUT_ATTRIBUTES))
            for kit_timing in kit_pin.get_groups("timing"):
                related = text(kit_timing.get("related_pin"))
                when = text(kit_timing.get("when"))
                sense = text(kit_timing.get("timing_sense"))
                found = [arc for arc in measured["arcs"]
                         if arc["output"] == pin_name and arc["related_pin"] == related and arc["when"] == when
                         and arc["timing_sense"] == sense]
                if len(found) != 1:
                    raise LibertyError(f"{name} {related} to {pin_name} {sense}: {len(found)} measured arcs")
                if (related, pin_name) in withheld:
                    found_withheld.add((related, pin_name))
                    skipped.append(found[0])
                    continue
                written.append(found[0])
                template, extra = template_for(kit_header, found[0])
                if extra is not None:
                    extra_templates[template] = extra
                pin.groups.append(timing_group(kit_timing, found[0], template))
        else:
            raise LibertyError(f"{name} {pin_name}: direction {direction} is not built yet")
        if kit_pin.get("max_transition") is not None:
            pin.attributes.append(Attribute("max_transition", number(float(kit_pin["max_transition"]) * scale)))
        cell.groups.append(pin)
    missing = set(withheld) - found_withheld
    if missing:
        arcs = " or ".join(f"{pin} to {output}" for pin, output in sorted(missing))
        raise LibertyError(f"{name} has no arc from {arcs} to withhold")
    if len(written) + len(skipped) != len(measured["arcs"]):
        raise LibertyError(f"{name}: {len(measured['arcs'])} measured arcs but {len(written)} timing groups")
    return cell


def write(kit_header, kit_cells, corner, scale, library, share, measured_cells, left_out, withheld=None):
    """Liberty text for one corner, and the cells that could not be written.

    left_out maps a cell name to the reason it is written nowhere; a cell whose group cannot be
    built joins it. withheld maps a cell name to the arcs, as (related pin, output), that its group
    leaves out, each with its reason.
    """
    withheld = withheld or {}
    group = header(kit_header, corner, scale, library, share)
    extra_templates = {}
    cells = []
    unwritten = {}
    for measured in measured_cells:
        try:
            cells.append(cell_group(kit_cells[measured["cell"]], measured, scale, kit_header, extra_templates,
                                    withheld.get(measured["cell"], {})))
        except LibertyError as error:
            unwritten[measured["cell"]] = f"not written: {error}"
    left_out = {**left_out, **unwritten}
    template_at = max(index for index, child in enumerate(group.groups) if child.group_name == "lu_table_template")
    group.groups[template_at + 1: template_at + 1] = list(extra_templates.values())
    group.groups += cells

    lines = str(group).splitlines()
    comment = [
        "  /* Written by etacurve lib from its own ngspice runs; the kit's Liberty gave the header and structure.",
        f"     Slew scale of this corner: {scale:.6g}.",
    ]
    if left_out:
        comment.append("     Left out at this corner:")
        comment += [f"       {cell}: {reason.replace('*/', '* /')}" for cell, reason in sorted(left_out.items())]
    else:
        comment.append("     No cell was left out at this corner.")
    written_cells = {measured["cell"] for measured in measured_cells} - set(unwritten)
    arcs = [(cell, pin, output, reason) for cell, entries in sorted(withheld.items()) if cell in written_cells
            for (pin, output), reason in sorted(entries.items())]
    if arcs:
        comment.append("     Arcs left out at this corner:")
        comment += [f"       {cell} {pin} to {output}: {reason.replace('*/', '* /')}"
                    for cell, pin, output, reason in arcs]
    comment[-1] += " */"
    return "\n".join(lines[:1] + comment + lines[1:]) + "\n", unwritten
