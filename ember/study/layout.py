"""Labelled study copy of the DB core"""

from pathlib import Path

import klayout.db as db

from ember import tech, template as t
from ember.cells import fadb, fadb_core as core
from ember.layout import channel
from ember.study import StudyError

SOURCE = Path("build/gds/ember_fadb_1.gds")
TOP = fadb.NAME
CELL = core.NAME
# layers of the parent that the core's devices sit in
PARENT_LAYERS = ("NWell", "pSD")
PIN_LAYER = {"Metal1": "Metal1pin", "Metal2": "Metal2pin"}
# bulk labels, so that Magic names the well VDD and the substrate VSS; the
# taps of a row tie both, and the core holds no tie of its own
WELL_TEXT = (31, 0)
SUBSTRATE_TEXT = (40, 25)


def _inside_core(plan, x):
    xs = [plan.slots[index].x for index in plan.core]
    return min(xs) - 1e-9 <= x <= max(xs) + 1e-9


def port_points():
    """Label layer and point of every core port, from the generator's plan.

    A net with a Metal2 track in the core is labelled on that track at its
    leftmost Via1, a net whose track lies in the parent on the Metal1 landing
    of its first Via1 in the core, and a supply on the contact Metal1 of its
    first node in the core."""
    plan = fadb.layout_plan()
    slots, rows, assignment = plan.slots, plan.rows, plan.assignment
    tracked = set(fadb.core_nets(plan))
    found = {}
    for net in core.PORTS:
        inside = sorted(x for x in plan.spans.get(net, []) if _inside_core(plan, x))
        if net in tracked:
            found[net] = ("Metal2", inside[0], assignment[net])
            continue
        if inside:
            found[net] = ("Metal1", inside[0], assignment[net])
            continue
        for index in plan.core:
            slot = slots[index]
            side = [row for row, name in ((0, slot.bottom), (1, slot.top))
                    if slot.kind == "node" and name == net]
            if side:
                bottom, top, _ = rows[(index, side[0])]
                found[net] = ("Metal1", slot.x, round((bottom + top) / 2, 3))
                break
        else:
            raise StudyError(f"{CELL}: the plan holds no metal of port {net} in the core")
    return found


def core_metal():
    """Metal1 and Metal2 boxes of the core by layer and net, as the
    generator draws them."""
    plan = channel.Plan()
    fadb.draw_core(plan)
    return {"Metal1": plan.metal, "Metal2": plan.metal2}


def _layer(layout, name):
    number, datatype = tech.OWN_MAP[name]
    return layout.layer(number, datatype)


def study_layout(source):
    """A layout whose only top cell is the core, with the parent's well and
    implant over it and a port label on every core port."""
    if CELL not in [cell.name for cell in source.each_cell()]:
        raise StudyError(f"the layout holds no cell {CELL}")
    if not source.has_cell(TOP):
        raise StudyError(f"the layout holds no cell {TOP}")
    parent = source.cell(TOP)
    part = source.cell(CELL)
    instances = [inst for inst in parent.each_inst() if inst.cell.name == CELL]
    if len(instances) != 1:
        raise StudyError(f"{TOP} places {CELL} {len(instances)} times, not once")
    placement = instances[0].trans

    # copy the core alone
    layout = db.Layout()
    layout.dbu = source.dbu
    cell = layout.create_cell(CELL)
    cell.copy_tree(part)

    # take the parent's well and implant over the core's extent
    box = part.bbox().transformed(placement)
    clip = db.Region(db.Box(box.left, parent.bbox().bottom, box.right, parent.bbox().top))
    for name in PARENT_LAYERS:
        number, datatype = tech.OWN_MAP[name]
        index = source.find_layer(number, datatype)
        if index is None:
            raise StudyError(f"{TOP} has no {name} layer")
        region = db.Region(parent.shapes(index)) & clip
        if region.is_empty():
            raise StudyError(f"{TOP} has no {name} over {CELL}")
        cell.shapes(_layer(layout, name)).insert(region.transformed(placement.inverted()))

    # label every port on its own metal
    for net, (metal, x, y) in port_points().items():
        cell.shapes(_layer(layout, PIN_LAYER[metal])).insert(_text(net, x, y))

    # name the well and the substrate after the supplies they are tied to
    points = port_points()
    for net, layer in (("VDD", WELL_TEXT), ("VSS", SUBSTRATE_TEXT)):
        _, x, y = points[net]
        cell.shapes(layout.layer(*layer)).insert(_text(net, x, y))
    return layout


def _text(string, x, y):
    return db.Text(string, db.Trans(t.nm(x), t.nm(y)))


def write(source_path, out_path):
    source_path, out_path = Path(source_path), Path(out_path)
    if not source_path.is_file():
        raise StudyError(f"no layout at {source_path}; run make first")
    source = db.Layout()
    source.read(str(source_path))
    layout = study_layout(source)
    check_labels(layout)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    layout.write(str(out_path), options)
    return layout


def check_labels(layout):
    """Refuse a study copy whose port labels miss their own net's metal, as
    the generator draws it, or touch another net's."""
    cell = layout.cell(CELL)
    if cell is None:
        raise StudyError(f"the study copy has no cell {CELL}")
    metal = core_metal()
    seen = {}
    for metal_name, pin_name in PIN_LAYER.items():
        number, datatype = tech.OWN_MAP[pin_name]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            net, point = shape.text_string, shape.text_pos.to_dtype(layout.dbu)
            seen[net] = seen.get(net, 0) + 1

            def covers(box):
                return (box[0] - 1e-9 <= point.x <= box[2] + 1e-9
                        and box[1] - 1e-9 <= point.y <= box[3] + 1e-9)

            if not any(covers(box) for box in metal[metal_name].get(net, [])):
                raise StudyError(f"label {net} at ({point.x:.3f}, {point.y:.3f}) lies on no "
                                 f"{metal_name} of net {net}")
            others = [other for other, boxes in metal[metal_name].items()
                      if other != net and any(covers(box) for box in boxes)]
            if others:
                raise StudyError(f"label {net} at ({point.x:.3f}, {point.y:.3f}) touches "
                                 f"{metal_name} of {', '.join(sorted(others))}")
    wrong = {net: count for net, count in seen.items() if count != 1}
    missing = [net for net in core.PORTS if net not in seen]
    if missing or wrong or set(seen) - set(core.PORTS):
        raise StudyError(f"the study copy labels {sorted(seen)}, each port of {CELL} once "
                         f"is wanted")
