# First drew each leaf cell's xschem schematic and symbol from its former hand-written netlist; the schematics are edited as the source since then.
"""Hand-written leaf netlist to an xschem schematic on the kit's symbols, and the cell's symbol."""
import argparse
import sys
import textwrap
from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

ORIGIN = ("First drawn by scripts/spice_to_xschem.py from the former hand-written netlist,\n"
          "and edited as the source since then.")

# The kit's xschem symbols give nrd and nrs as 0.29/W, but the kit's models default to 0.14/W,
# which the former netlists used. Each MOS states 0.14/W for its own width.
NRD_NOTE = ("Each MOS sets nrd and nrs to 0.14/W, the kit model's own default.\n"
            "The symbols' default of 0.29/W would add drain and source resistance.")

KIT = "sky130_fd_pr__"

# symbol pins in netlist order, at their offsets from the symbol's origin
MOS_N = [(20, -30), (-20, 0), (20, 30), (20, 0)]
MOS_P = [(20, 30), (-20, 0), (20, -30), (20, 0)]
# the kit's resistor symbol netlists its bottom pin first
RESISTOR = [(0, 30), (0, -30), (-20, 0)]
CAPACITOR = [(0, -30), (0, 30)]
PNP = [(20, 30), (-20, 0), (20, -30)]

SYMBOLS = {
    "nfet_01v8": ("mos", MOS_N),
    "nfet_01v8_lvt": ("mos", MOS_N),
    "pfet_01v8": ("mos", MOS_P),
    "pfet_01v8_lvt": ("mos", MOS_P),
    "res_high_po_0p35": ("resistor", RESISTOR),
    "res_high_po_0p69": ("resistor", RESISTOR),
    "res_high_po_1p41": ("resistor", RESISTOR),
    "res_high_po_5p73": ("resistor", RESISTOR),
    "cap_mim_m3_1": ("capacitor", CAPACITOR),
    "pnp_05v5_W3p40L3p40": ("pnp", PNP),
}

MOS_KEYS = ["W", "L", "nf", "ad", "as", "pd", "ps"]

# placement grid
CELL_WIDTH = 440
CELL_HEIGHT = 200
PER_ROW = 4
PAGE_WIDTH = 4 * PER_ROW * CELL_WIDTH
GROUP_GAP = 120
STUB = 20
REASON_WIDTH = 64


class Device:
    def __init__(self, name, nodes, model, params, reason):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.reason = reason


class Group:
    def __init__(self, title):
        self.title = title
        self.notes = []
        self.devices = []


def parse(path):
    """Title, notes, ports and groups of one hand-written cell."""
    lines = path.read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    title, notes, ports, groups = None, [], None, []
    previous = "blank"
    for line in joined:
        stripped = line.strip()
        if not stripped:
            previous = "blank"
            continue
        if stripped.startswith("*"):
            text = stripped.lstrip("*").strip()
            if ports is None:
                if title is None:
                    title = text
                else:
                    notes.append(text)
            elif previous == "comment":
                groups[-1].notes.append(text)
            else:
                groups.append(Group(text))
            previous = "comment"
            continue
        tokens = stripped.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            cell, ports = tokens[1], tokens[2:]
        elif keyword.startswith(".ends"):
            break
        else:
            body, _, reason = stripped.partition("$")
            fields = body.split()
            index = next(i for i, field in enumerate(fields) if field.startswith(KIT))
            params = dict(field.split("=", 1) for field in fields[index + 1:])
            device = Device(fields[0], fields[1:index], fields[index][len(KIT):], params, reason.strip())
            if not groups:
                groups.append(Group(""))
            groups[-1].devices.append(device)
        previous = "device"
    return cell, title, notes, ports, groups


def text(body, x, y, size, props=""):
    return f"T {{{body}}} {x} {y} 0 0 {size} {size} {{{props}}}\n"


def wire(x1, y1, x2, y2, net):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}\n"


def label(x, y, net, right, count):
    flip = 1 if right else 0
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count} lab={net}}}\n"


def instance_attributes(device, kind):
    if not device.name.upper().startswith("X"):
        sys.exit(f"{device.name}: kit devices are subcircuits and their names begin with X")
    name = device.name[1:]
    params = device.params
    if kind == "mos":
        missing = [key for key in MOS_KEYS if key not in params]
        if missing or len(params) != len(MOS_KEYS):
            sys.exit(f"{device.name}: expected exactly {MOS_KEYS}, found {list(params)}")
        width = params["W"]
        sizes = " ".join(f"{key}={params[key]}" for key in MOS_KEYS)
        return (f"name={name} {sizes} nrd='0.14/{width}' nrs='0.14/{width}' sa=0 sb=0 sd=0 "
                f"mult=1 model={device.model} spiceprefix=X")
    if kind == "resistor":
        if list(params) != ["L"]:
            sys.exit(f"{device.name}: expected L only, found {list(params)}")
        return f"name={name} L={params['L']} model={device.model} mult=1 spiceprefix=X"
    if kind == "capacitor":
        if list(params) != ["W", "L"]:
            sys.exit(f"{device.name}: expected W and L, found {list(params)}")
        return f"name={name} W={params['W']} L={params['L']} MF=1 model={device.model} spiceprefix=X"
    if params:
        sys.exit(f"{device.name}: the pnp takes no parameters, found {list(params)}")
    return f"name={name} model={device.model} m=1 spiceprefix=X"


