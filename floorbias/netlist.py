"""SPICE subcircuits of the primitives, written from their parameters.

Nothing here reads a drawn shape, so LVS compares two views made apart and a
drawing bug cannot hide in its own netlist.
"""

from . import tech


def _size(value):
    return f"{value:g}u"


def mos(name, device, w, l, ng, stack, drain, gate, source, body):
    """Device lines of one unit: stack devices in series from drain to source, each w wide in ng fingers."""
    tech.mos_device(device)
    nodes = [drain] + [f"{name}_mid{k}" for k in range(1, stack)] + [source]
    lines = []
    for k in range(stack):
        suffix = "" if stack == 1 else chr(ord("A") + k)
        lines.append(f"X{name}{suffix} {nodes[k]} {gate} {nodes[k + 1]} {body} {device} "
                     f"w={_size(w)} l={_size(l)} ng={ng} m=1")
    return lines


def dummy(name, device, w, l, ng, stack, net, body):
    """Device lines of one dummy unit: every device of the stack with drain, gate and source on net.

    The drawn dummy ties each of its diffusions to the rail, the ones between
    the devices of a stack too, so the netlist has no middle nodes here.
    """
    tech.mos_device(device)
    return [f"X{name}{'' if stack == 1 else chr(ord('A') + k)} {net} {net} {net} {body} {device} "
            f"w={_size(w)} l={_size(l)} ng={ng} m=1" for k in range(stack)]


def resistor(name, device, w, l, plus, minus, body):
    tech.resistor_device(device)
    return [f"X{name} {plus} {minus} {body} {device} w={w:g}e-6 l={l:g}e-6 m=1 b=0"]


def subckt(name, ports, lines, title=None):
    head = f"* {title or name}: written by floorbias from the primitive's parameters"
    return "\n".join([head, f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""])
