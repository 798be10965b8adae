"""Post scripts of the level-shifter, monostable and cathode-switch benches: python3 -m balqua.blocks BENCH."""

import sys
from pathlib import Path

import numpy as np

from balqua import measure, post
from balqua.measure import MeasureError
from balqua.raw import read_raw

PHOTON_LEVEL = 0.5
# An LSK pulse belongs to the LSP pulse that started at most this long before it.
# The level shifter takes 0.15 to 0.35 ns; a window past LSK's own width (about
# 0.6 ns) would take its trailing edge for an answer.
LSK_WINDOW = 1e-9
# Counting starts this long before the first LSP pulse, after the supplies settle.
COUNT_LEAD = 20e-9
# The pixel's re-arm comes 0.4 to 1.2 ns after the switch release, so the cathode
# is read for 2 ns after it.
CATHODE_SETTLE = 2e-9
SMALLEST_DIP = 0.1
# A switch-gate pulse belongs to the LSK pulse that started at most this long
# before it. The monostable answers in about 0.1 ns, and the next LSK pulse
# comes 5 ns or more later.
SWG_WINDOW = 1e-9


def _vector(record, name):
    if name not in record:
        raise MeasureError(f"vector {name} is missing from the record")
    return record[name]


def _settled(record, name):
    return float(np.median(_vector(record, name)[-100:]))


def _train(time, sent_signal, sent_level, received_signal, received_level, name):
    """Starts of the sent pulses, and the received pulses (start, stop) from COUNT_LEAD before the first."""
    sent = [start for start, _ in measure.pulses(time, sent_signal, sent_level)]
    if not sent:
        raise MeasureError(f"the record holds no {name} pulse")
    begin = sent[0] - COUNT_LEAD
    if begin < time[0]:
        raise MeasureError(f"the record starts too close to the first {name} pulse")
    received = [(start, stop) for start, stop in measure.pulses(time, received_signal, received_level)
                if start >= begin]
    return sent, received


def lshift(record):
    time = record["time"]
    vdd = _settled(record, "vdd")
    middle = (_settled(record, "vk") + _settled(record, "vkl")) / 2
    sent, received = _train(time, _vector(record, "lsp"), vdd / 2, _vector(record, "lsk"), middle, "LSP")

    # delay and width of each LSK pulse that answers an LSP pulse
    delays, widths = [], []
    for start in sent:
        answers = [(rise, fall) for rise, fall in received if start <= rise <= start + LSK_WINDOW]
        if answers:
            delays.append(answers[0][0] - start)
            widths.append(answers[0][1] - answers[0][0])
    figures = {
        "count_errors": measure.count_errors(sent, [rise for rise, _ in received], LSK_WINDOW),
        "lsp_pulses": len(sent),
        "lsk_pulses": len(received),
    }
    if delays:
        figures["delay_ns"] = max(delays) * 1e9
        figures["lsk_width_ns"] = min(widths) * 1e9
    return figures


def mono(record):
    time = record["time"]
    vk = _settled(record, "vk")
    vkl = _settled(record, "vkl")
    middle = (vk + vkl) / 2

    # the switch is on while SWG is low, so count the pulses of its mirror image
    swg = _vector(record, "swg")
    sent, switched = _train(time, _vector(record, "lsk"), middle, vk + vkl - swg, middle, "LSK")
    figures = {
        "count_errors": measure.count_errors(sent, [start for start, _ in switched], SWG_WINDOW),
        "lsk_pulses": len(sent),
        "swg_pulses": len(switched),
    }

    # W_mono and the VK energy of the first pulse, from a monostable at rest
    answers = [(start, stop) for start, stop in switched if sent[0] <= start <= sent[0] + SWG_WINDOW]
    if answers and answers[0][1] < time[-1]:
        figures["w_mono_ns"] = (answers[0][1] - answers[0][0]) * 1e9
    if len(sent) > 1:
        idle = (sent[0] - 15e-9, sent[0] - 1e-9)
        window = (sent[0] - 1e-9, sent[1] - 1e-9)
        figures["energy_vk_pj"] = measure.event_energy(time, _vector(record, "vk"), _vector(record, "mono_vk_i"),
                                                       idle, window) * 1e12
    return figures


def kswitch(record):
    time = record["time"]
    vk = _settled(record, "vk")
    vkl = _settled(record, "vkl")
    cathode = _vector(record, "cathode")
    swg = _vector(record, "swg")

    photons = measure.crossings(time, _vector(record, "ph"), PHOTON_LEVEL, "rise")
    if not photons.size:
        raise MeasureError("the record holds no photon")
    photon = float(photons[0])

    # switch on, then its release: the middle of the edge and 90% of the swing
    switch_on = measure.crossing(time, swg, (vk + vkl) / 2, "fall", after=photon, what="switch gate")
    dip = vk - float(np.min(cathode[(time >= photon) & (time <= switch_on)]))
    if dip < SMALLEST_DIP:
        raise MeasureError(f"the cathode dipped only {dip * 1e3:.1f} mV before the switch came on")
    switch_leaving = measure.crossing(time, swg, vkl + 0.1 * (vk - vkl), "rise", after=switch_on,
                                      what="switch gate")
    switch_middle = measure.crossing(time, swg, (vk + vkl) / 2, "rise", after=switch_on, what="switch gate")
    switch_off = measure.crossing(time, swg, vkl + 0.9 * (vk - vkl), "rise", after=switch_on,
                                  what="switch gate")
    error = measure.peak(time, np.abs(cathode - vk), switch_middle, switch_off + CATHODE_SETTLE)
    return {
        "cathode_error_mv": error * 1e3,
        "dip_v": dip,
        "switch_width_ns": (switch_middle - switch_on) * 1e9,
        "release_edge_ns": (switch_off - switch_leaving) * 1e9,
    }


BENCHES = {"lshift": lshift, "mono": mono, "kswitch": kswitch}


def run(bench, folder):
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench}")
    record = read_raw(Path(folder) / f"{bench}.raw")
    if "time" not in record:
        raise MeasureError(f"{bench}.raw holds no time vector")
    return BENCHES[bench](record)


def main(argv=None):
    return post.main(argv, run, "balqua.blocks")


if __name__ == "__main__":
    sys.exit(main())
