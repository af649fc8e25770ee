# Guard-ring rule tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULE = os.path.join(ROOT, "rules", "guard_ring.py")
GENERATOR = os.path.join(ROOT, "tests", "cases", "guard_ring", "make_cases.py")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    result = subprocess.run([sys.executable, GENERATOR, str(folder)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_rule(*arguments):
    result = subprocess.run([sys.executable, RULE, *arguments], capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def assert_fails(result, code=(1,)):
    lines = result.stdout.splitlines()
    assert result.returncode in code, result.stdout + result.stderr
    assert lines and lines[-1].startswith("guard ring: FAIL"), result.stdout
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
