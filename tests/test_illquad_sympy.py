# Tests of illquad's predictions against the sympy derivation

import copy
import json
import math
import random
import re
import subprocess
from pathlib import Path

import pytest

import derivation as d
import illquad_sympy as check

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "illquad_sympy"
ILLQUAD = ROOT / "bin" / "illquad"
RUNS = ROOT / "build" / "illquad_sympy"
GM = "119.04u"

HAND_WRITTEN = d.read_cases(CASES / "hand_written.txt", 4)
TOLERANCE_CASES = d.read_cases(CASES / "tolerance.txt", 5)
GARBLED = d.read_cases(CASES / "garbled.txt", 3)
SETS = d.read_cases(d.CASES / "component_sets.txt", 11)


def identifiers(rows):
    return [parts[0] for _, parts in rows]


def show(name, comparison, expected="agrees"):
    """Print one progress line and return whether the outcome is the expected one."""
    outcome = "agrees" if comparison.agrees else "disagrees"
    good = outcome == expected
    misses = " ".join(row.name for row in comparison.misses())
    why = f"{outcome}, expected {expected}" if not good else outcome
    if misses:
        why += f" (past 0.1 %: {misses})"
    print(f"{'ok  ' if good else 'FAIL'} {name}: {comparison.summary()}; {why}")
    return good


def equal_gain(kind, quality):
    """Gain in dB of the equal-component design for a wanted Q."""
    if kind in ("LP", "HP"):
        return 20 * math.log10(3 - 1 / quality)
    gain = 5 - math.sqrt(2) / quality
    return 20 * math.log10(gain / (5 - gain))


