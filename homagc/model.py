"""AGC loop model: block characterisation on transistors, parameter fits and the Verilog-A loop."""
import math
import os
import re
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from homagc.breaks import HELD_FIXTURE, BreakError, break_gates
from homagc.loop import BEAT_HZ, SETTLE_BAND_DB, SETTLING_SCHEDULE, SETTLING_STOP, settling_steps
from homagc.measure import MeasureError, settling_time
from homagc.trim import SETPOINT_VPP
from homagc.spice import SpiceError, read_complex, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/model/homagc_loop.osdi"
SOURCE = ROOT / "model/homagc_loop.va"
LOOP = ROOT / "model/homagc_loop.spice"

# control window and the sweep that the gain law is fitted to
WINDOW = (0.3, 1.3)
LAW_POINTS = 41

# tap attenuations of the ladder (dB), the start of the gain-law fit
LADDER_DB = [0.0, -8.36, -16.72, -25.11, -33.62, -43.17]

# identification run: settle, a step up, a step back, each segment this long
IDENT_STEP_DB = 2.0
SEGMENT = 15e-6
LEVEL_VPP = 0.030

# the regulated sweep of the model, at most 3 dB apart
SWEEP_LOW, SWEEP_HIGH, SWEEP_STEP_DB = 0.004, 0.224, 1.0


class ModelError(RuntimeError):
    pass


def sweep_levels():
    """Input levels (Vpp) from 4 to 224 mVpp, SWEEP_STEP_DB apart, both ends included."""
    span_db = 20 * math.log10(SWEEP_HIGH / SWEEP_LOW)
    count = math.ceil(span_db / SWEEP_STEP_DB - 1e-9)
    return [SWEEP_LOW * 10 ** (span_db * k / count / 20) for k in range(count + 1)]


# --------------------------------------------------------------------------------------------
# transistor decks

VGA_BODY = """
V1 vdd 0 {{vdd}}
Xbias vdd 0 vbg vcm vpiv nb pb np bias

* driver following vcm, 100 ohm per side
Esp drvp 0 vol='v(vcm)'
Vdp srcp drvp dc 0 ac 0.5
Esn drvn 0 vol='v(vcm)'
Vdn srcn drvn dc 0 ac -0.5
Rsp srcp inp 100
Rsn srcn inn 100

Vc vc 0 {middle} ac 0
Xvga vdd 0 inp inn vcm vc vpiv nb pb np outp outn vga
Clp outp 0 1p
Cln outn 0 1p

* next stage: the detector with its set-point at code 8
Xdet vdd 0 outp outn spp spn nb pb dp dn det
Xsetpoint vdd 0 vbg nb 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 spp spn setpoint

.control
set num_threads=1
save v(outp) v(outn) v(xvga.vcp) v(xvga.vcn)

* gain law at 2 MHz
let npts = {points}
let vcs = {low} + ({high} - {low})*vector(npts)/(npts-1)
let gain = vector(npts)
let k = 0
while k < npts
  alter Vc dc = vcs[k]
  ac lin 1 2e6 2e6
  let gain[k] = db(v(outp)-v(outn))
  destroy ac1
  let k = k + 1
end
print vcs gain > law.txt

* control path: vc to the interpolator's differential input
alter Vc dc = {middle}
alter Vdp acmag = 0
alter Vdn acmag = 0
alter Vc acmag = 1
ac dec 20 1e3 1e9
let ctrl = v(xvga.vcp)-v(xvga.vcn)
wrdata ctrl_ac.txt ctrl
.endc
"""

LOOP_BODY = """
* 30 mVpp, a step up and a step back, on zero crossings of the input
vamp amp 0 pwl(0 {level} {t1} {level} {t1e} {high} {t2} {high} {t2e} {level})

* start near the settled control voltage
.ic v(rssi)={preset}

.control
set num_threads=1
save v(outp) v(outn) v(rssi) v(xdut.dp) v(xdut.dn)
tran 5n {stop}
let vout = v(outp)-v(outn)
let error = v(xdut.dp)-v(xdut.dn)
let vc_wave = v(rssi)
wrdata ident_wave.txt vout error vc_wave
.endc
"""


