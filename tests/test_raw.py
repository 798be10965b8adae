from pathlib import Path

import numpy as np
import pytest

from balqua import measure
from balqua.measure import MeasureError
from balqua.raw import read_raw
from conftest import run_case_deck

CASES = Path(__file__).parent / "cases"


def write_binary(path, names, table):
    header = (
        "Title: test\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n"
        + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
        + "Binary:\n"
    )
    path.write_bytes(header.encode() + np.asarray(table, dtype="<f8").tobytes())


@pytest.fixture(scope="module")
def rc_step(tmp_path_factory):
    """The RC deck of tests/cases, run by ngspice into a fresh folder."""
    return run_case_deck("rc_step", tmp_path_factory.mktemp("rc_step"))


def test_ngspice_ascii_file(rc_step):
    record = read_raw(rc_step)
    assert {"time", "v(out)", "out", "charge_current"} <= set(record)
    charge = measure.integrate(record["time"], record["charge_current"], 0, record["time"][-1])
    assert charge == pytest.approx(1e-12, rel=0.02)
    assert measure.crossing(record["time"], record["out"], 0.5, "rise") == pytest.approx(1.05e-9 + 0.693e-9, abs=0.06e-9)


def test_binary_file(tmp_path):
    table = [[0.0, 1.0, -2.0], [1e-9, 3.0, -4.0]]
    write_binary(tmp_path / "b.raw", ["time", "v(a)", "i(vdd)"], table)
    record = read_raw(tmp_path / "b.raw")
    assert list(record["a"]) == [1.0, 3.0]
    assert list(record["vdd"]) == [-2.0, -4.0]


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_cut_ascii_file(rc_step, tmp_path):
    (tmp_path / "cut.raw").write_bytes(rc_step.read_bytes()[:400])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "cut.raw")


def test_garbled_ascii_value(tmp_path):
    (tmp_path / "bad.raw").write_text(
        "Title: cut\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
        "Values:\n 0\t0.0\n\t1.0\n 1\t1e-9\n\tabc\n")
    with pytest.raises(MeasureError, match="garbled"):
        read_raw(tmp_path / "bad.raw")


def test_cut_binary_file(tmp_path):
    write_binary(tmp_path / "b.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]])
    data = (tmp_path / "b.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-8])
    with pytest.raises(MeasureError, match="cut short"):
        read_raw(tmp_path / "b.raw")


def test_nan_is_refused(tmp_path):
    write_binary(tmp_path / "b.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, np.nan]])
    with pytest.raises(MeasureError, match="NaN"):
        read_raw(tmp_path / "b.raw")
