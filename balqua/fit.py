"""Model parameters from block and pixel runs, and the model's printed figures."""

import re

import numpy as np

from balqua import measure, post
from balqua.measure import MeasureError

PHOTON_LEVEL = 0.5
ANODE_SETTLED = 0.05
# The quench test point lies this far below VQ, and the reset's triode point
# this far above ground; the DC deck uses the same offsets.
QUENCH_OFFSET = 0.1
TRIODE_ANODE = 0.1
SWITCH_OFFSET = 0.1
# Steps at 20 ns in the transient deck, read over 5 ns.
STEP_START = 19.9e-9
STEP_STOP = 25e-9
DC_TIME = 15e-9


def _vector(record, name):
    if name not in record:
        raise MeasureError(f"vector {name} is missing from the record")
    return np.asarray(record[name], dtype=float)


def _scalar(record, name):
    values = _vector(record, name)
    if values.size != 1:
        raise MeasureError(f"{name} should be one operating-point value, found {values.size}")
    return float(values[0])


def resistance(volts, amps):
    """Resistance from two (voltage, current) points, in either order; fails on a flat or negative slope."""
    (v1, v2), (i1, i2) = volts, amps
    if i1 == i2 or (v2 - v1) / (i2 - i1) <= 0:
        raise MeasureError(f"no positive resistance between ({v1:g} V, {i1:g} A) and ({v2:g} V, {i2:g} A)")
    return (v2 - v1) / (i2 - i1)


def step_capacitance(time, current, volts, start, stop):
    """Capacitance seen by a pin that a source steps between start and stop.

    The resistive part of the current is taken to follow the pin voltage on a straight
    line between its settled values before and after the step, and is removed, so a
    resistor or a keeper beside the capacitance does not count.
    """
    v0, v1 = measure.value_at(time, volts, start), measure.value_at(time, volts, stop)
    i0, i1 = measure.value_at(time, current, start), measure.value_at(time, current, stop)
    if abs(v1 - v0) < 1e-3:
        raise MeasureError(f"the pin moved only {abs(v1 - v0) * 1e3:.2f} mV between the ends of the window")
    resistive = i0 + (i1 - i0) * (np.asarray(volts, dtype=float) - v0) / (v1 - v0)
    charge = measure.integrate(time, np.asarray(current, dtype=float) - resistive, start, stop)
    capacitance = charge / (v1 - v0)
    if capacitance <= 0:
        raise MeasureError(f"the step gave a capacitance of {capacitance * 1e15:.3g} fF")
    return capacitance


def latest(*events):
    """The last of several event times, whatever their order."""
    if not events:
        raise MeasureError("no event to choose from")
    return max(float(event) for event in events)


def photon_time(record):
    photons = measure.crossings(record["time"], _vector(record, "ph"), PHOTON_LEVEL, "rise")
    if photons.size != 1:
        raise MeasureError(f"expected one photon, found {photons.size}")
    return float(photons[0])


def pixel(record):
    """Charge, quench delay, dead time and the sequence timing of one detection at code 3.

    Charge, quench delay and dead time follow the pixel bench's own definitions.
    """
    time = _vector(record, "time")
    photon = photon_time(record)
    vdd, vq, vk, vkl = (measure.value_at(time, _vector(record, rail), photon) for rail in ("vdd", "vq", "vk", "vkl"))
    anode, rg, swg, flag = (_vector(record, name) for name in ("anode", "rg", "swg", "flag"))
    middle = (vk + vkl) / 2

    charge = measure.integrate(time, _vector(record, "avalanche"), photon - 1e-9, time[-1])
    lifted = measure.crossing(time, anode, 0.9 * vq, "rise", after=photon, what="anode")

    reset_rise = measure.crossing(time, rg, vdd / 2, "rise", after=photon, what="reset gate")
    reset_fall = measure.crossing(time, rg, vdd / 2, "fall", after=reset_rise, what="reset gate")
    reset_off = measure.crossing(time, rg, 0.1 * vdd, "fall", after=reset_rise, what="reset gate")
    switch_on = measure.crossing(time, swg, middle, "fall", after=photon, what="switch gate")
    switch_middle = measure.crossing(time, swg, middle, "rise", after=switch_on, what="switch gate")
    switch_off = measure.crossing(time, swg, vkl + 0.9 * (vk - vkl), "rise", after=switch_on, what="switch gate")
    flag_clear = measure.crossing(time, flag, vdd / 2, "fall", after=reset_rise, what="blanking flag")

    # re-arm, then the anode back within 50 mV of 0 V
    ready = latest(reset_off, switch_off, flag_clear)
    rearm = ready
    if abs(measure.value_at(time, anode, ready)) > ANODE_SETTLED:
        settles = measure.crossings(time, np.abs(anode), ANODE_SETTLED, "fall")
        settles = settles[settles > ready]
        if not settles.size:
            raise MeasureError("the anode never settles within 50 mV of 0 V after re-arm")
        rearm = float(settles[0])

    return {
        "charge": charge,
        "quench_delay": lifted - photon,
        "dead_time": rearm - photon,
        "T_RS": reset_fall - reset_rise,
        "T_LS": switch_on - reset_rise,
        "W_MONO": switch_middle - switch_on,
        "T_CLR": flag_clear - reset_fall,
    }