def header_includes():
    try:
        return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        raise ModelError(f"{missing} is not set: the bench runs under signoff") from None


def simulate_vga(folder):
    """Gain law over the window and the control path's AC response, transistors."""
    folder = Path(folder)
    for stale in ("law.txt", "ctrl_ac.txt"):
        (folder / stale).unlink(missing_ok=True)
    body = VGA_BODY.format(points=LAW_POINTS, low=WINDOW[0], high=WINDOW[1],
                           middle=0.5 * (WINDOW[0] + WINDOW[1]))
    try:
        run_deck(folder, "model_vga", "VGA gain law and control path for the loop model",
                 header_includes() + [ROOT / "spice/vga.spice"], [body])
        frequency, (control,) = read_complex(folder / "ctrl_ac.txt", 1, least=50)
    except SpiceError as error:
        raise ModelError(str(error)) from None
    return read_law(folder / "law.txt"), (frequency, control)


def simulate_loop(folder, preset):
    """Whole macro at 30 mVpp with an IDENT_STEP_DB step up and back, transistors."""
    folder = Path(folder)
    (folder / "ident_wave.txt").unlink(missing_ok=True)
    high = LEVEL_VPP * 10 ** (IDENT_STEP_DB / 20)
    body = LOOP_BODY.format(level=LEVEL_VPP, high=f"{high:.6g}", t1=f"{SEGMENT:g}",
                            t1e=f"{SEGMENT + 2e-9:g}", t2=f"{2 * SEGMENT:g}",
                            t2e=f"{2 * SEGMENT + 2e-9:g}", stop=f"{3 * SEGMENT:g}",
                            preset=f"{preset:.4f}")
    includes = header_includes() + [ROOT / "spice/vga.spice", ROOT / "spice/homagc.spice",
                                    ROOT / "benches/fixture.spice"]
    try:
        run_deck(folder, "model_loop", "HOMAGC loop steps for the loop model", includes, [body])
        return read_wrdata(folder / "ident_wave.txt", 3)
    except (SpiceError, OSError) as error:
        raise ModelError(str(error)) from None


def read_law(path):
    """vc and gain (dB) columns of ngspice's print of the gain law."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} was not written")
    rows = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$", path.read_text(), re.MULTILINE)
    try:
        data = np.array([[float(a), float(b)] for a, b in rows])
    except ValueError:
        raise ModelError(f"{path.name} holds a value that is not a number") from None
    if data.shape != (LAW_POINTS, 2):
        raise ModelError(f"{path.name} holds {len(rows)} points, expected {LAW_POINTS}")
    return data[:, 0], data[:, 1]


# --------------------------------------------------------------------------------------------
# the integrator's op-amp gain at its in-loop bias

# The break at the op-amp's inverting gate, held at vc by a DC-only servo, as in the stability
# bench; the same fixture lines serve here.
GAIN_BODY = """
vsense_integ m_integ xdut.xinteg.nm 0
vinj_integ xdut.xinteg.nm_brk m_integ dc 0 ac 1

