# Benches of the low-pass block

The benches of `signoff/biquad_lp.toml` hold the `biquad_lp` cell (pins VIN VOUT VCM VDD VSS) in the same environment: VDD from {vdd}, VCM from an ideal source at vdd/2, VIN at VCM from an ideal source and VOUT loaded with 2 pF. None sets a temperature or a seed. They read the top-level nets and their own sources only, so they run on the schematic and on the extracted netlist alike. The exception is the power-up bench, which reads node b (as `xdut.b`) because its row is defined there. You run one with

    signoff sim signoff/biquad_lp.toml NAME --schematic --corner tt --samples 0

| Bench | Files | What it does | Figures |
|---|---|---|---|
| ac | `benches/lp_ac.tcl` with `benches/lp_ac.sp` | AC sweep of VOUT/VIN from 1 kHz to 100 MHz, 100 points a decade, and the RC reference of that run's R1, R2, C3 and C4 | f0_ratio, q, gain_db, and f0_mhz, rc_mhz, r1_ohm, r2_ohm, c3_pf, c4_pf for reference |
| thd | `benches/lp_thd.sp`, `benches/thd.tcl` | 0.4 Vpp at 100 kHz at VIN, 13 periods with 50 ns steps, of which the last ten are kept, harmonics 2 to 9 | thd_db |
| noise | `benches/lp_noise.sp` | .noise at VOUT from 1 kHz to 10 MHz, and the gain at 1 kHz | noise_uvrms, dr_db |
| op | `benches/lp_op.sp` | operating point | idd_ua, vout_v |
| psrr | `benches/lp_psrr.sp` | gain from VIN over gain from VDD at 100 kHz, VCM held | psrr_db |
| spread | `benches/lp_spread.tcl` with `benches/lp_ac.sp` | runs at tt, and runs the ac deck at every corner of `signoff/biquad_lp.limits.toml` | k_CORNER for each corner, k_spread_pct |
| startup | `benches/lp_startup.sp` | VDD ramps from 0 V in 20 µs with every node at 0 V, VCM and VIN at half of VDD, for `tstop` (5 ms) | idd_ua, vcore_v (node b), vout_v, each averaged over the last tenth of the run |

The figures are defined in the architecture, section Verification. f0 is the frequency at which the phase of VOUT/VIN first falls through −90°, and Q is |H(f0)| over |H| at 1 kHz. Both are interpolated on a log frequency axis between the two points around the crossing. The phase is unwrapped from 1 kHz, where it must lie within 45° of 0°. dr_db is the 0.4 Vpp input level times the passband gain, in rms, over noise_uvrms. K of the spread bench is |H| at 1 kHz, and k_spread_pct is the greatest less the least K over K at tt, in percent.

## RC reference

The ac bench is a command bench, because the reference needs the values of R1, R2, C3 and C4 at the corner of the run. It reads `$SIGNOFF_NETLIST`, and inside subcircuit `biquad_lp` it finds the passives by their nets:

| Passive | Devices | From | To |
|---|---|---|---|
| R1 | res_high_po units in series | VIN | a |
| R2 | res_high_po units in series | a | b |
| C3 | cap_mim_m3_1 in parallel, either plate first | b | VSS |
| C4 | cap_mim_m3_1 in parallel, either plate first | a | VOUT (or w) |

A chain of units passes only through nets that join exactly two unit ends and that are neither ports nor the named nets a, b, w, z and vn. The pieces of an "rc" extraction (a__1) count as their net. Device names do not matter, so the extracted netlist's renumbered devices are found as well. The layout must therefore label nets a and b in the top cell. A missing passive, a net with no path, a device line with the wrong number of nodes or a netlist without `biquad_lp` stops the bench with a message.

The found devices are copied into a side deck with `$SIGNOFF_HEADER`, each group driven on its own at one end with everything else at ground. R1 and R2 are read at the operating point with 1 V across them, and C3 and C4 from an AC run at 1 MHz. The bench then runs the AC deck, and f0_ratio is f0 over 1/(2π√(R1·R2·C3·C4)). Any ngspice error in either deck, or a response with no −90° crossing up to 100 MHz, stops the bench.

Note that in a mismatch sample the side deck draws its own mismatch for its copies, so the reference of a sample is not that of its own devices. No row reads f0_ratio in samples (q_mismatch and q_sigma read q).

## Spread over the corners

The spread bench runs once, at tt. It writes a header for every corner of the limits file with `illquad::lut::sweep::models` (the kit lines), the corner's vdd and every other line of signoff's header (options, seed and the project's includes). It first checks that signoff's header of tt holds exactly the kit lines that illquad writes for tt, so a change in how signoff builds a corner stops the bench. A corner of the limits file with `params`, another key, or one passive level without the other is refused, because the bench would not run it as signoff does. Each corner's K is printed as k_CORNER, so you can compare it with the ac bench's gain_db at that corner.

## Power-up

The run length is the `.param tstop` of `benches/lp_startup.sp`, and the output step is a five-thousandth of it. Keep it at several time constants of the slowest bias filter of the block (the gate-line and replica filters), because the figures are averaged over its last tenth. Raise it when a filter is made slower.

## Tests

`tclsh tests/test_lp_benches.tcl` (also run by `make test`) checks the measurement code with the inputs in `tests/cases/lp_benches/`:

- the netlist reader on an xschem netlist, on a flat extracted one with renumbered devices, split lines and net pieces, and with C4 to net w, and its refusals of a missing C3, a broken R2, a branch off R1, C4 to both VOUT and w, garbled device lines, a missing `.ends`, subcircuit or port;
- f0, Q and gain of known second-order responses, a sweep that ends 0.01 % past f0 and one that ends 0.01 % short of it, the first of two crossings, and the refusal of an inverting response, a sweep that does not start at 1 kHz, garbled and missing files and a first-order response;
- the spread with the greatest K first and last, and the corner reader and headers;
- the ac command at ss_hot on `kit_passives.spice`, a filter of kit passives around controlled sources: R1, R2, C3 and C4 against a hand calculation from the kit's sheet resistance, head resistance, temperature coefficients, area capacitance and edge growth (within 0.5 %), the −90° f0 against the pole pair of a second-order transfer function fitted to the same AC run (within 0.5 %), and the refusal of an ngspice error in either deck;
- one `signoff sim` of the ac and spread benches of `signoff/biquad_lp.toml` on the same case, where each corner's K of the spread bench must lie within 0.1 % of the ac bench's gain at that corner, and k_spread_pct within 0.1 % of the spread of those gains. `signoff sim` writes no report.json, so the gains are read from its `spec/values.csv`.
