"""Loop breaks at MOS gates, and the whole macro held at a control voltage, for AC loop gains."""

# A device name that stands for every MOS of a cell whose gate is on the node, for extracted cells
EVERY_GATE = "every MOS gate on the node"


class BreakError(ValueError):
    pass


HELD_FIXTURE = """
* no input; the fixture's pins at DC hold rst_n low
* A DC operating point cannot tell which state a latch holds (with rst_n high, tt gave code 0),
* so reset stays asserted and the register sits at the nominal code 8.
vamp amp 0 0

* held control voltage
* With no input the AGC loop would rail vc. A DC-only servo pulls current from the integrator's
* summing node, as a detector error would through Rint; its 1e9 s low-pass leaves under 1e-5 of
* loop gain at the sweep's 0.1 Hz. The current is bounded at 1 uA so that a target the
* integrator cannot reach leaves it at its limit instead of driving nm volts away.
vtarget target 0 0.85
ecopy copy 0 rssi 0 1
rlow copy low 1e9
clow low 0 1
bhold xdut.xinteg.nm 0 i = 1u*tanh(100*v(target, low))
"""


def break_gates(netlist, breaks):
    """The netlist with each (cell, device) in breaks moved from its gate node to NODE_brk.

    A device of EVERY_GATE stands for every MOS of the cell whose gate is on that node.
    """
    found = set()
    cell = None
    lines = []
    for line in netlist.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            cell = tokens[1]
        elif tokens and tokens[0].lower().startswith(".ends"):
            cell = None
        key = (cell, tokens[0]) if tokens else None
        every = (cell, EVERY_GATE)
        if key in breaks:
            if key in found:
                raise BreakError(f"device {key[1]} appears twice in {key[0]}")
            if len(tokens) < 5 or tokens[2] != breaks[key]:
                raise BreakError(f"{key[1]} in {key[0]} does not have its gate on {breaks[key]}: {line}")
            tokens[2] = breaks[key] + "_brk"
            line = " ".join(tokens)
            found.add(key)
        elif every in breaks and len(tokens) > 5 and tokens[2] == breaks[every] and "fet_" in tokens[5]:
            tokens[2] = breaks[every] + "_brk"
            line = " ".join(tokens)
            found.add(every)
        lines.append(line)
    missing = set(breaks) - found
    if missing:
        raise BreakError(f"devices not found in the netlist: {sorted(missing)}")
    return "\n".join(lines) + "\n"
