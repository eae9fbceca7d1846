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


OPERATING_POINT = """\
No. of Data Rows : 1
xbias.n1 = 3.512000e-01
vbn = 3.690000e-01
vpb = 1.010000e-01
xcp.sp = 6.500000e-01
"""


def test_node_voltages_pick_the_matching_names():
    found = spicedata.read_node_voltages(OPERATING_POINT, r"(?:xbias)\.\S+|vbn|vpb", ("vbn", "vpb"))
    assert found == {"xbias.n1": 0.3512, "vbn": 0.369, "vpb": 0.101}


def test_node_voltages_missing_or_garbled_fail():
    with pytest.raises(spicedata.SpiceDataError):
        spicedata.read_node_voltages(OPERATING_POINT, r"vbn", ("vbn", "vpb"))
    with pytest.raises(spicedata.SpiceDataError):
        spicedata.read_node_voltages(OPERATING_POINT.replace("1.010000e-01", "nan"), r"vpb", ("vpb",))
    with pytest.raises(spicedata.SpiceDataError):
        spicedata.read_node_voltages(OPERATING_POINT.replace("1.010000e-01", "1.0x"), r"vpb", ("vpb",))


STEPPED = """\
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xpfd.nupc#t

Note: Dynamic gmin stepping completed
reached = 1.8625E-09
"""


def test_a_singular_matrix_that_gmin_stepping_passes_is_let_by_only_when_asked():
    spicedata.check_log(STEPPED, 1.8625e-9, stepped_singular=True)
    with pytest.raises(spicedata.SpiceDataError):
        spicedata.check_log(STEPPED, 1.8625e-9)


def test_a_singular_matrix_in_a_stepping_that_fails_or_outside_one_fails():
    failed = STEPPED.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed")
    with pytest.raises(spicedata.SpiceDataError):
        spicedata.check_log(failed, 1.8625e-9, stepped_singular=True)
    outside = "Warning: singular matrix:  check node x\nreached = 1.8625E-09\n"
    with pytest.raises(spicedata.SpiceDataError):
        spicedata.check_log(outside, 1.8625e-9, stepped_singular=True)
    unfinished = STEPPED.replace("Note: Dynamic gmin stepping completed\n", "")
    with pytest.raises(spicedata.SpiceDataError):
        spicedata.check_log(unfinished, 1.8625e-9, stepped_singular=True)


NEWTON_SINGULAR = """\
reached = 1.8206E-09
Warning: singular matrix:  check nodes n.xcp.nuc5n#t and xcp.upd

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_a_singular_matrix_of_newton_that_a_later_stepping_completes_is_a_hazard():
    found = spicedata.check_log(NEWTON_SINGULAR, 1.8206e-9, stepped_singular=True)
    assert found.started == 1 and len(found.hazards) == 1
    assert "xcp.upd" in found.hazards[0] and "gmin stepping that completed" in found.hazards[0]
    with pytest.raises(SpiceDataError):
        spicedata.check_log(NEWTON_SINGULAR, 1.8206e-9)
    # the stepping after it fails, or none follows, or it comes after the last completion
    failed = NEWTON_SINGULAR.replace("Note: Dynamic gmin stepping completed",
                                     "Warning: Dynamic gmin stepping failed")
    after = NEWTON_SINGULAR + "Warning: singular matrix:  check node x\n"
    for text in (failed, NEWTON_SINGULAR.split("Note: Starting")[0], after):
        with pytest.raises(SpiceDataError):
            spicedata.check_log(text, 1.8206e-9, stepped_singular=True)


def test_a_singular_matrix_inside_a_source_stepping_fails():
    text = "Note: Starting source stepping\nWarning: singular matrix:  check node x\n" \
           "Note: Source stepping completed\n"
    with pytest.raises(SpiceDataError):
        spicedata.read_steppings(text, True)


# steppings of an operating point
def test_a_stepping_that_passes_a_singular_matrix_and_completes_is_a_reported_hazard():
    text = (CASES / "log_stepped_singular.txt").read_text()
    found = spicedata.check_log(text, None, stepped_singular=True)
    assert found.started == 1
    assert len(found.hazards) == 1 and "n.xvtoi.nfc3#di" in found.hazards[0]
    with pytest.raises(SpiceDataError):
        spicedata.check_log(text, None)


def test_a_gmin_stepping_that_fails_before_a_source_stepping_completes_is_a_hazard():
    found = spicedata.read_steppings((CASES / "log_stepping_rescued.txt").read_text(), True)
    assert found.started == 2
    assert len(found.hazards) == 1 and "gmin stepping failed" in found.hazards[0].lower()


def test_a_singular_matrix_in_a_failed_gmin_stepping_that_source_stepping_rescues_is_a_hazard():
    text = (CASES / "log_singular_rescued.txt").read_text()
    found = spicedata.check_log(text, None, stepped_singular=True)
    assert found.started == 3
    assert len(found.hazards) == 1
    assert "n.xcp.nuc5n#t" in found.hazards[0] and "source stepping completed" in found.hazards[0]
    with pytest.raises(SpiceDataError):
        spicedata.check_log(text, None)
    # the same point with no stepping completed after it fails
    cut = text.replace("Note: Source stepping completed\n", "Warning: Source stepping failed\n")
    with pytest.raises(SpiceDataError):
        spicedata.check_log(cut, None, stepped_singular=True)


@pytest.mark.parametrize("name", ["log_stepping_failed.txt", "log_stepping_cut.txt"])
def test_a_stepping_that_fails_or_is_cut_short_fails(name):
    with pytest.raises(SpiceDataError):
        spicedata.check_log((CASES / name).read_text(), None, stepped_singular=True)


def test_a_failed_stepping_with_nothing_completed_after_it_fails():
    failed = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    with pytest.raises(SpiceDataError):
        spicedata.read_steppings(failed, stepped_singular=True)
    with pytest.raises(SpiceDataError):
        spicedata.read_steppings(failed + "Note: Starting source stepping\n", True)


def test_a_clean_stepping_or_none_has_no_hazard():
    clean = spicedata.read_steppings(STEPPED.replace("Warning: singular matrix:  check node "
                                                     "n.xpfd.nupc#t\n", ""))
    assert clean.started == 1 and clean.hazards == []
    direct = spicedata.check_log((CASES / "log_good.txt").read_text(), 4.7e-8)
    assert direct.started == 0 and direct.hazards == []
