"""Noise contributors of the VGA from an ngspice noise plot printed with `print all`."""
import math
import re

# a device's total, not its components (.id, .1overf, _thermal and so on)
MOS_TOTAL = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130_fd_pr__\w+$")
RESISTOR_TOTAL = re.compile(r"^onoise_r\.(?P<path>.+)\.x0\.(rbody|rhead)$")
BENCH_RESISTOR = re.compile(r"^onoise_r(?P<path>[a-z0-9]+)$")

GROUPS = ("tap_pair", "tap_load", "ladder_source", "vga_amp", "other")


class NoiseError(ValueError):
    pass


def read_print(text):
    """name = value lines of an ngspice print into a dict."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise NoiseError(f"unparsed line: {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def group_of(path, kind, source_resistors, load_resistors):
    if kind == "bench":
        return "ladder_source" if path in source_resistors else "other"
    if path.startswith("xvga.xcore."):
        return "tap_pair" if kind == "mos" else "ladder_source"
    if path.startswith("xvga.xamp."):
        device = path.split(".")[2]
        return "tap_load" if kind == "resistor" and device in load_resistors else "vga_amp"
    return "other"


def contributors(values, source_resistors=("sp", "sn"), load_resistors=("xrlp", "xrln"),
                 tolerance=0.01):
    """Output noise of each group (V/rtHz), checked to add up to the total in power."""
    if "onoise_spectrum" not in values:
        raise NoiseError("the plot lacks onoise_spectrum")
    power = dict.fromkeys(GROUPS, 0.0)
    for name, value in values.items():
        for pattern, kind in ((MOS_TOTAL, "mos"), (RESISTOR_TOTAL, "resistor"),
                              (BENCH_RESISTOR, "bench")):
            match = pattern.match(name)
            if match:
                group = group_of(match.group("path"), kind, source_resistors, load_resistors)
                power[group] += value ** 2
                break
    total = values["onoise_spectrum"] ** 2
    if power["tap_pair"] == 0:
        raise NoiseError("no tap-pair device in the plot")
    if abs(sum(power.values()) - total) > tolerance * total:
        raise NoiseError(f"contributors add up to {math.sqrt(sum(power.values())):.4g} V/rtHz, "
                         f"the total is {math.sqrt(total):.4g}")
    return {group: math.sqrt(value) for group, value in power.items()}
