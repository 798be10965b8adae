import numpy as np
import pytest

from balqua import post
from balqua.measure import MeasureError
from balqua.netlist import mos_devices

TIME = np.linspace(0, 65e-9, 65001)


def edge(points):
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-9, values)


def pixel_record():
    record = {"time": TIME}
    record["ph"] = edge([(40, 0), (40.05, 1), (40.15, 1), (40.2, 0)])
    record["avalanche"] = np.where((TIME >= 40.0e-9) & (TIME < 40.405e-9), 1e-3, 0.0)
    record["avalanche_ref"] = np.where((TIME >= 40.0e-9) & (TIME < 40.461e-9), 1e-3, 0.0)
    record["anode"] = edge([(40, 0), (41, 4), (47, 4), (47.5, 0)])
    record["rg"] = edge([(46.9, 0), (46.95, 5), (47.6, 5), (47.65, 0)])
    record["swg"] = edge([(46.5, 10), (46.55, 5), (48.0, 5), (48.05, 10)])
    record["cathode"] = edge([(40, 10), (41, 9), (47, 9.98), (65, 9.98)])
    record["qg"] = edge([(40.5, 5), (40.55, 0), (46.7, 0), (46.75, 5)])
    record["flag"] = edge([(46.7, 0), (46.75, 5), (48.9, 5), (48.95, 0)])
    for rail, volts in (("vdd", 5.0), ("vq", 4.0), ("vk", 10.0), ("vkl", 5.0)):
        record[rail] = np.full_like(TIME, volts)
        record[rail + "_i"] = np.full_like(TIME, 1e-6)
    record["vdd_i"] = record["vdd_i"] + np.where((TIME >= 41e-9) & (TIME < 42e-9), 1e-3, 0.0)
    record["aqc_vdd_i"] = record["vdd_i"] - 1e-6
    # VKL takes 0.2 mA in for 2 ns: 400 fC sunk and no energy credit
    record["vkl_i"] = record["vkl_i"] - np.where((TIME >= 47e-9) & (TIME < 49e-9), 0.2e-3, 0.0)
    return record


def test_pixel_figures():
    figures = post.pixel(pixel_record())
    assert figures["charge_fc"] == pytest.approx(405, rel=0.01)
    assert figures["charge_1t_fc"] == pytest.approx(461, rel=0.01)
    assert figures["charge_ratio"] == pytest.approx(405 / 461, rel=0.01)
    # the photon crosses 0.5 at 40.025 ns
    assert figures["quench_delay_ns"] == pytest.approx(0.875, abs=0.005)
    # re-arm waits for the blanking flag, which clears last at 48.925 ns
    assert figures["dead_time_ns"] == pytest.approx(8.9, abs=0.005)
    assert figures["cathode_error_mv"] == pytest.approx(20, abs=0.5)
    # switch gate at 5.5 V at 46.545 ns, reset gate at 1 V at 46.91 ns
    assert figures["switch_lead_ns"] == pytest.approx(0.365, abs=0.005)
    # release edge from 5.5 V to 9.5 V, 10% to 90% of 48.0 to 48.05 ns
    assert figures["switch_edge_ns"] == pytest.approx(0.04, abs=0.002)
    assert figures["energy_pj"] == pytest.approx(5.0, rel=0.01)
    assert figures["energy_vdd_pj"] == pytest.approx(5.0, rel=0.01)
    assert figures["energy_aqc_vdd_pj"] == pytest.approx(5.0, rel=0.01)
    # less the 1 uA of idle power it did not deliver for those 2 ns
    assert figures["energy_vkl_pj"] == pytest.approx(-0.01, abs=0.001)
    assert figures["sunk_vkl_fc"] == pytest.approx(400, rel=0.01)


