"""Post scripts of the Balqua benches: python3 -m balqua.post BENCH."""

import os
import sys
from pathlib import Path

import numpy as np

from balqua import measure
from balqua.measure import MeasureError
from balqua.netlist import mos_devices
from balqua.raw import read_raw

PHOTON_LEVEL = 0.5
AVALANCHE_THRESHOLD = 100e-6
CODE_STEP = 8e-9 / 7
HOLDOFF_FIXED = 2e-9
ANODE_SETTLED = 0.05
BURST_PHOTONS = 6
RESET_GATE_ON = 1.0
RAILS = ("vdd", "vq", "vk", "vkl")
BLOCK_SUPPLIES = (("aqc", "vdd"), ("aqc", "vq"), ("holdoff", "vdd"), ("holdoff", "vq"), ("lshift", "vk"),
                  ("lshift", "vkl"), ("mono", "vk"), ("mono", "vkl"), ("kswitch", "vk"))


def _vector(record, name):
    if name not in record:
        raise MeasureError(f"vector {name} is missing from the record")
    return record[name]


def _photons(record):
    return measure.crossings(record["time"], _vector(record, "ph"), PHOTON_LEVEL, "rise")


def _detections(record, vdd, begin):
    """Avalanche starts and OUT pulse starts from begin on, and the OUT pulses before it."""
    time = record["time"]
    starts = [start for start, _ in measure.pulses(time, _vector(record, "avalanche"), AVALANCHE_THRESHOLD)]
    outputs = [start for start, _ in measure.pulses(time, _vector(record, "out"), vdd / 2)]
    early = [start for start in outputs if start < begin]
    return ([start for start in starts if start >= begin], [start for start in outputs if start >= begin], early)


def pixel(record):
    time = record["time"]
    photons = _photons(record)
    if not photons.size:
        raise MeasureError("the record holds no photon")
    photon = float(photons[0])
    vdd = measure.value_at(time, _vector(record, "vdd"), photon)
    vq = measure.value_at(time, _vector(record, "vq"), photon)
    vk = measure.value_at(time, _vector(record, "vk"), photon)
    vkl = measure.value_at(time, _vector(record, "vkl"), photon)
    if photons.size != 1:
        raise MeasureError(f"expected one photon, found {photons.size}")
    stop = time[-1]

    # charge per detection, 2T and 1T
    charge = measure.integrate(time, _vector(record, "avalanche"), photon - 1e-9, stop)
    charge_ref = measure.integrate(time, _vector(record, "avalanche_ref"), photon - 1e-9, stop)

    # quench delay to 90% of VQ
    anode = _vector(record, "anode")
    lifted = measure.crossing(time, anode, 0.9 * vq, "rise", after=photon, what="anode")

    # releases, each at 90% of its swing toward off
    reset_rise = measure.crossing(time, _vector(record, "rg"), vdd / 2, "rise", after=photon, what="reset gate")
    reset_off = measure.crossing(time, _vector(record, "rg"), 0.1 * vdd, "fall", after=reset_rise, what="reset gate")
    swg = _vector(record, "swg")
    switch_on = measure.crossing(time, swg, (vk + vkl) / 2, "fall", after=photon, what="switch gate")
    switch_middle = measure.crossing(time, swg, (vk + vkl) / 2, "rise", after=switch_on, what="switch gate")
    switch_off = measure.crossing(time, swg, vkl + 0.9 * (vk - vkl), "rise", after=switch_on, what="switch gate")
    switch_edge_start = measure.crossing(time, swg, vkl + 0.1 * (vk - vkl), "rise", after=switch_on,
                                         what="switch gate")
    # The switch must conduct (its gate past 90% of its swing) before the reset gate reaches 1 V.
    switch_conducts = measure.crossing(time, swg, vkl + 0.1 * (vk - vkl), "fall", after=photon, what="switch gate")
    reset_conducts = measure.crossing(time, _vector(record, "rg"), RESET_GATE_ON, "rise", after=photon,
                                      what="reset gate")
    flag_clear = measure.crossing(time, _vector(record, "flag"), vdd / 2, "fall", after=reset_rise,
                                  what="blanking flag")

    # Re-arm: both releases done, the blanking flag clear and the anode within 50 mV of 0 V.
    ready = max(reset_off, switch_off, flag_clear)
    # An anode that never settles leaves the pixel dead past the record, so
    # the dead time is given as the record's remainder, a lower bound.
    rearm = ready
    if abs(measure.value_at(time, anode, ready)) > ANODE_SETTLED:
        settles = measure.crossings(time, np.abs(anode), ANODE_SETTLED, "fall")
        settles = settles[settles > ready]
        rearm = settles[0] if settles.size else time[-1]
        if not settles.size:
            print(f"# the anode is still {1e3 * abs(anode[-1]):.0f} mV from 0 V at the end of the record, "
                  "so the dead time printed is a lower bound")
    residue = measure.peak(time, np.abs(anode), reset_off, rearm)
    cathode_error = measure.peak(time, np.abs(_vector(record, "cathode") - vk), switch_middle, rearm)

    # energy per rail and per block, idle power taken over the 15 ns before the photon
    idle = (photon - 15e-9, photon - 1e-9)
    window = (photon - 1e-9, stop)
    energies = {rail: measure.event_energy(time, _vector(record, rail), _vector(record, rail + "_i"), idle, window)
                for rail in RAILS}
    blocks = {f"{block}_{rail}": measure.event_energy(time, _vector(record, rail),
                                                       _vector(record, f"{block}_{rail}_i"), idle, window)
              for block, rail in BLOCK_SUPPLIES if f"{block}_{rail}_i" in record}
    sunk = {rail: -measure.integrate(time, np.clip(_vector(record, rail + "_i"), None, 0.0), *window)
            for rail in RAILS}

    figures = {
        "charge_fc": charge * 1e15,
        "charge_1t_fc": charge_ref * 1e15,
        "charge_ratio": charge / charge_ref,
        "quench_delay_ns": (lifted - photon) * 1e9,
        "dead_time_ns": (rearm - photon) * 1e9,
        "cathode_error_mv": cathode_error * 1e3,
        "anode_residue_mv": residue * 1e3,
        "switch_lag_ns": (switch_off - reset_off) * 1e9,
        "switch_lead_ns": (reset_conducts - switch_conducts) * 1e9,
        "switch_edge_ns": (switch_off - switch_edge_start) * 1e9,
        "energy_pj": sum(energies.values()) * 1e12,
    }
    figures.update({f"energy_{rail}_pj": value * 1e12 for rail, value in energies.items()})
    figures.update({f"energy_{name}_pj": value * 1e12 for name, value in blocks.items()})
    figures.update({f"sunk_{rail}_fc": value * 1e15 for rail, value in sunk.items()})

    return figures


