import numpy as np
import pytest

from balqua import blocks
from balqua.measure import MeasureError

TIME = np.linspace(0, 120e-9, 120001)
SENT = (40.0, 60.0, 70.0, 76.0, 80.0, 83.0, 85.5, 100.0)


def trapezoids(starts, width, low, high, edge=0.1):
    points = [(0.0, low)]
    for start in starts:
        points += [(start, low), (start + edge, high), (start + edge + width, high), (start + 2 * edge + width, low)]
    points.append((120.0, low))
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-9, values)


def lshift_record(received=None, delay=0.3, width=0.8):
    received = [start + delay for start in SENT] if received is None else received
    record = {"time": TIME}
    record["lsp"] = trapezoids(SENT, 0.6, 0.0, 5.0)
    record["lsk"] = trapezoids(received, width, 5.0, 10.0)
    for rail, volts in (("vdd", 5.0), ("vk", 10.0), ("vkl", 5.0)):
        record[rail] = np.full_like(TIME, volts)
    return record


def test_lshift_clean_train():
    figures = blocks.lshift(lshift_record())
    assert figures["count_errors"] == 0
    assert figures["lsp_pulses"] == 8
    assert figures["lsk_pulses"] == 8
    # both edges cross their middles 0.05 ns in, so the delay is the shift itself
    assert figures["delay_ns"] == pytest.approx(0.3, abs=0.005)
    assert figures["lsk_width_ns"] == pytest.approx(0.9, abs=0.005)


def test_lshift_missed_pulse():
    received = [start + 0.3 for start in SENT]
    del received[3]
    assert blocks.lshift(lshift_record(received))["count_errors"] == 1


def test_lshift_spurious_pulse():
    received = sorted([start + 0.3 for start in SENT] + [50.0])
    assert blocks.lshift(lshift_record(received))["count_errors"] == 1


def test_lshift_late_pulse_is_missed_and_spurious():
    received = [start + 0.3 for start in SENT]
    received[2] = SENT[2] + 3.0
    assert blocks.lshift(lshift_record(received))["count_errors"] == 2


def test_lshift_inverted_output_fails_the_count():
    record = lshift_record()
    record["lsk"] = 15.0 - record["lsk"]
    assert blocks.lshift(record)["count_errors"] > 0


@pytest.mark.parametrize("first, second", [(0.2, 0.45), (0.45, 0.2)])
def test_lshift_worst_delay_either_order(first, second):
    received = [start + 0.3 for start in SENT]
    received[0] = SENT[0] + first
    received[1] = SENT[1] + second
    assert blocks.lshift(lshift_record(received))["delay_ns"] == pytest.approx(0.45, abs=0.005)


def test_lshift_no_pulse_and_missing_vector():
    record = lshift_record()
    record["lsp"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        blocks.lshift(record)
    record = lshift_record()
    del record["lsk"]
    with pytest.raises(MeasureError):
        blocks.lshift(record)


def edge(points):
    times, values = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-9, values)


def kswitch_record(bumps=((14.7, 0.02),)):
    record = {"time": TIME}
    record["ph"] = edge([(10, 0), (10.05, 1), (10.15, 1), (10.2, 0)])
    # switch on at 13 ns, release from 14.5 to 14.6 ns: middle at 14.55, 90% at 14.59
    record["swg"] = edge([(12.95, 10), (13.05, 5), (14.5, 5), (14.6, 10)])
    cathode = edge([(10, 10), (10.3, 8.8), (12, 9.7), (13.2, 10)])
    for time, height in bumps:
        cathode = cathode + edge([(time - 0.05, 0), (time, height), (time + 0.05, 0)])
    record["cathode"] = cathode
    for rail, volts in (("vk", 10.0), ("vkl", 5.0)):
        record[rail] = np.full_like(TIME, volts)
    return record


def test_kswitch_figures():
    figures = blocks.kswitch(kswitch_record())
    assert figures["cathode_error_mv"] == pytest.approx(20, abs=0.2)
    assert figures["dip_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["switch_width_ns"] == pytest.approx(1.55, abs=0.005)
    assert figures["release_edge_ns"] == pytest.approx(0.08, abs=0.002)


def test_kswitch_window_from_release_middle_for_two_ns():
    # -60 mV at 14.45 ns comes before the middle of the release; 80 mV at 17 ns
    # comes after 14.59 + 2 ns; only the 20 mV at 15 ns counts
    figures = blocks.kswitch(kswitch_record(((14.45, -0.06), (15.0, 0.02), (17.0, 0.08))))
    assert figures["cathode_error_mv"] == pytest.approx(20, abs=0.2)


@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02)])
def test_kswitch_worst_either_order(first, second):
    figures = blocks.kswitch(kswitch_record(((14.8, first), (15.6, second))))
    assert figures["cathode_error_mv"] == pytest.approx(30, abs=0.2)