.control
set num_threads=1
save v(rssi) v(xdut.xinteg.np) v(xdut.xinteg.nm_brk)
alter vtarget dc={vc}
ac dec 5 0.1 10
wrdata integ_gain.txt v(rssi) v(xdut.xinteg.np) v(xdut.xinteg.nm_brk)
.endc
"""


def simulate_integrator_gain(folder, vc):
    """DC gain of the integrator's op-amp at vc, whole macro held at its operating point."""
    folder = Path(folder)
    (folder / "integ_gain.txt").unlink(missing_ok=True)
    includes = [header_includes()[0], folder / "cells_integ_broken.spice", ROOT / "spice/vga.spice",
                ROOT / "spice/homagc.spice", ROOT / "benches/fixture.spice"]
    try:
        netlist = Path(header_includes()[1]).read_text()
        (folder / "cells_integ_broken.spice").write_text(
            break_gates(netlist, {("integ", "XM2"): "nm"}))
        run_deck(folder, "model_integ", "Integrator op-amp gain for the loop model", includes,
                 [HELD_FIXTURE, GAIN_BODY.format(vc=f"{vc:.4f}")])
        _, vectors = read_complex(folder / "integ_gain.txt", 3)
        rssi, plus, minus = (vector[0] for vector in vectors)
    except (SpiceError, OSError, BreakError) as error:
        raise ModelError(str(error)) from None
    if abs(minus - plus) == 0:
        raise ModelError("the op-amp's input difference is zero")
    return float(abs(rssi / (minus - plus)))


# --------------------------------------------------------------------------------------------
# fits

LAW_NAMES = ["theta1", "theta2", "theta3", "theta4", "theta5", "width",
             "gain0", "gain1", "gain2", "gain3", "gain4", "gain5"]


def gain_law(params, vc):
    """Gain (dB) of the steering cascade: thresholds, width and tap gains as in homagc_vga."""
    vc = np.asarray(vc, dtype=float)
    thresholds = np.asarray(params[0:5])
    width = params[5]
    taps = 10 ** (np.asarray(params[6:12]) / 20)
    steered = 1 / (1 + np.exp(-(vc[..., None] - thresholds) / width))
    passed = np.ones_like(vc)
    total = np.zeros_like(vc)
    for k in range(5):
        total = total + taps[k] * passed * steered[..., k]
        passed = passed * (1 - steered[..., k])
    return 20 * np.log10(total + taps[5] * passed)