def test_pixel_slow_anode_extends_dead_time():
    record = pixel_record()
    # anode left at 0.3 V after the releases, back within 50 mV only at 60 ns
    record["anode"] = edge([(40, 0), (41, 4), (47, 4), (47.5, 0.3), (55, 0.3), (60, 0.0)])
    figures = post.pixel(record)
    assert figures["anode_residue_mv"] == pytest.approx(300, abs=5)
    assert figures["dead_time_ns"] == pytest.approx(60 - (50 / 300) * 5 - 40.025, abs=0.01)


def test_pixel_anode_that_never_settles(capsys):
    record = pixel_record()
    # anode left at 0.5 V until the record ends at 65 ns
    record["anode"] = edge([(40, 0), (41, 4), (47, 4), (47.5, 0.5), (65, 0.5)])
    figures = post.pixel(record)
    assert figures["dead_time_ns"] == pytest.approx(65 - 40.025, abs=0.01)
    assert figures["anode_residue_mv"] == pytest.approx(500, abs=5)
    assert "lower bound" in capsys.readouterr().out


def test_pixel_anode_residue_is_the_peak_until_rearm():
    record = pixel_record()
    # 40 mV at 48.5 ns lies between the reset release and re-arm; 45 mV at 52 ns comes after re-arm
    record["anode"] = edge([(40, 0), (41, 4), (47, 4), (47.5, 0), (48.2, 0), (48.5, 0.04), (48.8, 0),
                            (51.8, 0), (52, 0.045), (52.2, 0)])
    figures = post.pixel(record)
    assert figures["anode_residue_mv"] == pytest.approx(40, abs=0.5)
    assert figures["dead_time_ns"] == pytest.approx(8.9, abs=0.005)


def test_pixel_cathode_error_from_switch_release_to_rearm():
    record = pixel_record()
    # 60 mV at 47.9 ns, before the switch gate's middle (48.025 ns), is left out; 35 mV
    # at 48.5 ns counts; 80 mV at 50 ns, after re-arm, is left out
    record["cathode"] = edge([(40, 10), (41, 9), (47, 9.98), (47.8, 9.98), (47.9, 10.06), (48.0, 9.98),
                              (48.4, 9.98), (48.5, 9.965), (48.6, 9.98), (49.9, 9.98), (50, 10.08),
                              (50.1, 9.98), (65, 9.98)])
    figures = post.pixel(record)
    assert figures["cathode_error_mv"] == pytest.approx(35, abs=0.5)


def test_pixel_missing_event():
    record = pixel_record()
    record["rg"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError, match="reset gate"):
        post.pixel(record)


def holdoff_record(measured, photons=None):
    time = np.linspace(0, 200e-9, 200001)
    record = {"time": time, "vdd": np.full_like(time, 5.0)}
    if photons is None:
        photons = 40e-9 + 20e-9 * np.arange(8)
    ph = np.zeros_like(time)
    rg = np.zeros_like(time)
    # QG swings 0 to VQ with a 1 ns fall, so it passes VQ/2 at the middle and VDD/2 0.125 ns earlier
    qg = np.full_like(time, 4.0)
    for photon, holdoff in zip(photons, measured):
        ph[(time >= photon) & (time < photon + 0.1e-9)] = 1
        fall = (time >= photon + 0.5e-9) & (time < photon + 1.5e-9)
        qg[fall] = 4.0 - 4.0 * (time[fall] - photon - 0.5e-9) / 1e-9
        qg[(time >= photon + 1.5e-9) & (time < photon + 1e-9 + holdoff)] = 0
        rg[(time >= photon + 1e-9 + holdoff) & (time < photon + 1.6e-9 + holdoff)] = 5
    record.update(ph=ph, qg=qg, rg=rg)
    return record


def test_holdoff_figures():
    nominal = 2e-9 + 8e-9 / 7 * np.arange(8)
    measured = nominal * np.array([1.2, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.9])
    figures = post.holdoff(holdoff_record(measured))
    assert figures["error_pct"] == pytest.approx(20, abs=0.2)
    assert figures["reversals"] == 0
    # read at VQ/2; VDD/2 would give 2.525 ns
    assert figures["code0_ns"] == pytest.approx(2.4, abs=0.01)