def reset_photon(record):
    """Charge and counts of a second photon that lands in the first detection's reset."""
    time = record["time"]
    photons = _photons(record)
    if photons.size != 2:
        raise MeasureError(f"expected two photons, found {photons.size}")
    vdd = measure.value_at(time, _vector(record, "vdd"), photons[0])
    reset_rise = measure.crossing(time, _vector(record, "rg"), vdd / 2, "rise", after=photons[0], what="reset gate")

    # The second avalanche can start a little before the saved photon edge.
    split = float(photons[1]) - 0.3e-9
    avalanche = _vector(record, "avalanche")
    starts, outputs, _ = _detections(record, vdd, photons[0] - 5e-9)
    return {
        "reset_photon_ns": (photons[1] - reset_rise) * 1e9,
        "reset_photon_charge_fc": measure.integrate(time, avalanche, split, time[-1]) * 1e15,
        "first_charge_fc": measure.integrate(time, avalanche, photons[0] - 1e-9, split) * 1e15,
        "count_errors": measure.count_errors(starts, outputs, 8e-9),
        "out_pulses": len(outputs),
    }


def supply_order(record):
    """The avalanche that a photon latches while VQ is still at 0 V, and when it ends."""
    time = record["time"]
    photons = _photons(record)
    if photons.size != 1:
        raise MeasureError(f"expected one photon, found {photons.size}")
    vq_up = measure.crossing(time, _vector(record, "vq"), 1.0, "rise", what="VQ")
    avalanche = _vector(record, "avalanche")
    pulses = [pulse for pulse in measure.pulses(time, avalanche, AVALANCHE_THRESHOLD) if pulse[1] > photons[0]]
    if not pulses:
        raise MeasureError("the photon started no avalanche")
    start, stop = pulses[0]
    held = (start + 5e-9, min(stop, vq_up) - 5e-9)
    return {
        "latched_current_ua": measure.mean(time, avalanche, *held) * 1e6,
        "latched_ns": (stop - start) * 1e9,
        "latched_charge_pc": measure.integrate(time, avalanche, start, stop) * 1e12,
        "ends_after_vq_ns": (stop - vq_up) * 1e9,
    }


