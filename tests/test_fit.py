import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from balqua import fit, modelbench
from balqua.measure import MeasureError
from balqua.raw import read_raw
from conftest import run_case_deck

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def rc_record(tmp_path_factory):
    """The RC cases of tests/cases, run by ngspice into a fresh folder."""
    return read_raw(run_case_deck("fit_rc", tmp_path_factory.mktemp("fit_rc")))


# known RC values


def test_capacitance_beside_a_resistor(rc_record):
    time = rc_record["time"]
    capacitance = fit.step_capacitance(time, rc_record["parallel_i"], rc_record["parallel"], 0.9e-9, 3e-9)
    assert capacitance == pytest.approx(37e-15, rel=0.01)
    settled = [np.interp(instant, time, rc_record["parallel_i"]) for instant in (0.5e-9, 3e-9)]
    assert fit.resistance((0.0, 1.0), settled) == pytest.approx(10e3, rel=0.01)


def test_capacitance_behind_a_resistor(rc_record):
    time = rc_record["time"]
    capacitance = fit.step_capacitance(time, rc_record["series_i"], rc_record["series"], 0.9e-9, 3e-9)
    assert capacitance == pytest.approx(100e-15, rel=0.01)


def test_capacitance_of_a_synthetic_step_with_a_keeper():
    # 40 fF charged by a 20 ps ramp to 1.5 V beside a 1 uA sink that turns on with the voltage
    time = np.linspace(0, 5e-9, 50001)
    volts = np.interp(time, [0, 1e-9, 1.02e-9], [0, 0, 1.5])
    current = 40e-15 * np.gradient(volts, time) + 1e-6 * volts / 1.5
    assert fit.step_capacitance(time, current, volts, 0.5e-9, 4e-9) == pytest.approx(40e-15, rel=0.01)


def test_capacitance_needs_a_step():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(MeasureError, match="moved only"):
        fit.step_capacitance(time, np.zeros_like(time), np.zeros_like(time), 1e-9, 4e-9)


def test_resistance_in_both_orders():
    assert fit.resistance((0.0, 0.1), (0.0, 1e-4)) == pytest.approx(1e3)
    assert fit.resistance((0.1, 0.0), (1e-4, 0.0)) == pytest.approx(1e3)
    with pytest.raises(MeasureError):
        fit.resistance((0.0, 0.1), (1e-4, 0.0))
    with pytest.raises(MeasureError):
        fit.resistance((0.0, 0.1), (1e-4, 1e-4))


# operating-point deck


def test_dc_parameters_from_a_typed_case():
    parameters = fit.dc(read_raw(CASES / "fit_dc_typed.txt"))
    assert parameters["R_Q"] == pytest.approx(0.1 / 1.66e-4)
    assert parameters["I_RS"] == pytest.approx(1.839e-3)
    assert parameters["R_RS"] == pytest.approx(0.1 / 1.67e-4)
    assert parameters["R_KQ"] == pytest.approx(10e3)
    assert parameters["R_SW"] == pytest.approx(0.1 / 1.1e-4)


def test_cut_dc_run_fails():
    with pytest.raises(MeasureError, match="cut short"):
        read_raw(CASES / "fit_dc_cut_typed.txt")


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "dc.raw")


def test_dc_vector_missing_fails():
    record = read_raw(CASES / "fit_dc_typed.txt")
    del record["switch_on_i"]
    with pytest.raises(MeasureError, match="switch_on_i"):
        fit.dc(record)


def test_dc_gate_not_held_fails():
    record = read_raw(CASES / "fit_dc_typed.txt")
    record["quench_qg"] = np.array([1.2])
    with pytest.raises(MeasureError, match="gates"):
        fit.dc(record)


# pixel timing


def pixel_record(switch_release, reset_release=37.0, flag_clear=37.4):
    """One detection at 30 ns, with the switch gate back at VK at switch_release ns."""
    time = np.linspace(0, 60e-9, 60001)
    ns = time * 1e9

    def wave(points):
        return np.interp(ns, [point[0] for point in points], [point[1] for point in points])

    return {
        "time": time,
        "ph": wave([(0, 0), (30, 0), (30.05, 1), (30.15, 1), (30.2, 0), (60, 0)]),
        "vdd": np.full_like(time, 5.0),
        "vq": np.full_like(time, 4.0),
        "vk": np.full_like(time, 10.0),
        "vkl": np.full_like(time, 5.0),
        # 1 mA for 0.4 ns is 400 fC
        "avalanche": np.where((ns >= 30.1) & (ns < 30.5), 1e-3, 0.0),
        "anode": wave([(0, 0), (30.1, 0), (31.0, 1.8), (31.6, 4.0), (36.0, 4.0), (36.8, 0.0), (60, 0)]),
        "rg": wave([(0, 0), (35.9, 0), (36.1, 5), (reset_release - 0.2, 5), (reset_release, 0), (60, 0)]),
        "swg": wave([(0, 10), (35.6, 10), (35.8, 5), (switch_release - 0.2, 5), (switch_release, 10), (60, 10)]),
        "flag": wave([(0, 0), (35.5, 0), (35.6, 5), (flag_clear - 0.1, 5), (flag_clear, 0), (60, 0)]),
    }


