import math

import pytest

from homagc.noise import NoiseError, contributors, read_print

PLOT = """frequency = 1.0e+06
gain = 100
onoise.m.xvga.xcore.xm0p.msky130_fd_pr__nfet_01v8 = 3e-07
onoise.m.xvga.xcore.xm0p.msky130_fd_pr__nfet_01v8.id = 2.9e-07
onoise.m.xvga.xcore.x7.msky130_fd_pr__nfet_01v8 = 4e-07
onoise_r.xvga.xcore.xrp1.x0.rbody = 1e-08
onoise_r.xvga.xcore.xrp1.x0.rbody_thermal = 1e-08
onoise_r.xvga.xamp.xrlp.x0.rbody = 2e-07
onoise_r.xvga.xamp.xr2p.x0.rhead = 1e-07
onoise.m.xvga.xamp.xm1p.msky130_fd_pr__nfet_01v8_lvt = 2e-07
onoise_rsp = 2e-08
onoise_rsp_thermal = 2e-08
onoise.m.xbias.xnu.msky130_fd_pr__nfet_01v8 = 1e-08
"""


def total(groups):
    return math.sqrt(sum(value ** 2 for value in groups.values()))


def plot(extra=""):
    values = read_print(PLOT + extra)
    values["onoise_spectrum"] = math.sqrt(sum(
        value ** 2 for name, value in values.items()
        if name in ("onoise.m.xvga.xcore.xm0p.msky130_fd_pr__nfet_01v8",
                    "onoise.m.xvga.xcore.x7.msky130_fd_pr__nfet_01v8",
                    "onoise_r.xvga.xcore.xrp1.x0.rbody", "onoise_r.xvga.xamp.xrlp.x0.rbody",
                    "onoise_r.xvga.xamp.xr2p.x0.rhead",
                    "onoise.m.xvga.xamp.xm1p.msky130_fd_pr__nfet_01v8_lvt", "onoise_rsp",
                    "onoise.m.xbias.xnu.msky130_fd_pr__nfet_01v8")))
    return values


def test_groups_take_totals_not_components():
    groups = contributors(plot())
    assert groups["tap_pair"] == pytest.approx(5e-07)
    assert groups["tap_load"] == pytest.approx(2e-07)
    assert groups["vga_amp"] == pytest.approx(math.sqrt(1e-14 + 4e-14))
    assert groups["ladder_source"] == pytest.approx(math.sqrt(1e-16 + 4e-16))
    assert groups["other"] == pytest.approx(1e-08)


def test_groups_add_up_to_the_total():
    values = plot()
    assert total(contributors(values)) == pytest.approx(values["onoise_spectrum"])


def test_missing_contributor_fails():
    values = plot()
    values["onoise_spectrum"] *= 2
    with pytest.raises(NoiseError):
        contributors(values)


def test_plot_without_tap_pair_or_total_fails():
    values = plot()
    del values["onoise_spectrum"]
    with pytest.raises(NoiseError):
        contributors(values)
    values = {name: value for name, value in plot().items() if "xcore" not in name or "onoise_r" in name}
    with pytest.raises(NoiseError):
        contributors(values, tolerance=10)


def test_garbled_line_fails():
    with pytest.raises(NoiseError):
        read_print("gain = 100\nonoise_rsp 2e-08\n")