def holdoff(record):
    """T_HO0 to T_HO7 in seconds, by the hold-off bench's own measurement."""
    figures = post.holdoff(record)
    return {f"T_HO{code}": figures[f"code{code}_ns"] * 1e-9 for code in range(8)}


def dc(record):
    """Quench, reset and switch resistances and the reset current from the DC deck."""
    quench_off = _scalar(record, "quench_ref_i")
    vdd = _scalar(record, "vdd")
    quench_gate = _scalar(record, "quench_qg")
    reset_gate = _scalar(record, "saturated_rg")
    if abs(quench_gate) > 0.05 or abs(reset_gate - vdd) > 0.05:
        raise MeasureError(f"the gates sit at QG {quench_gate:.3f} V and RG {reset_gate:.3f} V, not at 0 V and VDD")
    parameters = {
        "R_Q": resistance((0.0, QUENCH_OFFSET), (quench_off, _scalar(record, "quench_i"))),
        "I_RS": _scalar(record, "saturated_i") - _scalar(record, "saturated_ref_i"),
        "R_RS": resistance((0.0, TRIODE_ANODE), (0.0, _scalar(record, "linear_i") - _scalar(record, "linear_ref_i"))),
        "R_KQ": resistance((0.0, SWITCH_OFFSET), (0.0, _scalar(record, "switch_off_i"))),
    }
    parameters["R_SW"] = resistance((0.0, SWITCH_OFFSET),
                                    (0.0, _scalar(record, "switch_on_i") - _scalar(record, "switch_off_i")))
    if parameters["I_RS"] <= 0:
        raise MeasureError(f"the reset nMOS gave {parameters['I_RS'] * 1e6:.3g} uA at 4 V")
    return parameters


def blocks(record):
    """Anode and cathode capacitances, sense threshold and loop delay from the transient deck."""
    time = _vector(record, "time")
    vdd = measure.value_at(time, _vector(record, "vdd"), DC_TIME)

    # The capacitance instance must stay idle through its step.
    if np.min(_vector(record, "cap_qg")[time > DC_TIME]) < 0.9 * measure.value_at(time, _vector(record, "vq"), DC_TIME):
        raise MeasureError("the quench gate fell during the anode step")
    c_aqc = step_capacitance(time, _vector(record, "cap_i"), _vector(record, "cap_a"), STEP_START, STEP_STOP)
    c_ksw = step_capacitance(time, _vector(record, "switch_cap_i"), _vector(record, "switch_cap_k"),
                             STEP_START, STEP_STOP)

    tripped = measure.crossing(time, _vector(record, "slow_sn"), vdd / 2, "fall", after=DC_TIME, what="sense output")
    v_th = measure.value_at(time, _vector(record, "slow_a"), tripped)

    photon = float(measure.crossing(time, _vector(record, "ph"), PHOTON_LEVEL, "rise", what="photon"))
    crossed = measure.crossing(time, _vector(record, "loop_a"), v_th, "rise", after=photon, what="anode")
    quench = measure.crossing(time, _vector(record, "loop_qg"), vdd / 2, "fall", after=photon, what="quench gate")
    if quench <= crossed:
        raise MeasureError("the quench gate fell before the anode reached the sense threshold")
    return {"C_AQC": c_aqc, "C_KSW": c_ksw, "V_TH": v_th, "T_LOOP": quench - crossed}


MODEL_FIGURES = ("charge_fc", "quench_delay_ns", "dead_time_ns", "detections")
_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def model_figures(text, names=MODEL_FIGURES):
    """Figures that the model's wrapper printed as name = value; every name must appear once."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"the model printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"the model printed {name} = {value}, which is no number") from None
        if not np.isfinite(found[name]):
            raise MeasureError(f"the model printed {name} = {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the model printed no {', '.join(missing)}")
    return found


def error_pct(model, reference):
    """|model - reference| / reference in percent."""
    if reference <= 0:
        raise MeasureError(f"the reference figure is {reference:g}, not positive")
    return abs(model - reference) / reference * 100
