# Reuse of the scl_buf_1 core
from .. import stick as sk
from .rails import snap
from . import buf_1


def moved(stick, dx, nets=None, keep_pins=()):
    """The stick's devices and wiring moved right by dx, nets renamed, pins not kept turned into wires"""
    nets = nets or {}

    def net(name):
        return nets.get(name, name)

    def box(b):
        return (snap(b[0] + dx), b[1], snap(b[2] + dx), b[3])

    parts = {"strips": [], "ties": [], "islands": [], "wires": [], "jumpers": [], "bars": [], "pins": []}
    for strip in stick.strips:
        items = []
        for item in strip.items:
            if isinstance(item, sk.Gate):
                items.append(sk.Gate(net(item.net), item.length, contact=item.contact))
            elif isinstance(item, sk.ButtedTie):
                items.append(sk.ButtedTie())
            else:
                items.append(net(item))
        well = net(strip.well) if strip.well else None
        parts["strips"].append(sk.Strip(strip.kind, snap(strip.x + dx), strip.y, strip.width, items, well=well))
    for tie in stick.ties:
        parts["ties"].append(sk.Tie(tie.kind, box(tie.box), net(tie.net), contacts=tie.contacts, pitch=tie.pitch))
    parts["islands"] = [(net(name), box(b)) for name, b in stick.islands]
    parts["wires"] = [(net(name), box(b)) for name, b in stick.wires]
    parts["jumpers"] = [(net(name), snap(x + dx), y0, y1) for name, x, y0, y1 in stick.jumpers]
    parts["bars"] = [(net(name), snap(x0 + dx), snap(x1 + dx), y) for name, x0, x1, y in stick.bars]
    for name, b in stick.pins:
        target = "pins" if name in keep_pins else "wires"
        parts[target].append((net(name), box(b)))
    return parts


def place(cell, parts):
    """Add moved parts to a cell"""
    cell.strips.extend(parts["strips"])
    cell.ties.extend(parts["ties"])
    cell.islands.extend(parts["islands"])
    cell.wires.extend(parts["wires"])
    cell.jumpers.extend(parts["jumpers"])
    cell.bars.extend(parts["bars"])
    cell.pins.extend(parts["pins"])


def default_core(rules, name):
    """The compact core of scl_buf_1 at its default sizes"""
    return buf_1.compact(rules, name=name, **buf_1.DEFAULTS)