def test_kswitch_needs_a_dip():
    record = kswitch_record()
    record["cathode"] = np.full_like(TIME, 10.0)
    with pytest.raises(MeasureError):
        blocks.kswitch(record)


def test_kswitch_switch_that_never_turns_on():
    record = kswitch_record()
    record["swg"] = np.full_like(TIME, 10.0)
    with pytest.raises(MeasureError):
        blocks.kswitch(record)


def test_kswitch_release_too_close_to_the_end():
    record = kswitch_record()
    record["swg"] = edge([(12.95, 10), (13.05, 5), (118.9, 5), (119.0, 10)])
    with pytest.raises(MeasureError):
        blocks.kswitch(record)


def test_kswitch_missing_vector():
    record = kswitch_record()
    del record["cathode"]
    with pytest.raises(MeasureError):
        blocks.kswitch(record)


def test_main_fails_on_garbled_or_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blocks.main(["kswitch"]) == 1
    (tmp_path / "lshift.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nValues:\n")
    assert blocks.main(["lshift"]) == 1
    assert blocks.main(["photon"]) == 1
    assert "error" in capsys.readouterr().err


def mono_record(switched=None, width=2.0, delay=0.1, burst=None):
    switched = [start + delay for start in SENT] if switched is None else switched
    record = {"time": TIME}
    record["lsk"] = trapezoids(SENT, 0.6, 5.0, 10.0)
    record["swg"] = trapezoids(switched, width, 10.0, 5.0)
    for rail, volts in (("vk", 10.0), ("vkl", 5.0)):
        record[rail] = np.full_like(TIME, volts)
    # 10 uA idle, 100 uA more for 1 ns while the first pulse starts
    current = np.full_like(TIME, 10e-6)
    if burst is not None:
        current[(TIME >= burst * 1e-9) & (TIME < (burst + 1.0) * 1e-9)] += 100e-6
    record["mono_vk_i"] = current
    return record


def test_mono_clean_train():
    figures = blocks.mono(mono_record(burst=40.2))
    assert figures["count_errors"] == 0
    assert figures["lsk_pulses"] == 8
    assert figures["swg_pulses"] == 8
    # SWG crosses its middle 0.05 ns into each edge, so W_mono is the flat part plus one edge
    assert figures["w_mono_ns"] == pytest.approx(2.1, abs=0.005)
    # 100 uA for 1 ns from the 10 V rail, idle current removed
    assert figures["energy_vk_pj"] == pytest.approx(1.0, abs=0.01)


def test_mono_width_of_the_first_pulse():
    switched = [start + 0.1 for start in SENT]
    record = mono_record(switched, width=2.0)
    record["swg"] = np.minimum(trapezoids(switched[:1], 3.0, 10.0, 5.0), trapezoids(switched[1:], 2.0, 10.0, 5.0))
    assert blocks.mono(record)["w_mono_ns"] == pytest.approx(3.1, abs=0.005)


def test_mono_missed_pulse():
    switched = [start + 0.1 for start in SENT]
    del switched[4]
    figures = blocks.mono(mono_record(switched))
    assert figures["count_errors"] == 1
    assert figures["swg_pulses"] == 7


def test_mono_spurious_pulse():
    switched = sorted([start + 0.1 for start in SENT] + [50.0])
    assert blocks.mono(mono_record(switched))["count_errors"] == 1


def test_mono_switch_gate_of_the_wrong_sense_fails_the_count():
    record = mono_record()
    record["swg"] = 15.0 - record["swg"]
    assert blocks.mono(record)["count_errors"] > 0


def test_mono_no_pulse_and_missing_vector():
    record = mono_record()
    record["lsk"] = np.full_like(TIME, 5.0)
    with pytest.raises(MeasureError):
        blocks.mono(record)
    record = mono_record()
    del record["swg"]
    with pytest.raises(MeasureError):
        blocks.mono(record)
    record = mono_record()
    del record["mono_vk_i"]
    with pytest.raises(MeasureError):
        blocks.mono(record)


def test_mono_main_fails_on_garbled_or_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blocks.main(["mono"]) == 1
    (tmp_path / "mono.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nValues:\n")
    assert blocks.main(["mono"]) == 1
    assert "error" in capsys.readouterr().err
