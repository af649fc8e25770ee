# Guard-ring rule tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULE = os.path.join(ROOT, "rules", "guard_ring.py")
CENTROID_RULE = os.path.join(ROOT, "rules", "common_centroid.py")
GENERATOR = os.path.join(ROOT, "tests", "cases", "guard_ring", "make_cases.py")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    result = subprocess.run([sys.executable, GENERATOR, str(folder)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_rule(*arguments, rule=RULE):
    result = subprocess.run([sys.executable, rule, *arguments], capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def run_centroid(*arguments):
    return run_rule(*arguments, rule=CENTROID_RULE)


def assert_fails(result, code=(1,), prefix="guard ring"):
    lines = result.stdout.splitlines()
    assert result.returncode in code, result.stdout + result.stderr
    assert lines and lines[-1].startswith(f"{prefix}: FAIL"), result.stdout
    assert "PASS" not in result.stdout


def gate_lines(result):
    return [line for line in result.stdout.splitlines() if " gate at (" in line]


@pytest.mark.parametrize("case, options, gates", [
    ("intact", [], 2),
    ("near_14", [], 2),
    ("spaced_contacts", [], 2),
    ("hierarchy_pins", ["--top", "hierarchy_pins"], 2),
    ("far_16", ["--distance", "16"], 2),
    ("wrong_net", ["--ground", "GND"], 2),
    ("no_pair", ["--pair-nets", "INP,INN"], 2),
])
def test_passes(cases, case, options, gates):
    result = run_rule(str(cases / f"{case}.gds"), *options)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith(f"guard ring: PASS ({gates} pair gates inside")
    assert "FAIL" not in result.stdout
    assert len(gate_lines(result)) == gates


@pytest.mark.parametrize("case, reasons", [
    ("no_ring", ["VP gate at (9.075, 6.000) is not inside a closed p+ tap ring",
                 "VN gate at (11.075, 6.000) is not inside a closed p+ tap ring"]),
    ("gap", ["VP gate at (9.075, 6.000) is not inside a closed p+ tap ring",
             "VN gate at (11.075, 6.000) is not inside a closed p+ tap ring"]),
    ("no_contacts", ["ring has no contacts"]),
    ("wrong_net", ["ring is not on net VSS", "is on net GND"]),
    ("sparse_contacts", ["ring stretch of 5.200 um without a contact, over 5 um"]),
    ("far_16", ["VP gate at (15.925, 20.000) is 16.000 um from the ring, over 15 um",
                "VN gate at (24.075, 20.000) is 16.000 um from the ring, over 15 um"]),
    ("no_pair", ["no pair gates found on net VP", "no pair gates found on net VN"]),
])
def test_fails(cases, case, reasons):
    result = run_rule(str(cases / f"{case}.gds"))
    assert_fails(result)
    lines = result.stdout.splitlines()
    for reason in reasons:
        assert any(line.startswith("guard ring: FAIL") and reason in line for line in lines), reason


def test_no_contacts_is_not_a_stretch(cases):
    result = run_rule(str(cases / "no_contacts.gds"))
    assert_fails(result)
    assert "without a contact" not in result.stdout


@pytest.mark.parametrize("case, far, near", [
    ("unequal_far_first", "VP gate at (15.925, 20.000) is 16.000 um from the ring, over 15 um",
     "VN gate at (30.075, 20.000): ring 1, 10.000 um from the ring: ok"),
    ("unequal_far_last", "VN gate at (24.075, 20.000) is 16.000 um from the ring, over 15 um",
     "VP gate at (9.925, 20.000): ring 1, 10.000 um from the ring: ok"),
], ids=["far_first", "far_last"])
def test_unequal_distances(cases, case, far, near):
    result = run_rule(str(cases / f"{case}.gds"))
    assert_fails(result)
    assert f"guard ring: FAIL: {far}" in result.stdout
    assert near in result.stdout
    assert result.stdout.splitlines()[-1] == "guard ring: FAIL (1 of 2 pair gates fail)"


@pytest.mark.parametrize("name, reason", [
    ("missing.gds", "no GDS file"),
    ("empty.gds", "is empty"),
    ("garbled.gds", "is not a GDS file"),
    ("truncated.gds", "cannot read"),
])
def test_bad_input_fails(cases, name, reason):
    result = run_rule(str(cases / name))
    assert_fails(result, code=(1, 2))
    assert reason in result.stdout


def test_missing_top_cell_fails(cases):
    result = run_rule(str(cases / "intact.gds"), "--top", "vdba")
    assert_fails(result, code=(1, 2))
    assert "has no cell vdba" in result.stdout


def test_bad_option_fails(cases):
    result = run_rule(str(cases / "intact.gds"), "--distance", "-1")
    assert_fails(result, code=(1, 2))


# Common-centroid rule

def centroid_faults(result):
    return [line for line in result.stdout.splitlines() if line.startswith("common centroid: FAIL: ")]


@pytest.mark.parametrize("case, offset", [
    ("cross_quad", "0.000 um apart, within 0.100 um (0.05 of the 2.000 um pitch)"),
    ("offset_inside", "0.095 um apart, within 0.100 um (0.05 of the 2.000 um pitch)"),
    ("dummy_nearer", "0.000 um apart"),
    ("dummy_gap_1_95", "0.000 um apart"),
])
def test_centroid_passes(cases, case, offset):
    result = run_centroid(str(cases / f"{case}.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == ("common centroid: PASS (4 pair devices in 2 rows share one "
                                              "centroid, each row between dummies)")
    assert "FAIL" not in result.stdout
    assert offset in result.stdout
    assert len([line for line in result.stdout.splitlines() if "dummy" in line and line.endswith(": ok")]) == 2


UPPER_ROW = "row 2 (y 10.000 to 12.000 um)"
LOWER_ROW = "row 1 (y 5.000 to 7.000 um)"


@pytest.mark.parametrize("case, fault", [
    ("separate_rows", "VP and VN centroids are 5.000 um apart, over 0.100 um (0.05 of the 2.000 um pitch)"),
    ("offset_past", "VP and VN centroids are 0.105 um apart, over 0.100 um (0.05 of the 2.000 um pitch)"),
    ("pitch_least_upper", "VP and VN centroids are 0.110 um apart, over 0.100 um (0.05 of the 2.000 um pitch)"),
    ("pitch_least_lower", "VP and VN centroids are 0.110 um apart, over 0.100 um (0.05 of the 2.000 um pitch)"),
    ("no_left_dummy", f"{UPPER_ROW} has no dummy at its left end (no gate beyond its pair gates)"),
    ("no_right_dummy", f"{LOWER_ROW} has no dummy at its right end (no gate beyond its pair gates)"),
    ("other_nearer", f"{UPPER_ROW} has no dummy at its left end (the nearest gate, at (2.075, 11.000), "
     "is not tied gate to source and drain)"),
    ("resistor_tie", f"{UPPER_ROW} has no dummy at its left end (the nearest gate, at (2.075, 11.000), "
     "is not tied gate to source and drain)"),
    ("dummy_gap_2_05", f"{UPPER_ROW} has no dummy at its left end (the nearest gate, at (1.875, 11.000), "
     "is 2.050 um from the pair, over 2 um)"),
    ("one_per_row", "no row holds two pair devices, so the pair has no pitch"),
    ("no_vn", "no pair gates found on net VN"),
])
def test_centroid_fails(cases, case, fault):
    result = run_centroid(str(cases / f"{case}.gds"))
    assert_fails(result, prefix="common centroid")
    assert centroid_faults(result) == [f"common centroid: FAIL: {fault}"]


@pytest.mark.parametrize("name, options, reason", [
    ("missing.gds", [], "no GDS file"),
    ("empty.gds", [], "is empty"),
    ("garbled.gds", [], "is not a GDS file"),
    ("truncated.gds", [], "cannot read"),
    ("cross_quad.gds", ["--top", "vdba"], "has no cell vdba"),
    ("cross_quad.gds", ["--pitch-fraction", "0"], "must be positive"),
    ("cross_quad.gds", ["--dummy-gap", "-1"], "must be positive"),
    ("cross_quad.gds", ["--pair-nets", "VP"], "must name two different nets"),
    ("cross_quad.gds", ["--pair-nets", "VP,vp"], "must name two different nets"),
])
def test_centroid_bad_input_fails(cases, name, options, reason):
    result = run_centroid(str(cases / name), *options)
    assert_fails(result, code=(2,), prefix="common centroid")
    assert reason in result.stdout
