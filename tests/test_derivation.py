# Tests of the derivation of eq. 2 and Tables 2 to 4

import sympy
import pytest

import derivation as d


def test_eq2_from_the_node_equations():
    gain = d.transfer()
    printed = d.read_entries()["eq2"][1]
    print(f"derived Vo/Vin = {gain}")
    assert d.agrees(printed, gain)


def test_every_entry_against_the_derivation():
    rows = d.compare_entries(d.read_entries())
    sets = d.compare_sets()
    for name, where, printed, derived, same, note in rows:
        print(f"{'agrees   ' if same else 'DISAGREES'} {where}: printed {printed}")
    for row in sets:
        print(f"set {row['where']}: f0 {row['f0'] / 1e6:.4f} MHz ({100 * row['f0_error']:+.2f} %), "
              f"K {row['K']:.4f}, implied gm {row['gm'] * 1e6:.2f} uS, "
              f"labels {'as Table 2' if row['labels_agree'] else 'differ from Table 2'}")
    findings = d.report(rows, sets)
    print(f"{len(findings)} findings about the paper:")
    for line in findings:
        print("  " + line)
    assert len(rows) == len(d.read_entries())


def test_equal_component_forms_reduce_to_the_general_ones():
    gain = d.transfer()
    entries = d.read_entries()
    lp = d.parameters(d.response(gain, entries, "LP"), "LP")
    assert sympy.simplify(lp["Q"].subs(d.EQUAL["LP"]) - 1 / (3 - d.K)) == 0
    bp = d.parameters(d.response(gain, entries, "BP"), "BP")
    assert sympy.simplify(bp["w0"].subs(d.EQUAL["BP"]) - sympy.sqrt(2) * d.G_equal / d.C_equal) == 0


def test_factor_of_two_disagrees():
    derived = d.parameters(d.response(d.transfer(), d.read_entries(), "LP"), "LP")["Q"]
    assert not d.agrees(2 * derived, derived)


def test_swapped_sign_disagrees():
    printed = d.parse("sqrt(C4*C3*G1*G2)/(C3*(G1 + G2) + G2*C4*(1 + K))", "test")
    derived = d.parameters(d.response(d.transfer(), d.read_entries(), "LP"), "LP")["Q"]
    assert not d.agrees(printed, derived)


def test_equal_entry_in_another_form_agrees():
    printed = d.parse("sqrt(G1)*sqrt(G2)*sqrt(C3*C4)/(C3*G1 + C3*G2 + C4*G2 - K*C4*G2)", "test")
    derived = d.parameters(d.response(d.transfer(), d.read_entries(), "LP"), "LP")["Q"]
    assert d.agrees(printed, derived)


def test_set_just_past_the_f0_tolerance_disagrees(tmp_path):
    case = tmp_path / "sets.txt"
    line = "x | test | LP | 10e3 | 0.01e-9 | 13.32e3 | {f0} | 0.707 | R1 R2 | C3 C4 | test\n"
    case.write_text(line.format(f0=1.5915e6 * 1.011) + line.format(f0=1.5915e6 * 1.009))
    first, second = d.compare_sets(case)
    assert not first["f0_agrees"] and second["f0_agrees"]


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        d.read_entries(tmp_path / "absent.txt")


def test_garbled_case_file_fails(tmp_path):
    case = tmp_path / "garbled.txt"
    case.write_text("eq2 | equation 2 | K*Y1*Y2/(Y1*Y2 + | as printed\n")
    with pytest.raises(ValueError):
        d.read_entries(case)


def test_unknown_symbol_fails(tmp_path):
    case = tmp_path / "unknown.txt"
    case.write_text("eq3 | equation 3 | gm/Y6 | as printed\n")
    with pytest.raises(ValueError):
        d.read_entries(case)


def test_short_line_fails(tmp_path):
    case = tmp_path / "short.txt"
    case.write_text("eq3 | equation 3 | gm/Y5\n")
    with pytest.raises(ValueError):
        d.read_entries(case)


def test_case_file_without_an_entry_fails(tmp_path):
    case = tmp_path / "partial.txt"
    case.write_text("eq3 | equation 3 | gm/Y5 | as printed\n")
    with pytest.raises(KeyError):
        d.compare_entries(d.read_entries(case))