def test_pixel_figures():
    figures = fit.pixel(pixel_record(switch_release=38.0))
    assert figures["charge"] == pytest.approx(400e-15, rel=0.01)
    # anode at 3.6 V on the lift from 1.8 V at 31.0 ns to 4.0 V at 31.6 ns
    assert figures["quench_delay"] == pytest.approx(31.0e-9 + 0.6e-9 * 1.8 / 2.2 - 30.025e-9, rel=1e-3)
    assert figures["T_RS"] == pytest.approx(0.9e-9, rel=1e-3)
    assert figures["T_LS"] == pytest.approx(-0.3e-9, rel=1e-3)
    assert figures["W_MONO"] == pytest.approx(2.2e-9, rel=1e-3)
    assert figures["T_CLR"] == pytest.approx(0.45e-9, rel=1e-3)


def test_dead_time_takes_the_later_release_in_both_orders():
    # switch after the reset and the flag, then the reset after the switch and the flag
    late_switch = fit.pixel(pixel_record(switch_release=38.0))
    assert late_switch["dead_time"] == pytest.approx(38.0e-9 - 0.02e-9 - 30.05e-9 + 0.05e-9 / 2, abs=5e-12)
    late_reset = fit.pixel(pixel_record(switch_release=37.2, reset_release=38.5))
    assert late_reset["dead_time"] == pytest.approx(38.5e-9 - 0.02e-9 - 30.025e-9, abs=5e-12)
    late_flag = fit.pixel(pixel_record(switch_release=37.2, reset_release=37.0, flag_clear=39.0))
    assert late_flag["dead_time"] == pytest.approx(39.0e-9 - 0.05e-9 - 30.025e-9, abs=5e-12)


def test_latest_in_both_orders():
    assert fit.latest(1e-9, 2e-9) == 2e-9
    assert fit.latest(2e-9, 1e-9) == 2e-9
    with pytest.raises(MeasureError):
        fit.latest()


def test_pixel_needs_one_photon():
    record = pixel_record(switch_release=38.0)
    record["ph"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="one photon"):
        fit.pixel(record)


# hold-off


def test_holdoff_codes():
    # each quench gate falls through 2.5 V 1.05 ns after its photon, and the reset gate rises through it a
    # hold-off later
    time = np.linspace(0, 200e-9, 200001)
    ns = time * 1e9
    holdoffs = [1.9, 2.9, 4.0, 5.1, 6.3, 7.4, 8.6, 9.9]
    photon = np.zeros_like(ns)
    qg = np.full_like(ns, 5.0)
    rg = np.zeros_like(ns)
    for code, holdoff in enumerate(holdoffs):
        start = 30 + 20 * code
        rise = start + 1.05 + holdoff
        photon += np.interp(ns, [start, start + 0.05, start + 0.15, start + 0.2], [0, 1, 1, 0], left=0, right=0)
        qg -= np.interp(ns, [start + 1.0, start + 1.1, rise, rise + 0.1], [0, 5, 5, 0], left=0, right=0)
        rg += np.interp(ns, [rise - 0.05, rise + 0.05, rise + 1.0, rise + 1.1], [0, 5, 5, 0], left=0, right=0)
    record = {"time": time, "ph": photon, "qg": qg, "rg": rg, "vdd": np.full_like(time, 5.0)}
    parameters = fit.holdoff(record)
    assert [parameters[f"T_HO{code}"] * 1e9 for code in range(8)] == pytest.approx(holdoffs, abs=1e-3)


# sense threshold and loop delay


def blocks_record(threshold=1.1, loop=1.0e-9):
    time = np.linspace(0, 27e-9, 27001)
    ns = time * 1e9
    slow_a = np.interp(ns, [0, 20, 30], [0, 0, 2])
    loop_a = np.interp(ns, [0, 20.1, 20.4, 27], [0, 0, 1.8, 1.8])
    crossed = 20.1 + 0.3 * threshold / 1.8
    quench = crossed + loop * 1e9
    return {
        "time": time,
        "vdd": np.full_like(time, 5.0),
        "vq": np.full_like(time, 4.0),
        "ph": np.interp(ns, [0, 20, 20.05, 20.15, 20.2], [0, 0, 1, 1, 0]),
        "cap_a": np.interp(ns, [0, 20, 20.02], [0, 0, 1.5]),
        "cap_i": 38e-15 * 1.5 / 0.02e-9 * ((ns >= 20) & (ns < 20.02)),
        "cap_qg": np.full_like(time, 4.0),
        "switch_cap_k": np.interp(ns, [0, 20, 20.02], [10, 10, 9]),
        # the pin sinks the capacitor's charge and the resistor's current from VK
        "switch_cap_i": -20e-15 / 0.02e-9 * ((ns >= 20) & (ns < 20.02)) - (10 - np.interp(ns, [0, 20, 20.02], [10, 10, 9])) / 10e3,
        "slow_a": slow_a,
        "slow_sn": np.where(slow_a < threshold, 5.0, 0.0) + 0 * ns,
        "loop_a": loop_a,
        "loop_qg": np.interp(ns, [0, quench - 0.05, quench + 0.05, 27], [4, 4, 0, 0]),
    }


