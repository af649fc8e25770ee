# Noise study of the VDBA transconductor

The transconductor of the `vdba` block must meet 26 nV/√Hz at its input at 1 MHz at every corner (row `noise` of the vdba specification), and the design budget is 20 nV/√Hz (row `noise_budget`). This page records each attempt at the output topology and its sizing, with the run that made every figure. The figures come from the project's own benches: `benches/gm.sp` (the signed bench), `benches/gm_shares.sp` (each device's share of the output noise at 1 MHz, summed by `benches/noise_shares.tcl`) and `benches/check.sp` (branch currents and headroom over the 0.4 Vpp swing).

## Attempt 1: folded cascode with degenerated top sources

### Circuit

The input pair is nfet_01v8, L = 1 µm, two devices a side in a cross-quad, with two res_high_po units (5.76 kΩ at tt) between the sources and one nfet sink (W = 24 µm, L = 2 µm) under each source. Each pair drain is fed by a pfet top source (W = 48 µm, L = 1 µm) with one resistor unit to VDD, and folds through a pfet cascode (W = 24 µm, L = 0.75 µm, gate on VSS) into z on side p and into a degenerated nfet mirror (W = 20 µm, L = 2 µm, one unit in each source) on side n. The cascode gates sit on VSS because the cascode's own Vsg holds the fold nodes between 1.1 V and 1.35 V over the corners, which leaves 64 mV or more of Vds margin on every top source and cascode. Every current is a multiple of the constant-gm reference's unit: 12 units in each sink and 24 in each top source, so 12 units fold. The current-mirror OTA was rejected before this attempt because its pfet diode loads put the pair drains at 0.68 V at ss −40 C, which pushes the pair into triode at the top of the swing, and its short-channel mirrors moved K by 35 % over the corners in a schematic run.

The sizes are in `xschem/vdba.params`.

| Figure | Value | Run |
|---|---|---|
| x = (gm + gmbs)·Rd/2 | 1.67 (ff_cold) to 1.88 (ss_cold) | check deck, `signoff sim signoff/vdba_check.toml check --schematic` |
| Gm at tt | 181.9 µS | `signoff sim signoff/vdba.toml gm --schematic` |
| Pair gm/ID at tt | 13.0 | check deck |

### Noise

Input-referred noise on the schematic, `signoff sim signoff/vdba.toml gm --schematic`:

| Corner | 1 MHz (nV/√Hz) | 10 MHz (nV/√Hz) | 1 kHz to 10 MHz (µVrms) |
|---|---|---|---|
| tt | 43.2 | 36.7 | 130.1 |
| tt_cold | 38.8 | 31.6 | 115.4 |
| tt_hot | 49.4 | 43.9 | 150.8 |
| ss_cold | 40.5 | 33.5 | 121.0 |
| ss_hot | 51.7 | 46.5 | 158.5 |
| ff_cold | 37.0 | 29.4 | 109.3 |
| ff_hot | 46.8 | 40.9 | 142.1 |

Share of the output noise power at 1 MHz, `signoff sim signoff/vdba_check.toml shares --schematic --corner tt` and `--corner tt_hot`:

| Group | Devices | tt 27 C (%) | tt 125 C (%) |
|---|---|---|---|
| Sinks | XMK1, XMK2 | 34.7 | 33.5 |
| Input pair | XM1A, XM1B, XM2A, XM2B | 26.0 | 24.2 |
| nfet mirror | XMM1, XMM2 | 13.8 | 14.7 |
| Top-source resistors | XRTP1, XRTN1 | 8.7 | 9.4 |
| Degeneration | XRD1, XRD2 | 7.1 | 7.6 |
| Mirror resistors | XRMP1, XRMN1 | 6.0 | 6.5 |
| Top sources | XMT1, XMT2 | 3.4 | 3.8 |
| Top-source bias | XMB1 | 0.1 | 0.1 |

The sinks set the floor of this attempt. They carry 12 units each with 80 mV to 240 mV of Vds margin, and with x near 1.8 the pair passes x/(1 + x) of a sink's noise current to the output. The reference, its bias line and the start-up add less than 0.05 % each.

### THD, supply and headroom

THD of the z current at 100 kHz with 0.4 Vpp at VP, harmonics 2 to 9, same run:

| Corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| THD (dB) | −45.8 | −41.8 | −50.8 | −42.5 | −51.3 | −41.5 | −50.6 |
| Supply (µA) | 151.3 | 129.1 | 180.8 | 118.4 | 164.3 | 145.9 | 206.1 |

The supply current at ff 125 C is 206.1 µA against the 220 µA of the binding row.

Least current of each branch over the swing, as a fraction of its bias, and least Vds − Vdsat, from the check deck (`signoff sim signoff/vdba_check.toml check --schematic`). A branch must keep 0.231 of its bias to carry 1.3 times its peak signal current.

| Device | Branch | ss_cold ratio | ss_cold margin (mV) | ff_hot ratio | ff_hot margin (mV) |
|---|---|---|---|---|---|
| XM1A, XM1B | pair, side p | 0.447 | 633 | 0.606 | 346 |
| XM2A, XM2B | pair, side n | 0.460 | 808 | 0.625 | 517 |
| XMK1 | sink, side p | 0.981 | 133 | 0.979 | 79 |
| XMK2 | sink, side n | 0.997 | 238 | 0.997 | 178 |
| XMT1, XMT2 | top sources | 0.998 | 98 | 0.997 | 64 |
| XMC1 | cascode into z | 0.232 | 296 | 0.545 | 48 |
| XMC2 | cascode into the mirror | 0.269 | 287 | 0.569 | 26 |
| XMM1 | mirror diode | 0.269 | 610 | 0.569 | 473 |
| XMM2 | mirror output | 0.272 | 644 | 0.571 | 483 |

The pair sources stay at 0.244 V or more at ss −40 C with VP 0.2 V below the core level, against the 0.2 V of the headroom table.

### Verdict

Attempt 1 meets k, THD, supply and phase on the schematic and misses the noise row by a factor of 1.4 to 2. Its figures after extraction are in `doc/vdba.md`. The next attempts are the subject of the noise study issue.
