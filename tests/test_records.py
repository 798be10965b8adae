from pathlib import Path

import numpy as np
import pytest

from balqua import records
from balqua.records import RecordError

CASES = Path(__file__).parent / "cases"


# Poisson arrivals
def test_arrivals_mean_rate():
    times = records.poisson_arrivals(1e6, 2000, seed=4100)
    assert times.size == 2000
    assert 2000 / times[-1] == pytest.approx(1e6, rel=0.05)


def test_arrivals_are_exponential():
    # equal spacing or a halved rate would pass a mean-rate check on its own
    gaps = np.diff(records.poisson_arrivals(5e7, 2000, seed=4107))
    assert gaps.std() / gaps.mean() == pytest.approx(1.0, abs=0.1)
    assert np.all(gaps > 0)


def test_arrivals_fixed_by_seed():
    first = records.poisson_arrivals(1e8, 50, seed=4111)
    assert np.array_equal(first, records.poisson_arrivals(1e8, 50, seed=4111))
    assert not np.array_equal(first, records.poisson_arrivals(1e8, 50, seed=4110))


def test_arrivals_written_in_ns(tmp_path):
    path = tmp_path / "arrivals.txt"
    records.write_arrivals(path, [1.5e-9, 2.000001e-6])
    assert path.read_text() == "1.500000\n2000.001000\n"


def test_record_points():
    assert records.RATES.size == 12
    assert records.RATES[0] == pytest.approx(1e3)
    assert records.RATES[-1] == pytest.approx(5e8)


# dead-time formula
def test_non_paralysable_known_point():
    # one count every 10 ns plus a 10 ns wait: half the photons at 100 Mcps
    assert records.non_paralysable(1e8, 10e-9) == pytest.approx(5e7)
    assert records.non_paralysable(1e3, 10e-9) == pytest.approx(1e3, rel=1e-4)
    assert records.non_paralysable(1e12, 10e-9) == pytest.approx(1e8, rel=1e-3)


# bench result files
def test_result_read():
    figures = records.read_result(CASES / "records_result.txt")
    assert figures["detections"] == 1100
    assert figures["dead_time_s"] == pytest.approx(10e-9)
    assert figures["reset_charge_max_c"] == pytest.approx(1.5e-12)


@pytest.mark.parametrize("name", ["records_result_garbled.txt", "records_result_short.txt",
                                  "records_result_error.txt", "records_result_missing.txt"])
def test_result_bad(name):
    with pytest.raises(RecordError):
        records.read_result(CASES / name)


# count-rate table
def test_count_rate_read():
    rows = records.read_count_rate(CASES / "records_count_rate.csv")
    assert len(rows) == 2
    assert rows[1]["output_cps"] == pytest.approx(5.5e7)
    assert rows[1]["deviation_pct"] == pytest.approx(10)


@pytest.mark.parametrize("name", ["records_count_rate_garbled.csv", "records_count_rate_missing.csv",
                                  "records_result.txt"])
def test_count_rate_bad(name):
    with pytest.raises(RecordError):
        records.read_count_rate(CASES / name)


def test_count_rate_header_only(tmp_path):
    path = tmp_path / "count_rate.csv"
    path.write_text(",".join(records.COUNT_RATE_COLUMNS) + "\n")
    with pytest.raises(RecordError):
        records.read_count_rate(path)


# fitted parameters
def test_params_tt_section():
    params = records.load_params(CASES / "records_params.json")
    assert params["T_LOOP"] == pytest.approx(0.5e-9)
    assert params["V_BD"] == pytest.approx(7.0)
    assert records.load_params(CASES / "records_params.json", corner="ss_hot")["T_LOOP"] == pytest.approx(0.7e-9)


def test_params_flat_with_corner():
    # the fit writes one corner a file, named by its "corner" entry
    params = records.load_params(CASES / "records_params_flat.json")
    assert params["T_HO3"] == pytest.approx((2 + 3 * 8 / 7) * 1e-9)
    assert "corner" not in params


@pytest.mark.parametrize("name", ["records_params_short.json", "records_params_unknown.json",
                                  "records_params_ss_hot.json",
                                  "records_count_rate.csv", "records_params_missing.json"])
def test_params_bad(name):
    with pytest.raises(RecordError):
        records.load_params(CASES / name)


def test_missing_model(tmp_path):
    with pytest.raises(RecordError):
        records.compile_bench(tmp_path / "balqua_pixel.sv", tmp_path)