def test_threshold_loop_and_capacitances():
    parameters = fit.blocks(blocks_record())
    assert parameters["V_TH"] == pytest.approx(1.1, abs=0.01)
    assert parameters["T_LOOP"] == pytest.approx(1.0e-9, abs=0.02e-9)
    assert parameters["C_AQC"] == pytest.approx(38e-15, rel=0.02)
    assert parameters["C_KSW"] == pytest.approx(20e-15, rel=0.02)


def test_loop_delay_follows_the_threshold():
    # a threshold twice as high moves the crossing, not the quench gate
    low = fit.blocks(blocks_record(threshold=0.6, loop=1.0e-9))
    high = fit.blocks(blocks_record(threshold=1.2, loop=1.0e-9))
    assert low["T_LOOP"] == pytest.approx(high["T_LOOP"], abs=0.02e-9)
    assert high["V_TH"] == pytest.approx(2 * low["V_TH"], rel=0.02)


def test_quench_during_the_capacitance_step_fails():
    record = blocks_record()
    record["cap_qg"] = np.interp(record["time"], [0, 21e-9, 21.1e-9], [4, 4, 0])
    with pytest.raises(MeasureError, match="quench gate"):
        fit.blocks(record)


# model output


def test_model_figures():
    figures = fit.model_figures((CASES / "fit_model_output.txt").read_text())
    assert figures == {"charge_fc": 398.5, "quench_delay_ns": 1.42, "dead_time_ns": 8.31, "detections": 1}


def test_model_figure_missing_fails():
    with pytest.raises(MeasureError, match="quench_delay_ns"):
        fit.model_figures((CASES / "fit_model_missing.txt").read_text())


def test_model_figure_garbled_fails():
    with pytest.raises(MeasureError, match="charge_fc"):
        fit.model_figures((CASES / "fit_model_garbled.txt").read_text())


def test_model_figure_twice_fails():
    text = (CASES / "fit_model_output.txt").read_text() + "charge_fc = 400\n"
    with pytest.raises(MeasureError, match="twice"):
        fit.model_figures(text)


def test_charge_error():
    assert fit.error_pct(460.0, 400.0) == pytest.approx(15.0)
    assert fit.error_pct(340.0, 400.0) == pytest.approx(15.0)
    with pytest.raises(MeasureError):
        fit.error_pct(400.0, 0.0)


# the bench around the fit


def test_fixed_parameters_match_the_spad_model_and_the_wiring():
    spad = re.search(r"^\.subckt spad .*$", (ROOT / "benches" / "spad.spice").read_text(), re.MULTILINE).group(0)
    defaults = dict(re.findall(r"(\w+)=(\S+)", spad))
    assert defaults == {"VBD": "7", "RSP": "1k", "CJ": "80f", "CA": "40f", "CK": "150f", "ITH": "100u"}
    assert (modelbench.FIXED["V_BD"], modelbench.FIXED["R_SP"], modelbench.FIXED["I_TH"]) == (7.0, 1e3, 100e-6)
    assert (modelbench.FIXED["C_SP"], modelbench.FIXED["C_AS"], modelbench.FIXED["C_KS"]) == (80e-15, 40e-15, 150e-15)
    pixel = (ROOT / "cells" / "pixel.spice").read_text()
    assert "CW_ANODE ANODE VSS 2f" in pixel and "CW_CATHODE CATHODE VSS 2f" in pixel
    assert modelbench.FIXED["C_WA"] == modelbench.FIXED["C_WK"] == 2e-15


def test_wrapper_names_every_parameter():
    values = dict(modelbench.FIXED, **{name: 1.0 for name in modelbench.PRINTED})
    text = modelbench.wrapper(values, (5.0, 4.0, 10.0, 5.0), "tt")
    assert text.splitlines()[0].startswith("// Generated by balqua.modelbench")
    for name in values:
        assert f".{name}(" in text
    assert "3'd3" in text


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(modelbench, "MODEL", ROOT / "model" / "nothing_here.sv")
    with pytest.raises(modelbench.BenchError, match="missing"):
        modelbench.run_model(tmp_path, dict(modelbench.FIXED), (5.0, 4.0, 10.0, 5.0), "tt")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "broken.sp").write_text("broken deck\nR1 A 0 1k\nX1 A nothing_defined\n.tran 1n 2n\n.end\n")
    with pytest.raises(modelbench.BenchError, match="ngspice"):
        modelbench.simulate(tmp_path, "broken")
