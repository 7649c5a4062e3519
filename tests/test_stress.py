# ==============================================================================
# test_stress.py  -  stress report, annotation and reference distances
# ==============================================================================

import pathlib

import pytest

from tsense import stress

CASES = pathlib.Path(__file__).parent / "cases"
REPORT = CASES / "stress_report.txt"


def report(tmp_path, old=None, new=None):
    text = REPORT.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "report.txt"
    path.write_text(text)
    return stress.read_report(path)


def annotated(records):
    schematic = stress.schematic_devices(CASES / "stress_schematic.spice", [])
    return stress.annotate((CASES / "stress_extracted.spice").read_text(), records, schematic)


def sa_sb(text, name):
    words = next(line.split() for line in text.splitlines() if line.startswith(name + " "))
    values = dict(word.split("=") for word in words if "=" in word)
    return float(values["sa"]), float(values["sb"])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_lod_term():
    finger = {"sa": 1.0, "sb": 3.0, "l": 2.0}
    assert stress.lod(finger) == pytest.approx(1 / 2 + 1 / 4)


def test_pairs_of_a_matched_cell_pass():
    rows, failures = stress.judge(stress.read_report(REPORT))
    assert failures == []
    by_name = {row[0]: row for row in rows}
    assert by_name["pair1"][3] == pytest.approx(0.39043, abs=1e-5)
    assert by_name["pair1"][5] == pytest.approx(-0.000196, abs=1e-5)


def test_a_short_island_fails_with_its_sign(tmp_path):
    records = report(tmp_path, "core_a3  0  xcore.MA3  nfet 4 2.36 2.82 2.82",
                     "core_a3  0  xcore.MA3  nfet 4 2.36 0.29 0.29")
    rows, failures = stress.judge(records)
    difference = {row[0]: row[5] for row in rows}["pair3"]
    assert difference == pytest.approx((2 / 1.47 + 0.5) / 2 - 0.5, abs=1e-4)
    assert any(failure.startswith("pair3: LOD") for failure in failures)


@pytest.mark.parametrize("finger", ["core_a2  0  xcore.MA2  nfet 4 2.36 2.82 2.82  -6.00",
                                    "core_b2  0  xcore.MB2  nfet 4 2    3.00 3.00  -8.00"])
def test_an_off_centre_device_fails_whichever_side(tmp_path, finger):
    records = report(tmp_path, finger, finger[:-2] + "02")
    rows, failures = stress.judge(records)
    assert {row[0]: row[6] for row in rows}["pair2"] == pytest.approx(0.01, abs=1e-6)
    assert any(failure.startswith("pair2: a centroid") for failure in failures)


def test_drc_errors_fail(tmp_path):
    _, failures = stress.judge(report(tmp_path, "drc     0", "drc     3"))
    assert failures == ["Magic's DRC count is 3"]


def test_a_printed_mean_that_disagrees_fails(tmp_path):
    _, failures = stress.judge(report(tmp_path, "2 0.3904 0.00", "2 0.7808 0.00"))
    assert any("xcore.MA1" in failure for failure in failures)


@pytest.mark.parametrize("old, new", [("drc     0\n", ""),
                                      ("box     -20 -10 20 10", "box     -20 -10 20"),
                                      ("2.94 5.59", "2.94 five"),
                                      ("pair    pair2", "pear    pair2")])
def test_a_garbled_report_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        report(tmp_path, old, new)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(OSError):
        stress.read_report(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Annotation
# ------------------------------------------------------------------------------

def test_real_fingers_take_their_devices_distances():
    text, count = annotated(stress.read_report(REPORT))
    assert count == 14
    assert sorted([sa_sb(text, "X1"), sa_sb(text, "X2")]) == [(2.94, 5.59), (5.59, 2.94)]
    assert sa_sb(text, "X4") == (4.12, 4.12)
    assert sa_sb(text, "X11") == (2.82, 2.82)
    assert sorted([sa_sb(text, "X0"), sa_sb(text, "X3")]) == [(0.29, 8.24), (8.24, 0.29)]
    assert stress.annotated_fets(text) == []
    assert "C0 n1 vss 1.5e-15" in text


def test_a_missing_finger_fails(tmp_path):
    records = report(tmp_path, "finger  core_b3  1  xcore.MB3  nfet 4 2    3.00 3.00  12.00 -5.00\n", "")
    with pytest.raises(ValueError, match="1 fingers in the report and 2 in the extraction"):
        annotated(records)


def test_a_device_the_schematic_lacks_fails(tmp_path):
    with pytest.raises(ValueError, match="xcore.MA9"):
        annotated(report(tmp_path, "core_a2  0  xcore.MA2", "core_a2  0  xcore.MA9"))


def test_a_wrong_size_fails(tmp_path):
    with pytest.raises(ValueError, match="schematic"):
        annotated(report(tmp_path, "core_b1  0  xcore.MB1  nfet 4 2 ", "core_b1  0  xcore.MB1  nfet 4 3 "))


def test_bare_lines_are_listed():
    assert stress.annotated_fets((CASES / "stress_extracted.spice").read_text())[:2] == ["X0", "X1"]


# ------------------------------------------------------------------------------
# Reference distances
# ------------------------------------------------------------------------------

def test_reference_distances_follow_the_bin():
    bins = stress.kit_bins(CASES / "stress_models.spice")
    text = ("X1 a b c d sky130_fd_pr__nfet_01v8 w=4 l=1 sa=0.29 sb=5\n"
            "X2 a b c d sky130_fd_pr__nfet_01v8 w=4 l=2.36 sa=0.29 sb=5\n"
            "X3 a b c d sky130_fd_pr__pfet_01v8 w=0.42 l=1 sa=1 sb=1\n"
            "X4 a b c d sky130_fd_pr__nfet_01v8 w=4 l=2 sa=0 sb=0\n")
    out = stress.at_reference(text, bins)
    assert sa_sb(out, "X1") == (3.0, 3.0)
    assert sa_sb(out, "X2") == (2.75, 2.74)
    assert sa_sb(out, "X3") == (1.75, 1.74)
    assert sa_sb(out, "X4") == (0.0, 0.0)


def test_a_size_with_no_bin_fails():
    bins = stress.kit_bins(CASES / "stress_models.spice")
    with pytest.raises(ValueError, match="0 kit bins"):
        stress.at_reference("X1 a b c d sky130_fd_pr__pfet_01v8 w=4 l=2.5 sa=1 sb=1\n", bins)


def test_a_model_file_without_bins_fails(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text("* nothing\n.model other nmos\n+ lmin = 1 lmax = 2\n")
    with pytest.raises(ValueError):
        stress.kit_bins(path)