def function(record, from_start=False):
    time = record["time"]
    vdd = float(np.median(_vector(record, "vdd")[-100:]))
    vq = float(np.median(_vector(record, "vq")[-100:]))
    photons = _photons(record)
    if not photons.size:
        raise MeasureError("the record holds no photon")

    # Counting starts with the photon sequence; the power-up cycles before it are reported apart.
    starts, outputs, early = _detections(record, vdd, time[0] if from_start else photons[0] - 5e-9)
    if not starts:
        raise MeasureError("no avalanche in the photon sequence")

    # Quench conducts with its gate below VQ less a threshold, reset with its gate above one.
    threshold = 0.7
    both = (_vector(record, "qg") < vq - threshold) & (_vector(record, "rg") > threshold)
    overlap = measure.integrate(time, both.astype(float), time[0], time[-1])
    return {
        "count_errors": measure.count_errors(starts, outputs, 8e-9),
        "avalanches": len(starts),
        "out_pulses": len(outputs),
        "power_up_pulses": len(early),
        "overlap_ns": overlap * 1e9,
    }


def _holdoff_spans(record, photons, vdd, labels):
    """Start and end of the hold-off after each photon, as the datasheet defines it."""
    time = record["time"]
    # QG swings from 0 to VQ, so its start is read at half its idle level
    qg = _vector(record, "qg")
    idle = (time > photons[0] - 50e-9) & (time < photons[0])
    if not idle.any():
        raise MeasureError("the record holds no idle quench gate before the first photon")
    half = float(np.median(qg[idle])) / 2
    spans = []
    for photon, label in zip(photons, labels):
        start = measure.crossing(time, qg, half, "fall", after=photon, what=f"quench gate, {label}")
        end = measure.crossing(time, _vector(record, "rg"), vdd / 2, "rise", after=start, what=f"reset gate, {label}")
        spans.append((start, end))
    return spans


def _check_quench_started(photons, spans, labels):
    for label, photon, (start, _) in zip(labels, photons, spans):
        if start > photon + 3e-9:
            raise MeasureError(f"{label} started no quench within 3 ns")


def holdoff(record):
    photons = _photons(record)
    if photons.size != 8:
        raise MeasureError(f"expected 8 photons, found {photons.size}")
    vdd = float(np.median(_vector(record, "vdd")[-100:]))
    spans = _holdoff_spans(record, photons, vdd, [f"code {code}" for code in range(8)])
    for code, (_, end) in enumerate(spans[:-1]):
        if end > photons[code + 1]:
            raise MeasureError(f"code {code}: the hold-off runs into the next photon")
    measured = [end - start for start, end in spans]
    nominal = HOLDOFF_FIXED + CODE_STEP * np.arange(8)
    error, reversals = measure.holdoff_errors(measured, nominal)
    figures = {"error_pct": error, "reversals": reversals}
    figures.update({f"code{code}_ns": value * 1e9 for code, value in enumerate(measured)})
    return figures


def holdoff_burst(record):
    """Code 0 in a detection after idle and in the back-to-back detections after it."""
    photons = _photons(record)
    if photons.size != BURST_PHOTONS:
        raise MeasureError(f"expected {BURST_PHOTONS} photons, found {photons.size}")
    vdd = float(np.median(_vector(record, "vdd")))
    labels = [f"photon {number}" for number in range(1, BURST_PHOTONS + 1)]
    spans = _holdoff_spans(record, photons, vdd, labels)
    _check_quench_started(photons, spans, labels)
    measured = np.array([end - start for start, end in spans])
    errors = np.abs(measured - HOLDOFF_FIXED) / HOLDOFF_FIXED * 100
    starts, outputs, _ = _detections(record, vdd, photons[0] - 5e-9)
    return {
        "error_pct": float(errors.max()),
        "first_ns": measured[0] * 1e9,
        "later_min_ns": measured[1:].min() * 1e9,
        "later_max_ns": measured[1:].max() * 1e9,
        "spacing_min_ns": float(np.diff(photons).min()) * 1e9,
        "count_errors": measure.count_errors(starts, outputs, 8e-9),
    }