def test_holdoff_worst_in_both_orders():
    nominal = 2e-9 + 8e-9 / 7 * np.arange(8)
    early = post.holdoff(holdoff_record(nominal * np.array([0.9] + [1.0] * 6 + [1.15])))
    late = post.holdoff(holdoff_record(nominal * np.array([1.15] + [1.0] * 6 + [0.9])))
    assert early["error_pct"] == pytest.approx(15, abs=0.2)
    assert late["error_pct"] == pytest.approx(15, abs=0.2)


def test_holdoff_quench_gate_never_high():
    record = holdoff_record(2e-9 + 8e-9 / 7 * np.arange(8))
    record["qg"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="quench gate"):
        post.holdoff(record)


def burst_record(measured, photons=None):
    if photons is None:
        photons = 60e-9 + 6e-9 * np.arange(6)
    record = holdoff_record(measured, photons)
    time = record["time"]
    record["avalanche"] = np.zeros_like(time)
    record["out"] = np.zeros_like(time)
    for photon in photons:
        record["avalanche"][(time >= photon) & (time < photon + 0.5e-9)] = 1e-3
        record["out"][(time >= photon + 0.6e-9) & (time < photon + 2e-9)] = 5
    return record


def test_holdoff_burst_figures():
    measured = np.array([2.4, 1.6, 1.65, 1.62, 1.7, 1.66]) * 1e-9
    figures = post.holdoff_burst(burst_record(measured))
    assert figures["error_pct"] == pytest.approx(20, abs=0.2)
    assert figures["first_ns"] == pytest.approx(2.4, abs=0.01)
    assert figures["later_min_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["later_max_ns"] == pytest.approx(1.7, abs=0.01)
    assert figures["spacing_min_ns"] == pytest.approx(6, abs=0.01)
    assert figures["count_errors"] == 0


def test_holdoff_burst_worst_in_a_later_detection():
    measured = np.array([2.0, 1.95, 2.0, 1.4, 2.0, 2.0]) * 1e-9
    assert post.holdoff_burst(burst_record(measured))["error_pct"] == pytest.approx(30, abs=0.2)


def test_holdoff_burst_photon_without_quench():
    record = burst_record(np.full(6, 2e-9))
    time = record["time"]
    record["qg"][(time >= 77e-9) & (time < 84e-9)] = 4.0
    with pytest.raises(MeasureError, match="photon 4"):
        post.holdoff_burst(record)


def test_holdoff_burst_needs_six_photons():
    record = burst_record(np.full(6, 2e-9))
    record["ph"][record["time"] > 85e-9] = 0
    with pytest.raises(MeasureError, match="expected 6 photons"):
        post.holdoff_burst(record)


def rearm_record(measured, code):
    record = burst_record(measured, 60e-9 + 20e-9 * np.arange(2))
    time = record["time"]
    record["vq"] = np.full_like(time, 4.0)
    record["code"] = np.full_like(time, code + 4e-16)
    # the ramp stands 0.3 V under VQ as the second photon lands
    record["ramp"] = np.where((time > 79e-9) & (time < 80.5e-9), 3.7, 4.0)
    return record


@pytest.mark.parametrize("idle, rearm, worst", [(10.0, 7.0, 30.0), (8.0, 10.5, 20.0)])
def test_holdoff_rearm_worst_of_the_two(idle, rearm, worst):
    figures = post.holdoff_rearm(rearm_record(np.array([idle, rearm]) * 1e-9, 7))
    assert figures["error_pct"] == pytest.approx(worst, abs=0.2)
    assert figures["idle_ns"] == pytest.approx(idle, abs=0.01)
    assert figures["rearm_ns"] == pytest.approx(rearm, abs=0.01)
    assert figures["ramp_short_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["count_errors"] == 0


def test_holdoff_rearm_nominal_follows_the_code():
    # code 3 is 2 + 24/7 ns nominal
    nominal = 2e-9 + 3 * 8e-9 / 7
    figures = post.holdoff_rearm(rearm_record(np.array([nominal, 0.9 * nominal]), 3))
    assert figures["error_pct"] == pytest.approx(10, abs=0.2)


def test_holdoff_rearm_refuses_an_unknown_code():
    with pytest.raises(MeasureError, match="not one of 0 to 7"):
        post.holdoff_rearm(rearm_record(np.array([10e-9, 10e-9]), 2.5))


def test_holdoff_rearm_needs_two_photons():
    record = rearm_record(np.array([10e-9, 10e-9]), 7)
    record["ph"][record["time"] > 70e-9] = 0
    with pytest.raises(MeasureError, match="expected 2 photons"):
        post.holdoff_rearm(record)


def test_main_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pixel"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_netlist_flattening():
    text = """title
.subckt inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={2 * (1 + 0)}
+ l=0.5
.ends inv
.subckt pair IN OUT VDD VSS
x1 IN MID VDD VSS inv
x2 MID OUT VDD VSS inv
.ends pair
xtop a y vdd 0 pair
"""
    devices = dict(mos_devices(text))
    assert devices["xtop.x1.xmn"] == {"d": "xtop.mid", "g": "a", "s": "0", "b": "0"}
    assert devices["xtop.x2.xmp"] == {"d": "y", "g": "xtop.mid", "s": "vdd", "b": "vdd"}
    assert len(devices) == 4


def reset_photon_record(second_start, second_stop):
    record = pixel_record()
    # second photon at 47.5 ns; its avalanche starts 30 ps before the saved photon edge
    record["ph"] = record["ph"] + edge([(47.5, 0), (47.55, 1), (47.65, 1), (47.7, 0)])
    record["avalanche"] = record["avalanche"] + np.where((TIME >= second_start) & (TIME < second_stop), 1e-3, 0.0)
    # one output pulse a detection, plus a power-up pulse long before the first photon
    record["out"] = edge([(2, 0), (2.05, 5), (3, 5), (3.05, 0), (40.7, 0), (40.75, 5), (46.7, 5), (46.75, 0),
                          (49.5, 0), (49.55, 5), (55, 5), (55.05, 0)])
    return record


def test_reset_photon_figures():
    figures = post.reset_photon(reset_photon_record(47.495e-9, 48.495e-9))
    assert figures["first_charge_fc"] == pytest.approx(405, rel=0.01)
    assert figures["reset_photon_charge_fc"] == pytest.approx(1000, rel=0.01)
    assert figures["reset_photon_ns"] == pytest.approx(47.525 - 46.925, abs=0.005)
    assert figures["count_errors"] == 0
    assert figures["out_pulses"] == 2


def test_reset_photon_not_counted():
    record = reset_photon_record(47.495e-9, 47.9e-9)
    record["out"] = edge([(40.7, 0), (40.75, 5), (46.7, 5), (46.75, 0)])
    figures = post.reset_photon(record)
    assert figures["reset_photon_charge_fc"] == pytest.approx(405, rel=0.01)
    assert figures["count_errors"] == 1


def test_pixel_refuses_a_second_photon():
    with pytest.raises(MeasureError, match="one photon"):
        post.pixel(reset_photon_record(47.495e-9, 48.495e-9))


@pytest.mark.parametrize("reset_end, switch_end, flag_end, rearm", [
    (48.5, 48.05, 48.0, 48.545),     # reset gate at 10% of VDD on its way down
    (47.65, 48.05, 48.0, 48.045),    # switch gate at 9.5 V on its way up
    (47.65, 48.05, 48.9, 48.925),    # blanking flag at VDD / 2
])
def test_pixel_rearm_is_the_latest_event(reset_end, switch_end, flag_end, rearm):
    record = pixel_record()
    record["rg"] = edge([(46.9, 0), (46.95, 5), (reset_end, 5), (reset_end + 0.05, 0)])
    record["swg"] = edge([(46.5, 10), (46.55, 5), (switch_end - 0.05, 5), (switch_end, 10)])
    record["flag"] = edge([(46.7, 0), (46.75, 5), (flag_end, 5), (flag_end + 0.05, 0)])
    figures = post.pixel(record)
    assert figures["dead_time_ns"] == pytest.approx(rearm - 40.025, abs=0.005)


def test_pixel_needs_the_blanking_flag():
    record = pixel_record()
    del record["flag"]
    with pytest.raises(MeasureError, match="flag"):
        post.pixel(record)


STRESS_DECK = """title
.subckt pair IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends pair
xa a y vdd 0 pair
xb y z vdd 0 pair
"""


def stress_record(peak_a, peak_b):
    time = np.linspace(0, 10e-9, 101)
    record = {"time": time, "vdd": np.full_like(time, 5.0), "z": np.zeros_like(time)}
    record["a"] = np.where(time > 5e-9, peak_a, 0.0)
    record["y"] = np.where(time > 5e-9, peak_b, 5.0)
    return record


@pytest.mark.parametrize("peak_a, peak_b, worst", [(5.8, 5.0, 5.8), (5.0, 5.9, 5.9)])
def test_stress_worst_in_both_orders(tmp_path, peak_a, peak_b, worst):
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "run.sp").write_text(STRESS_DECK)
    figures = post.stress(stress_record(peak_a, peak_b), tmp_path)
    assert figures["gate_v"] == pytest.approx(worst)
    assert figures["devices"] == 4


@pytest.mark.parametrize("peak_a, peak_b, drain, drain_b", [(5.8, 5.0, 5.0, 5.0), (5.0, 6.2, 6.2, 6.2)])
def test_stress_drain_to_source_in_both_orders(tmp_path, peak_a, peak_b, drain, drain_b):
    # y is xa's output and xb's input; z is xb's output at 0 V, so xb's nMOS sees nothing
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "run.sp").write_text(STRESS_DECK)
    figures = post.stress(stress_record(peak_a, peak_b), tmp_path)
    assert figures["drain_v"] == pytest.approx(drain)
    assert figures["drain_a_v"] == pytest.approx(drain_b)