def fit_law(vc, gain_db):
    """Least-squares fit of gain_law; returns the parameters and the largest error (dB)."""
    vc = np.asarray(vc, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if vc.size < len(LAW_NAMES) + 4 or vc.shape != gain_db.shape:
        raise ModelError("too few gain-law points to fit")
    if not np.all(np.isfinite(gain_db)) or np.any(np.diff(gain_db) <= 0):
        raise ModelError("the gain law does not rise with vc")
    low, high = vc.min(), vc.max()
    start = np.concatenate([np.linspace(high - 0.1 * (high - low), low + 0.1 * (high - low), 5),
                            [0.05 * (high - low)], gain_db.max() + 1 + np.array(LADDER_DB)])
    result = optimize.least_squares(lambda p: gain_law(p, vc) - gain_db, start)
    if not result.success:
        raise ModelError(f"gain-law fit failed: {result.message}")
    return dict(zip(LAW_NAMES, result.x)), float(np.abs(result.fun).max())


def second_order(frequency, f_ctrl, q_ctrl):
    s = 1j * np.asarray(frequency) / f_ctrl
    return 1 / (1 + s / q_ctrl + s * s)


def fit_control(frequency, response, top=10e6):
    """Natural frequency and Q of the control path, fitted up to top and normalised to DC."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency[0] > 1e4 or frequency[-1] < top:
        raise ModelError("the control path's sweep does not span 10 kHz to 10 MHz")
    if abs(response[0]) == 0:
        raise ModelError("the control path has no DC gain")
    inside = frequency <= top
    measured = response[inside] / response[0]

    def residual(p):
        difference = second_order(frequency[inside], *np.exp(p)) - measured
        return np.concatenate([difference.real, difference.imag])

    result = optimize.least_squares(residual, np.log([3e6, 0.7]))
    f_ctrl, q_ctrl = np.exp(result.x)
    return float(f_ctrl), float(q_ctrl), float(np.abs(result.fun).max())


def envelope(time, vout, error, vc, start, step=5e-9):
    """Output amplitude (Vpp), detector error and vc, each averaged over one beat period.

    The amplitude is the magnitude of the output mixed down by the beat frequency. One common
    moving average removes the ripple at twice the beat and leaves the transfer between any two
    of the three records unchanged.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 100 or np.any(np.diff(time) <= 0):
        raise ModelError("the loop record is too short or its time does not rise")
    grid = np.arange(time[0], time[-1], step)
    taps = int(round(1 / BEAT_HZ / step))
    kernel = np.ones(taps) / taps
    mixed = np.interp(grid, time, vout) * np.exp(-2j * np.pi * BEAT_HZ * grid)
    amplitude = 4 * np.abs(np.convolve(mixed, kernel, "valid"))
    averaged = [np.convolve(np.interp(grid, time, record), kernel, "valid") for record in (error, vc)]
    ends = grid[taps - 1:]
    keep = ends >= start
    if keep.sum() < 100:
        raise ModelError("the loop record ends before the fit starts")
    return (ends[keep] - ends[keep][0], amplitude[keep]) + tuple(record[keep] for record in averaged)


def detector_response(params, time, amplitude):
    """Detector error for an amplitude record: (aref, sens, tau1, tau2, first, second).

    first and second are the two filter states at the start of the record, relative to their
    settled values for the starting amplitude, so that a record that starts unsettled still fits.
    """
    aref, sens, tau1, tau2, first, second = params
    system = signal.StateSpace([[-1 / tau1, 0], [1 / tau2, -1 / tau2]], [[1 / tau1], [0]], [[0, 1]], [[0]])
    drive = sens * (amplitude - aref) / aref
    _, filtered, _ = signal.lsim(system, drive - drive[0], time, X0=[first, second])
    return drive[0] + filtered


def fit_detector(time, amplitude, error):
    """Balance amplitude, sensitivity and the two filter time constants from an in-loop record."""
    span = np.ptp(amplitude)
    if span < 0.05 * amplitude.mean():
        raise ModelError("the amplitude record holds no step")
    size = np.ptp(error)
    slope = size / span
    start = [amplitude.mean(), slope * amplitude.mean(), 0.4e-6, 0.2e-6, 0, 0]
    scale = [0.01 * amplitude.mean(), 0.1 * start[1], 1e-7, 1e-7, 0.1 * size, 0.1 * size]
    lower = [0.1 * start[0], 0, 1e-9, 1e-9, -10 * size, -10 * size]
    upper = [10 * start[0], 1, 1e-4, 1e-4, 10 * size, 10 * size]
    result = optimize.least_squares(
        lambda p: (detector_response(p, time, amplitude) - error) / size, start,
        x_scale=scale, bounds=(lower, upper))
    if not result.success:
        raise ModelError(f"detector fit failed: {result.message}")
    aref, sens, tau1, tau2 = result.x[:4]
    residual = detector_response(result.x, time, amplitude) - error
    slow, fast = max(tau1, tau2), min(tau1, tau2)
    return {"aref": aref, "sens": sens, "tau1": slow, "tau2": fast}, float(np.sqrt(np.mean(residual ** 2)))


def fit_integrator(time, error, vc):
    """Integrator and zero time constants and the input offset, by linear least squares.

    vc - vc(0) = -(1/tau_int) integral(error - offset) - (tau_zero/tau_int) (error - error(0))
    """
    integral = np.concatenate([[0], np.cumsum(0.5 * (error[1:] + error[:-1]) * np.diff(time))])
    columns = np.column_stack([integral, time, error - error[0]])
    coefficients, *_ = np.linalg.lstsq(columns, vc - vc[0], rcond=None)
    a, b, c = coefficients
    if a >= 0:
        raise ModelError("vc does not fall as the detector error rises: the loop record is not an integrator's")
    tau_int = -1 / a
    residual = columns @ coefficients - (vc - vc[0])
    return {"tau_int": tau_int, "tau_zero": -c * tau_int, "offset": b * tau_int}, \
        float(np.sqrt(np.mean(residual ** 2)))


# --------------------------------------------------------------------------------------------
# the model in ngspice

def model_cards(law, control, detector, integrator, aref_scale=1.0):
    """The three .model cards of the fitted loop; aref_scale moves the set-point (trim)."""
    vga = dict(law, f_ctrl=control["f_ctrl"], q_ctrl=control["q_ctrl"])
    det = dict(detector, aref=detector["aref"] * aref_scale)
    integ = {key: integrator[key] for key in ("tau_int", "tau_zero", "gain_dc", "offset")}

    def card(name, module, values):
        return f".model {name} {module} " + " ".join(f"{key}={value:.9g}" for key, value in values.items())

    return "\n".join([card("vga", "homagc_vga", vga), card("det", "homagc_det", det),
                      card("integ", "homagc_integ", integ)]) + "\n"


BROKEN_LOOP = """
* the loop broken at the VGA's control input: DC closed through the inductor, AC injected
vin ain 0 dc {level}
nvga ain vcx aout vga
ndet aout e det
ninteg e vc integ
lbreak vc vcx 1e9
cinject vcx inject 1
vinject inject 0 dc 0 ac 1
"""


def check_osdi():
    if not OSDI.exists():
        raise ModelError(f"{OSDI.relative_to(ROOT)} is missing: run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{OSDI.relative_to(ROOT)} is older than its source: run make model")


def run_model(folder, cards, levels, name):
    """Operating point and loop gain of the model at each input level.

    Returns a list of (level, aout, vc, frequency, loop gain) with the loop gain -v(vc)/v(vcx).
    """
    check_osdi()
    folder = Path(folder)
    (folder / f"{name}_cards.spice").write_text(cards)
    lines = [".control", f"pre_osdi {OSDI}", "set num_threads=1"]
    for index, level in enumerate(levels):
        lines += [f"alter vin dc={level:.9g}", "op", "let aout_dc = v(aout)", "let vc_dc = v(vc)",
                  f"echo \"point {index} $&aout_dc $&vc_dc\"",
                  "ac dec 50 10 1e9", f"wrdata {name}_ac{index}.txt v(vc) v(vcx)", "destroy all"]
    lines += [".endc"]
    for stale in folder.glob(f"{name}_ac*.txt"):
        stale.unlink()
    try:
        text = run_deck(folder, name, "HOMAGC loop model", [folder / f"{name}_cards.spice"],
                        [BROKEN_LOOP.format(level=levels[0]), "\n".join(lines)])
    except SpiceError as error:
        raise ModelError(str(error)) from None

    points = {}
    for match in re.finditer(r"^point (\d+) (\S+) (\S+)\s*$", text, re.MULTILINE):
        points[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(points) != list(range(len(levels))):
        raise ModelError(f"the model printed {len(points)} of {len(levels)} operating points")
    results = []
    for index, level in enumerate(levels):
        try:
            frequency, (returned, injected) = read_complex(folder / f"{name}_ac{index}.txt", 2, least=100)
        except SpiceError as error:
            raise ModelError(str(error)) from None
        results.append((level,) + points[index] + (frequency, -returned / injected))
    return results


STEPS_BODY = """
.include {loop}
vin ain 0 pwl({points})
xloop ain aout rssi homagc_loop

.control
pre_osdi {osdi}
set num_threads=1
tran 10n {stop}
wrdata model_steps.txt v(aout)
.endc
"""


def run_steps(folder, cards):
    """Settling time (s) of the closed model loop after each judged step of the settling bench.

    Each step gives (seconds, None), or (None, the reason) where the model has not settled in the
    step's window.
    """
    check_osdi()
    folder = Path(folder)
    (folder / "model_steps_cards.spice").write_text(cards)
    (folder / "model_steps.txt").unlink(missing_ok=True)
    points = [f"0 {SETTLING_SCHEDULE[0][1]:g}"]
    for (time, level), (_, before) in zip(SETTLING_SCHEDULE[1:], SETTLING_SCHEDULE):
        points += [f"{time:.9g} {before:g}", f"{time + 2e-9:.9g} {level:g}"]
    body = STEPS_BODY.format(loop=LOOP, points=" ".join(points), osdi=OSDI, stop=f"{SETTLING_STOP:g}")
    try:
        run_deck(folder, "model_steps", "HOMAGC loop model, 6 dB steps", [folder / "model_steps_cards.spice"],
                 [body])
        time, amplitude = read_wrdata(folder / "model_steps.txt", 1)
    except (SpiceError, OSError) as error:
        raise ModelError(str(error)) from None
    results = []
    for start, end, _, _ in settling_steps():
        inside = (time >= start) & (time <= end)
        try:
            results.append((settling_time(time[inside], amplitude[inside], SETTLE_BAND_DB, start + 2e-9), None))
        except MeasureError as error:
            results.append((None, str(error)))
    return results


def local_slope(law, vc, step=1e-3):
    """dG/dvc of the fitted law (dB/V)."""
    values = [law[name] for name in LAW_NAMES]
    return (gain_law(values, vc + step) - gain_law(values, vc - step)) / (2 * step)


# --------------------------------------------------------------------------------------------
# the three blocks at one corner

def characterise(folder):
    """Fitted parameters of the three blocks, printed with the quality of each fit."""
    (vc, gain), (frequency, control) = simulate_vga(folder)
    law, law_error = fit_law(vc, gain)
    f_ctrl, q_ctrl, control_error = fit_control(frequency, control)
    print(f"law_fit_error_db = {law_error:.4f}")
    print(f"law_width_mv = {law['width'] * 1e3:.2f}")
    for k in range(1, 6):
        print(f"law_theta{k}_v = {law[f'theta{k}']:.4f}")
    for k in range(6):
        print(f"law_tap{k}_db = {law[f'gain{k}']:.3f}")
    print(f"ctrl_f_mhz = {f_ctrl / 1e6:.3f}")
    print(f"ctrl_q = {q_ctrl:.3f}")
    print(f"ctrl_fit_error = {control_error:.4f}")

    # loop steps from near the settled vc at 30 mVpp
    target_db = 20 * np.log10(SETPOINT_VPP / LEVEL_VPP)
    preset = float(np.interp(target_db, gain, vc))
    time, vout, error, vc_wave = simulate_loop(folder, preset)
    record = envelope(time, vout, error, vc_wave, start=2 * SEGMENT / 3)
    detector, detector_rms = fit_detector(*record[:3])
    integrator, integrator_rms = fit_integrator(record[0], record[2], record[3])
    print(f"det_aref_mvpp = {detector['aref'] * 1e3:.2f}")
    print(f"det_sens_mv = {detector['sens'] * 1e3:.3f}")
    print(f"det_pole1_khz = {1 / (2 * np.pi * detector['tau1']) / 1e3:.1f}")
    print(f"det_pole2_khz = {1 / (2 * np.pi * detector['tau2']) / 1e3:.1f}")
    print(f"det_fit_rms_uv = {detector_rms * 1e6:.2f}")
    print(f"integ_tau_us = {integrator['tau_int'] * 1e6:.4f}")
    print(f"integ_zero_khz = {1 / (2 * np.pi * integrator['tau_zero']) / 1e3:.1f}")
    print(f"integ_offset_uv = {integrator['offset'] * 1e6:.2f}")
    print(f"integ_fit_rms_mv = {integrator_rms * 1e3:.3f}")

    # op-amp gain at the settled vc
    settled = float(np.mean(record[3][-200:]))
    integrator["gain_dc"] = simulate_integrator_gain(folder, settled)
    print(f"integ_gain_db = {20 * np.log10(integrator['gain_dc']):.2f}")
    return law, {"f_ctrl": f_ctrl, "q_ctrl": q_ctrl}, detector, integrator