def size(name, arguments, program=ILLQUAD):
    """Run illquad size with its JSON under build/ and return the result and the JSON path."""
    if not program.is_file():
        print(f"FAIL {name}: {program} does not exist")
        pytest.fail(f"{program} does not exist")
    RUNS.mkdir(parents=True, exist_ok=True)
    out = RUNS / f"{name}.json"
    out.unlink(missing_ok=True)
    command = [str(program), "size", *arguments, "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return result, out


@pytest.mark.parametrize("number, parts", HAND_WRITTEN, ids=identifiers(HAND_WRITTEN))
def test_hand_written_json(number, parts):
    name, file, expected, note = parts
    assert show(f"{name} ({note})", check.compare(CASES / file), expected)


@pytest.mark.parametrize("number, parts", TOLERANCE_CASES, ids=identifiers(TOLERANCE_CASES))
def test_tolerance(number, parts):
    name, file, figure, factor, expected = parts
    data = json.loads((CASES / file).read_text())
    changed = copy.deepcopy(data)
    factor = float(factor)
    if figure in ("f0", "q"):
        changed["predicted"][figure] *= factor
    elif figure == "gain":
        changed["predicted"]["gain_db"] += 20 * math.log10(factor)
    elif figure == "K":
        changed["gm"] /= factor
    else:
        pytest.fail(f"tolerance.txt:{number}: unknown figure {figure}")
    assert show(f"{name} ({figure} x {factor})", check.compare(changed), expected)


@pytest.mark.parametrize("number, parts", GARBLED, ids=identifiers(GARBLED))
def test_garbled_input_raises(number, parts):
    name, file, words = parts
    with pytest.raises(check.GarbledInput) as raised:
        check.compare(CASES / file)
    message = str(raised.value)
    good = words in message
    print(f"{'ok  ' if good else 'FAIL'} {name}: raised '{message}'")
    assert good, f"the message does not hold '{words}'"


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        check.compare(tmp_path / "absent.json")
    print("ok   missing file: raised FileNotFoundError")


def listed_misses():
    """Paper sets that signoff/pending lists as misses of illquad."""
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {match[1] for match in (re.match(r"illquad:miss:paper_set_([a-z0-9_]+)\s", line) for line in lines)
            if match}


@pytest.mark.parametrize("number, parts", SETS, ids=identifiers(SETS))
def test_paper_set_through_illquad(number, parts):
    name, where, kind, _, capacitance, _, f0, quality = parts[:8]
    key = name.lower().replace(".", "_")
    listed = key in listed_misses()
    gain = equal_gain(kind, float(quality))
    arguments = ["--response", kind.lower(), "--f0", f0, "--q", quality, "--gain-db", f"{gain:.10g}",
                 "--c", capacitance, "--gm", GM]
    result, out = size(name, arguments)
    message = result.stderr.strip()

    # pass a refusal only where signoff/pending lists it
    if result.returncode == 2 and message and listed:
        print(f"miss {name}: illquad refused it: {message} (listed as illquad:miss:paper_set_{key})")
        return
    if result.returncode != 0 or not out.is_file():
        print(f"FAIL {name}: illquad exit status {result.returncode}, {message or 'no message'}")
        pytest.fail(f"illquad did not size {where}: {message}")
    if listed:
        print(f"FAIL {name}: sized, but listed as illquad:miss:paper_set_{key} on signoff/pending")
        pytest.fail(f"{where} is sized but listed as a miss")
    comparison = check.compare(out)
    assert show(f"{name} ({json.loads(out.read_text()).get('design')})", comparison)


TWO_RATIOS = [
    ("lp.two_ratios", ["--response", "lp", "--f0", "1meg", "--q", "0.6", "--gain-db", "-5", "--c", "5p"]),
    ("hp.two_ratios", ["--response", "hp", "--f0", "1meg", "--q", "0.6", "--gain-db", "-5", "--c", "5p"]),
    ("lp.two_ratios_by_r", ["--response", "lp", "--f0", "1.1meg", "--q", "0.66", "--gain-db", "-3", "--r", "20k"]),
]


@pytest.mark.parametrize("name, arguments", TWO_RATIOS, ids=[name for name, _ in TWO_RATIOS])
def test_two_ratio_design_through_illquad(name, arguments):
    result, out = size(name, arguments)
    if result.returncode != 0 or not out.is_file():
        print(f"FAIL {name}: illquad exit status {result.returncode}, {result.stderr.strip() or 'no message'}")
        pytest.fail(f"illquad did not size {name}")
    design = json.loads(out.read_text()).get("design")
    assert show(f"{name} ({design})", check.compare(out))
    assert design == "two ratios", f"{name} was sized as {design}"


def draw_points(seed, count):
    """Points of response, f0, Q, a gain off the equal-component one, and R or C."""
    generator = random.Random(seed)
    points = []
    for index in range(1, count + 1):
        kind = generator.choice(("lp", "hp", "bp"))
        resistance = 10 ** generator.uniform(math.log10(5e3), math.log10(100e3))
        capacitance = 10 ** generator.uniform(math.log10(5.01e-12), math.log10(19.9e-12))
        f0 = 1 / (2 * math.pi * resistance * capacitance)
        quality = generator.uniform(0.5, 2)
        top = 12 if kind == "bp" else 6
        equal = equal_gain(kind.upper(), quality)
        gain = generator.uniform(0, top)
        while abs(gain - equal) < 0.1:
            gain = generator.uniform(0, top)
        if generator.random() < 0.5:
            given = ["--r", f"{resistance:.4g}"]
        else:
            given = ["--c", f"{capacitance:.4g}"]
        points.append((f"point{index}", ["--response", kind, "--f0", f"{f0:.6g}", "--q", f"{quality:.4g}",
                                         "--gain-db", f"{gain:.4g}", *given]))
    return points


def size_points(points, program=ILLQUAD):
    """Size each point; a refusal with a message counts apart, any other exit or a miss fails."""
    sized, refused, failures = 0, [], []
    for name, arguments in points:
        asked = " ".join(arguments)
        result, out = size(name, arguments, program)
        message = result.stderr.strip()
        if result.returncode == 2 and message:
            refused.append(name)
            print(f"refused {name}: {asked}: {message}")
            continue
        if result.returncode != 0 or not out.is_file():
            failures.append(name)
            written = "" if out.is_file() else ", no JSON"
            print(f"FAIL {name}: {asked}: exit status {result.returncode}, {message or 'no message'}{written}")
            continue
        sized += 1
        comparison = check.compare(out)
        if not show(f"{name} ({asked}; {json.loads(out.read_text()).get('design')})", comparison):
            failures.append(name)
    print(f"{sized} of {len(points)} points sized, {len(refused)} refused, failing: {' '.join(failures) or 'none'}")
    return sized, refused, failures


def test_random_points_through_illquad():
    (number, (seed, count, least)), = d.read_cases(CASES / "random_points.txt", 3)
    points = draw_points(int(seed), int(count))
    sized, refused, failures = size_points(points)
    assert not failures, f"points that failed: {' '.join(failures)}"
    assert sized >= int(least), f"only {sized} of {len(points)} points sized, {least} needed"


def stand_in(folder, body):
    """A script in place of illquad; its last argument is the JSON to write."""
    program = folder / "illquad"
    program.write_text("#!/bin/sh\nfor out; do :; done\n" + body + "\n")
    program.chmod(0o755)
    return program


POINTS = [("stand_in1", ["--response", "lp"]), ("stand_in2", ["--response", "hp"])]


def test_refusal_with_a_message_is_counted_apart(tmp_path):
    program = stand_in(tmp_path, "echo 'illquad size: Q out of reach' >&2; exit 2")
    assert size_points(POINTS, program) == (0, ["stand_in1", "stand_in2"], [])
    print("ok   stand-in refusals: counted as refused")


@pytest.mark.parametrize("body", [
    "exit 2",
    "echo 'illquad size: internal error' >&2; exit 1",
    "exit 0",
    f"cp {CASES / 'lp_capacitors_swapped.json'} \"$out\"",
], ids=["refusal_without_message", "crash", "no_json", "wrong_q"])
def test_point_that_fails(tmp_path, body):
    sized, refused, failures = size_points(POINTS[:1], stand_in(tmp_path, body))
    assert failures == ["stand_in1"] and not refused
    print("ok   stand-in above: counted as a failure")


def test_missing_illquad_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        size("absent", [], tmp_path / "illquad")
    print("ok   absent illquad: the test fails")
