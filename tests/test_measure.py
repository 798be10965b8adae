import numpy as np
import pytest

from balqua import measure
from balqua.measure import MeasureError


def ramp_up_down():
    time = np.linspace(0, 10e-9, 10001)
    signal = np.interp(time, [0, 2e-9, 4e-9, 6e-9, 8e-9], [0, 0, 5, 5, 0])
    return time, signal


def test_crossing_direction():
    time, signal = ramp_up_down()
    assert measure.crossing(time, signal, 2.5, "rise") == pytest.approx(3e-9, abs=1e-13)
    assert measure.crossing(time, signal, 2.5, "fall") == pytest.approx(7e-9, abs=1e-13)
    assert measure.crossing(time, signal, 1.0, "rise") == pytest.approx(2.4e-9, abs=1e-13)
    assert list(measure.crossings(time, signal, 2.5, "both")) == pytest.approx([3e-9, 7e-9], abs=1e-13)


def test_crossing_after_and_missing():
    time, signal = ramp_up_down()
    with pytest.raises(MeasureError):
        measure.crossing(time, signal, 2.5, "rise", after=5e-9)
    with pytest.raises(MeasureError):
        measure.crossing(time, signal, 6.0, "rise")


def test_charge_of_known_pulse():
    # 1 mA for 405 ps is 405 fC
    time = np.linspace(0, 5e-9, 50001)
    current = np.where((time >= 1e-9) & (time < 1.405e-9), 1e-3, 0.0)
    charge = measure.integrate(time, current, 0, 5e-9)
    assert charge == pytest.approx(405e-15, rel=0.01)


def test_charge_window_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([1e-3, 1e-3, 1e-3])
    assert measure.integrate(time, current, 0.25e-9, 1.5e-9) == pytest.approx(1.25e-12)
    with pytest.raises(MeasureError):
        measure.integrate(time, current, 0, 3e-9)
    with pytest.raises(MeasureError):
        measure.integrate(time, current, 1e-9, 1e-9)


def test_event_energy_removes_idle_power():
    # 5 V rail, 2 uA idle, plus a 1 mA pulse for 2 ns: 10 pJ
    time = np.linspace(0, 40e-9, 40001)
    volts = np.full_like(time, 5.0)
    amps = 2e-6 + np.where((time >= 25e-9) & (time < 27e-9), 1e-3, 0.0)
    energy = measure.event_energy(time, volts, amps, (5e-9, 20e-9), (22e-9, 40e-9))
    assert energy == pytest.approx(10e-12, rel=0.01)


def test_event_energy_sinking_rail_earns_no_credit():
    # 4 V rail that takes 1 mA in for 2 ns and gives 0.5 mA for 2 ns: only the 4 pJ it gives counts
    time = np.linspace(0, 40e-9, 40001)
    volts = np.full_like(time, 4.0)
    amps = np.where((time >= 25e-9) & (time < 27e-9), -1e-3, 0.0)
    amps = amps + np.where((time >= 30e-9) & (time < 32e-9), 0.5e-3, 0.0)
    energy = measure.event_energy(time, volts, amps, (5e-9, 20e-9), (22e-9, 40e-9))
    assert energy == pytest.approx(4e-12, rel=0.01)


def test_event_energy_sinking_rail_alone_is_zero():
    time = np.linspace(0, 40e-9, 40001)
    volts = np.full_like(time, 5.0)
    amps = np.where((time >= 25e-9) & (time < 27e-9), -1e-3, 0.0)
    assert measure.event_energy(time, volts, amps, (5e-9, 20e-9), (22e-9, 40e-9)) == pytest.approx(0, abs=1e-15)


def test_holdoff_worst_in_both_orders():
    nominal = [2.0, 3.0, 4.0]
    error, _ = measure.holdoff_errors([2.5, 3.0, 4.1], nominal)
    assert error == pytest.approx(25.0)
    error, _ = measure.holdoff_errors([2.0, 3.6, 4.1], nominal)
    assert error == pytest.approx(20.0)
    error, _ = measure.holdoff_errors([1.5, 3.0, 4.0], nominal)
    assert error == pytest.approx(25.0)


def test_holdoff_reversals():
    nominal = [2.0, 3.0, 4.0, 5.0]
    assert measure.holdoff_errors([2.0, 3.0, 4.0, 5.0], nominal)[1] == 0
    assert measure.holdoff_errors([2.0, 3.0, 3.0, 5.0], nominal)[1] == 1
    assert measure.holdoff_errors([3.1, 3.0, 4.0, 3.9], nominal)[1] == 2


def test_count_errors():
    avalanches = [10e-9, 30e-9, 50e-9]
    assert measure.count_errors(avalanches, [11e-9, 31e-9, 51e-9], 8e-9) == 0
    # one missed
    assert measure.count_errors(avalanches, [11e-9, 51e-9], 8e-9) == 1
    # one avalanche counted twice
    assert measure.count_errors(avalanches, [11e-9, 14e-9, 31e-9, 51e-9], 8e-9) == 1
    # one pulse with no avalanche
    assert measure.count_errors(avalanches, [11e-9, 31e-9, 45e-9, 51e-9], 8e-9) == 1
    # a pulse before any avalanche
    assert measure.count_errors(avalanches, [5e-9, 11e-9, 31e-9, 51e-9], 8e-9) == 1


def test_pulses():
    time, signal = ramp_up_down()
    assert measure.pulses(time, signal, 2.5) == [pytest.approx((3e-9, 7e-9), abs=1e-13)]
    assert measure.pulses(time, 5 - signal, 2.5)[0] == pytest.approx((0.0, 3e-9), abs=1e-13)