def test_stress_needs_every_node(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "run.sp").write_text(STRESS_DECK)
    record = stress_record(5.0, 5.0)
    del record["y"]
    with pytest.raises(MeasureError, match="node y is missing"):
        post.stress(record, tmp_path)


def supply_order_record(stop):
    time = np.linspace(0, 400e-9, 40001)
    record = {"time": time}
    record["ph"] = np.interp(time, [100e-9, 100.05e-9, 100.15e-9, 100.2e-9], [0, 1, 1, 0])
    record["vq"] = np.interp(time, [300e-9, 303e-9], [0, 4])
    # 1 mA for 1 ns, then 180 uA held until stop
    record["avalanche"] = np.where((time >= 100e-9) & (time < 101e-9), 1e-3, 0.0) + \
        np.where((time >= 101e-9) & (time < stop), 180e-6, 0.0)
    return record


def test_supply_order_latched_avalanche():
    figures = post.supply_order(supply_order_record(302e-9))
    assert figures["latched_current_ua"] == pytest.approx(180, rel=0.01)
    assert figures["latched_ns"] == pytest.approx(202, abs=0.05)
    # VQ passes 1 V at 300.75 ns
    assert figures["ends_after_vq_ns"] == pytest.approx(1.25, abs=0.05)
    assert figures["latched_charge_pc"] == pytest.approx(1 + 0.18 * 201, rel=0.01)


def test_supply_order_needs_an_avalanche():
    record = supply_order_record(302e-9)
    record["avalanche"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="no avalanche"):
        post.supply_order(record)
