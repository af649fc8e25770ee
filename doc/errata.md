# Errata of the reference paper

The reference paper is Single VDBA based Multifunction Filter. Its eq. 2 and the LP, HP and BP forms of its Tables 2 to 4 are derived again from the ideal VDBA of its eq. 1 by `tests/test_derivation.py`, a sympy test that does not read the Tcl code. The printed entries are copied from the paper's text by `tests/fixtures/copy_paper_lines.sh` into `tests/fixtures/vdba_paper_lines.txt`, and `tests/cases/derivation/paper_entries.txt` holds each as an expression with its table, row and column. The component sets of Tables 7 to 9 are in `tests/cases/derivation/component_sets.txt`. You see the comparison of every entry with `make test`, or with `$PYTHON_EXE -m pytest -q -s tests/test_derivation.py`.

The derivation reproduces eq. 2, eq. 3, every admittance of Table 2, eq. 4, eq. 6 and every entry of Tables 3 and 4 but the ones below.

## Entries that disagree with the derivation

| Where | Printed | Derived | The project uses |
|---|---|---|---|
| Eq. 5, coefficient of s | (G3(C1 + C2) + G4)/(C1C2) | (G3(C1 + C2) + G4C2(1 − K))/(C1C2) | the derived form, which is also what Table 3 gives for the HP Q |
| Eq. 5, whole right-hand side | the HP fraction plus G3G4/(C1C2) a second time after it | Ks²/(s² + s·(G3(C1 + C2) + G4C2(1 − K))/(C1C2) + G3G4/(C1C2)) | the derived form |
| Table 3, BP, H0 | G1C2/(C3(G1 + G4) + C2(G1 + G3) + G4C2(1 − K)) | K·G1C2/(C3(G1 + G4) + C2(G1 + G3) + G4C2(1 − K)) | the derived form, which Table 4's K/(5 − K) agrees with |
| Table 4, BP, ω0 | √(2G/C) | √2·G/C | the derived form; the printed one is not a frequency |

## Entries read with doubt

The text of the paper is garbled in places, and these entries were read as follows.

| Where | Printed | Read as |
|---|---|---|
| Table 2, column head of Y1 | Y without a subscript | Y1 |
| Table 2, BP, Y4 | G4 inside a stray { m } | G4 |
| Table 3, H0 of LP and HP | a Cyrillic Ka and a Greek kappa | K |
| Eq. 6, numerator | K s G/C3, with no subscript on G | K s G1/C3, which agrees with the derivation; the text cannot confirm the subscript |
| Eq. 6, denominator | braces that close s before its coefficient | s² + s·(…)/(C2C3) + G3(G1 + G4)/(C2C3) |
| Table 7 | runs into the caption of Figure 5 | the values of the run-on text, per response |

## Component sets

Every set of Tables 7 to 9 gives its printed f0 within 0.11 % from its R and C. Each set implies its own gm through K = gm·R5, with K from the equal-component Q of Table 4.

| Set | R5 (kΩ) | K | Implied gm (µS) |
|---|---|---|---|
| Table 7, LP and HP | 13.32 | 1.586 | 119.0 |
| Table 7, BP | 25.52 | 3.000 | 117.5 |
| Table 8, every row | 25.2 | 3.000 | 119.0 |
| Table 9, Q0 = 1 | 30.156 | 3.586 | 118.9 |
| Table 9, Q0 = 10 | 40.18 | 4.859 | 120.9 |
| Table 9, Q0 = 50 | 41.74 | 4.972 | 119.1 |

Table 7's BP R5 (25.52 kΩ) and Table 8's (25.2 kΩ) are printed for the same 1.59 MHz Butterworth BP and differ by 1.3 %. The gm of Tables 7 (LP, HP) and 8 reproduces 25.2 kΩ, so 25.52 kΩ is likely a slip.

illquad is checked against the nine sets by `benches/paper_sets.tcl` (in `make test`), which sizes every set from its response, f0, Q, C and the equal-component gain with one gm of 119.04 µS, within 0.01 % of the 119.05 µS that Tables 7 (LP and HP) and 8 imply. It does not use each set's own implied gm, because R5 = K/gm would then give back the printed R5 by construction, and the R5 comparison would test nothing. With one gm, R5 tests the K that illquad finds from Q, and a set whose implied gm differs shows up as an R5 error. Table 7's BP set comes out 1.26 % below its printed R5, inside the check's 2 %, and R comes out 0.10 % to 0.11 % above the printed value in every set that is sized (`tclsh benches/paper_sets.tcl`). illquad refuses the Q0 = 10 and Q0 = 50 sets, because K = 4.859 and 4.972, raised by the vdba block's rise of k at ss_cold and by its greatest mismatch sample, reach the stability limit of 5 (`illquad:miss:paper_set_table9_2` and `illquad:miss:paper_set_table9_3` on `signoff/pending`). Before the mismatch was counted, the Q0 = 10 set was sized with R5 1.58 % above its printed value.

## Labelling slips

| Where | Printed | Table 2 gives |
|---|---|---|
| Table 7, LP | C4 = C5 | C3 = C4 (there is no C5) |
| Table 7, BP | C2 = C4 | C2 = C3 |
| Tables 8 and 9, every row | R1 = R2 = R3 and C3 = C4 | R1 = R3 = R4 and C2 = C3, because Y2 of the BP response is a capacitor |