def holdoff_rearm(record):
    """One code in a detection after idle and in one whose photon lands shortly after the first re-arms."""
    photons = _photons(record)
    if photons.size != 2:
        raise MeasureError(f"expected 2 photons, found {photons.size}")
    level = float(np.median(_vector(record, "code")))
    code = int(round(level))
    if abs(level - code) > 1e-6 or not 0 <= code <= 7:
        raise MeasureError(f"the record's code {level} is not one of 0 to 7")
    vdd = float(np.median(_vector(record, "vdd")))
    vq = float(np.median(_vector(record, "vq")))
    labels = ["the photon after idle", "the photon after re-arm"]
    spans = _holdoff_spans(record, photons, vdd, labels)
    _check_quench_started(photons, spans, labels)
    measured = np.array([end - start for start, end in spans])
    nominal = HOLDOFF_FIXED + CODE_STEP * code
    errors = np.abs(measured - nominal) / nominal * 100
    # how far under VQ the ramp stands as the second photon lands
    time = record["time"]
    ramp_start = measure.value_at(time, _vector(record, "ramp"), photons[1])
    starts, outputs, _ = _detections(record, vdd, photons[0] - 5e-9)
    return {
        "error_pct": float(errors.max()),
        "idle_ns": measured[0] * 1e9,
        "rearm_ns": measured[1] * 1e9,
        "ramp_short_v": vq - ramp_start,
        "count_errors": measure.count_errors(starts, outputs, 8e-9),
    }


def quiescent(record):
    time = record["time"]
    window = (time[-1] - 100e-9, time[-1])
    currents = {rail: measure.mean(time, _vector(record, rail + "_i"), *window) for rail in RAILS}
    figures = {"current_ua": sum(abs(value) for value in currents.values()) * 1e6}
    figures.update({f"current_{rail}_ua": value * 1e6 for rail, value in currents.items()})
    figures["current_bias_ua"] = measure.mean(time, _vector(record, "bias_i"), *window) * 1e6
    return figures


def sense(record):
    anode = _vector(record, "anode")
    sn = _vector(record, "sn")
    vdd = float(_vector(record, "vdd")[0])
    return {"threshold_v": measure.crossing(anode, sn, vdd / 2, "fall", what="sense output")}


def stress(record, folder):
    text = ""
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if not path.is_file():
            raise MeasureError(f"{path} is missing; the stress figures need the netlist")
        text += path.read_text() + "\n"
    devices = mos_devices(text)

    def node(name):
        if name == "0":
            return np.zeros_like(record["time"])
        for key in (name, f"v({name})"):
            if key in record:
                return record[key]
        raise MeasureError(f"node {name} is missing from the record")

    worst = {"gate": (0.0, ""), "drain": (0.0, ""), "body": (0.0, "")}
    blocks = {}
    for path, terminals in devices:
        volts = {terminal: node(name) for terminal, name in terminals.items()}
        found = {
            "gate": max(np.max(np.abs(volts["g"] - volts[other])) for other in "dsb"),
            "drain": np.max(np.abs(volts["d"] - volts["s"])),
            "body": max(np.max(np.abs(volts[side] - volts["b"])) for side in "ds"),
        }
        block = _block_of(path)
        for kind, value in found.items():
            worst[kind] = max(worst[kind], (float(value), path))
            blocks[(block, kind)] = max(blocks.get((block, kind), 0.0), float(value))
    print(f"# worst gate pair on {worst['gate'][1]}, worst drain to source on {worst['drain'][1]}, "
          f"worst junction on {worst['body'][1]}")
    figures = {"gate_v": worst["gate"][0], "drain_v": worst["drain"][0], "body_v": worst["body"][0],
               "devices": len(devices)}
    figures.update({f"{kind}_{block}_v": value for (block, kind), value in sorted(blocks.items())})
    return figures


def _block_of(path):
    """The pixel block that holds a device, from its instance path (xpixel.xaqc.xsequencer.xmn gives aqc)."""
    parts = path.split(".")
    if len(parts) > 2 and parts[0] == "xpixel":
        return parts[1].removeprefix("x")
    return parts[0].removeprefix("x") if len(parts) > 1 else "top"


def powerup(record):
    figures = function(record, from_start=True)
    del figures["power_up_pulses"]
    return figures


BENCHES = {
    "pixel": pixel,
    "reset_photon": reset_photon,
    "supply_order": supply_order,
    "function": function,
    "powerup": powerup,
    "holdoff": holdoff,
    "holdoff_burst": holdoff_burst,
    "holdoff_rearm": holdoff_rearm,
    "quiescent": quiescent,
    "sense": sense,
}


def run(bench, folder):
    folder = Path(folder)
    record = read_raw(folder / f"{bench}.raw")
    if "time" not in record and bench != "sense":
        raise MeasureError(f"{bench}.raw holds no time vector")
    if bench == "stress":
        return stress(record, folder)
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench}")
    return BENCHES[bench](record)


def main(argv=None, runner=None, module="balqua.post"):
    """Print the figures of one bench's run folder ($SIGNOFF_DIR) as name = value."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python3 -m {module} BENCH", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = (runner or run)(argv[0], folder)
    except MeasureError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
