"""LEF writer"""

from ember import template as t
from ember.netlist import SUPPLIES, NetlistError
from ember.views import header

USE = {"VDD": "POWER", "VSS": "GROUND"}
CLASS = {"logic": "CORE", "latch": "CORE", "tap": "CORE WELLTAP"}


def _rect(box):
    return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"


def text(cell, canvas):
    """LEF abstract of a row cell, from what the layout code drew."""
    netlist = cell.NETLIST
    missing = [port for port in netlist.ports if port not in canvas.pins]
    if missing:
        raise NetlistError(f"{netlist.cell}: the layout has no pin for {', '.join(missing)}")
    extra = [net for net in canvas.pins if net not in netlist.ports]
    if extra:
        raise NetlistError(f"{netlist.cell}: the layout has pins {', '.join(extra)} "
                           "that the netlist lacks")
    lines = [header("#", cell), "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {netlist.cell}",
             f"  CLASS {CLASS[cell.KIND]} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {netlist.cell} 0 0 ;",
             f"  SIZE {cell.WIDTH:.3f} BY {t.ROW_HEIGHT:.3f} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {t.SITE_NAME} ;"]
    for port in netlist.ports:
        lines += [f"  PIN {port}", f"    DIRECTION {netlist.directions[port].upper()} ;"]
        if port in SUPPLIES:
            lines += [f"    USE {USE[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        {_rect(box)}" for box in canvas.metal.get(port, [])]
        # a pin net's own Metal2 inside the cell is part of its pin
        upper = getattr(canvas, "metal2", {}).get(port, [])
        if upper:
            lines.append("      LAYER Metal2 ;")
            lines += [f"        {_rect(box)}" for box in upper]
        lines += ["    END", f"  END {port}"]
    loose = [box for net, boxes in canvas.metal.items() if net not in netlist.ports for box in boxes]
    upper = [box for net, boxes in getattr(canvas, "metal2", {}).items()
             if net not in netlist.ports for box in boxes]
    if loose or upper:
        lines.append("  OBS")
        for layer, boxes in (("Metal1", loose), ("Metal2", upper)):
            if boxes:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {_rect(box)}" for box in boxes]
        lines.append("  END")
    lines += [f"END {netlist.cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def site_text():
    lines = ["# Written by `python -m ember.views` from ember/template.py; do not edit.",
             "VERSION 5.8 ;", "",
             f"SITE {t.SITE_NAME}",
             "  CLASS CORE ;",
             "  SYMMETRY Y ;",
             f"  SIZE {t.SITE_WIDTH:.3f} BY {t.ROW_HEIGHT:.3f} ;",
             f"END {t.SITE_NAME}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