def draw_device(device, x, y, count):
    """One device with a stub and a net label on each pin and its reason below."""
    if device.model not in SYMBOLS:
        sys.exit(f"{device.name}: no symbol for {device.model}")
    kind, pins = SYMBOLS[device.model]
    if len(pins) != len(device.nodes):
        sys.exit(f"{device.name}: {len(device.nodes)} nodes for {len(pins)} pins")
    symbol = "pnp_05v5" if kind == "pnp" else device.model
    out = f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{{instance_attributes(device, kind)}}}\n"
    for (dx, dy), net in zip(pins, device.nodes):
        px, py = x + dx, y + dy
        if dy < 0:
            end = (px, py - STUB)
        elif dy > 0:
            end = (px, py + STUB)
        elif dx < 0:
            end = (px - STUB, py)
        else:
            # the bulk label clears the symbol's own texts
            end = (px + 100, py)
        out += wire(px, py, end[0], end[1], net)
        count += 1
        out += label(end[0], end[1], net, right=end[0] >= x, count=count)
    if device.reason:
        wrapped = "\n".join(textwrap.wrap(device.reason, REASON_WIDTH))
        out += text(wrapped, x - 60, y + 62, 0.25, "layer=8")
    return out, count


def group_size(group):
    columns = min(PER_ROW, max(1, len(group.devices)))
    rows = -(-len(group.devices) // PER_ROW)
    head = 40 + 22 * len(group.notes)
    return columns * CELL_WIDTH, head + rows * CELL_HEIGHT


def draw_groups(groups, left, top):
    out, count = "", 0
    x, y, row_height = left, top, 0
    for group in groups:
        width, height = group_size(group)
        if x > left and x + width > left + PAGE_WIDTH:
            x, y, row_height = left, y + row_height + GROUP_GAP, 0
        if group.title:
            out += text(group.title, x - 60, y, 0.5)
        if group.notes:
            out += text("\n".join(group.notes), x - 60, y + 34, 0.3, "layer=4")
        head = 40 + 22 * len(group.notes)
        for index, device in enumerate(group.devices):
            column, row = index % PER_ROW, index // PER_ROW
            drawn, count = draw_device(device, x + 60 + column * CELL_WIDTH,
                                       y + head + 80 + row * CELL_HEIGHT, count)
            out += drawn
        x += width + GROUP_GAP
        row_height = max(row_height, height)
    return out


def schematic(cell, title, notes, ports, groups):
    out = HEADER
    out += text(ORIGIN, -400, -560, 0.4)
    out += text(title, -400, -460, 0.6)
    block = "\n".join(notes + [NRD_NOTE])
    out += text(block, -400, -400, 0.3, "layer=4")
    for index, port in enumerate(ports):
        out += f"C {{iopin.sym}} -360 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}\n"
    out += draw_groups(groups, 0, 0)
    return out


def symbol(cell, ports):
    left = ports[:(len(ports) + 1) // 2]
    right = ports[len(left):]
    height = 20 * max(len(left), len(right)) + 20
    out = ("v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
           "V {}\nS {}\nE {}\n")
    out += f"L 4 -100 -20 100 -20 {{}}\nL 4 -100 {height - 20} 100 {height - 20} {{}}\n"
    out += f"L 4 -100 -20 -100 {height - 20} {{}}\nL 4 100 -20 100 {height - 20} {{}}\n"
    for index, port in enumerate(ports):
        if index < len(left):
            x, y, side = -120, 20 * index, "left"
        else:
            x, y, side = 120, 20 * (index - len(left)), "right"
        out += f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}\n"
        if side == "left":
            out += f"L 4 -120 {y} -100 {y} {{}}\n"
            out += f"T {{{port}}} -95 {y - 6} 0 0 0.2 0.2 {{}}\n"
        else:
            out += f"L 4 100 {y} 120 {y} {{}}\n"
            out += f"T {{{port}}} 95 {y - 6} 0 1 0.2 0.2 {{}}\n"
    out += f"T {{@symname}} -100 {height - 15} 0 0 0.3 0.3 {{}}\n"
    out += "T {@name} -100 -45 0 0 0.3 0.3 {}\n"
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("xschem"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for path in arguments.netlists:
        cell, title, notes, ports, groups = parse(path)
        if cell != path.stem:
            sys.exit(f"{path}: subcircuit {cell} in a file of another name")
        names = [device.name for group in groups for device in group.devices]
        if len(names) != len(set(names)):
            sys.exit(f"{path}: a device name appears twice")
        (arguments.out / f"{cell}.sch").write_text(schematic(cell, title, notes, ports, groups))
        (arguments.out / f"{cell}.sym").write_text(symbol(cell, ports))
        print(f"{cell}: {len(names)} devices, {len(groups)} groups, {len(ports)} ports")


if __name__ == "__main__":
    main()
