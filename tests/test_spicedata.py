"""Tests of the simulator output readers."""

import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))

import spicedata  # noqa: E402
from spicedata import SpiceDataError  # noqa: E402

CASES = HERE / "cases"


def test_wrdata_reads_two_vectors_in_order():
    waves = spicedata.read_wrdata(CASES / "wrdata_two.txt", ["a", "b"])
    time, a = waves["a"]
    _, b = waves["b"]
    assert np.allclose(time, [0, 1e-12, 2e-12])
    assert np.allclose(a, [0, 0.35, 0.7])
    assert np.allclose(b, [0.7, 0.35, 0])


@pytest.mark.parametrize("name", ["wrdata_cut.txt", "wrdata_skewed_time.txt", "wrdata_nan.txt",
                                  "no_such_file.txt", "log_good.txt"])
def test_wrdata_rejects_bad_tables(name):
    with pytest.raises(SpiceDataError):
        spicedata.read_wrdata(CASES / name, ["a", "b"])


def test_wrdata_rejects_a_wrong_vector_count():
    with pytest.raises(SpiceDataError):
        spicedata.read_wrdata(CASES / "wrdata_two.txt", ["a", "b", "c"])


def test_figures_found_by_name():
    text = (CASES / "log_good.txt").read_text()
    figures = spicedata.read_figures(text, ["element_0", "element_1"])
    assert figures == {"element_0": 2.1e-11, "element_1": 1.9e-11}


@pytest.mark.parametrize("name, wanted", [
    ("log_good.txt", ["element_2"]),
    ("log_twice.txt", ["element_0"]),
    ("log_nan.txt", ["element_0"]),
])
def test_figures_missing_repeated_or_not_finite_fail(name, wanted):
    with pytest.raises(SpiceDataError):
        spicedata.read_figures((CASES / name).read_text(), wanted)


def test_log_that_reached_its_stop_passes():
    spicedata.check_log((CASES / "log_good.txt").read_text(), 4.7e-8)


@pytest.mark.parametrize("name", ["log_meas_error.txt", "log_cut_short.txt", "log_no_reached.txt",
                                  "log_singular.txt"])
def test_log_with_an_error_or_an_early_stop_fails(name):
    with pytest.raises(SpiceDataError):
        spicedata.check_log((CASES / name).read_text(), 4.7e-8)
