# Noise study of the VDBA transconductor

The transconductor of the `vdba` block must meet 26 nV/√Hz at its input at 1 MHz at every corner (row `noise` of the vdba specification), and the design's own budget is 20 nV/√Hz (stretch row `noise_budget`), the block's part of the low-pass noise row of 200 µVrms, whose rest goes to the TIA, R5, R1, R2 and the level shift. This page records each attempt at the output topology and its sizing, with the run that made every figure. The figures come from the project's own benches: `benches/gm.sp` (the signed bench), `benches/gm_shares.sp` (each device's share of the output noise at 1 MHz, summed by `benches/noise_shares.tcl`) and `benches/check.sp` (branch currents and headroom over the 0.4 Vpp swing).

## Attempt 1: folded cascode with degenerated top sources

### Circuit

The input pair is nfet_01v8, L = 1 µm, two devices a side in a cross-quad, with two res_high_po units (5.76 kΩ at tt) between the sources and one nfet sink (W = 24 µm, L = 2 µm) under each source. Each pair drain is fed by a pfet top source (W = 48 µm, L = 1 µm) with one resistor unit to VDD, and folds through a pfet cascode (W = 24 µm, L = 0.75 µm, gate on VSS) into z on side p and into a degenerated nfet mirror (W = 20 µm, L = 2 µm, one unit in each source) on side n. The cascode gates sit on VSS because the cascode's own Vsg holds the fold nodes high enough at every corner, which leaves 26 mV or more of Vds margin on every top source and cascode. Every current is a multiple of the constant-gm reference's unit: 12 units in each sink and 24 in each top source, so 12 units fold. The current-mirror OTA was rejected before this attempt. Its pfet diode loads must be short (L = 0.15 µm) for the pair to stay in saturation at the top of the swing, and with such loads and mirrors k moved from 1.32 (ss −40 C) to 1.78 (ff 125 C) in the probe `study/mirror_ota/mirror_ota.sp` (`bash study/mirror_ota/run.sh`, the kit's combined models).

The sizes of attempt 1 are kept in `study/attempt1/` and in the history of `xschem/vdba.params`.

| Figure | Value | Run |
|---|---|---|
| x = (gm + gmbs)·Rd/2 | 1.56 (ff_hot) to 1.88 (ss_cold) | check deck of `bash study/run_attempt.sh 1` |
| Gm at tt | 181.9 µS | gm bench of `bash study/run_attempt.sh 1` |
| Pair gm/ID at tt | 13.0 | check deck of `bash study/run_attempt.sh 1` |

### Noise

Input-referred noise on the schematic, from `bash study/run_attempt.sh 1` (see below), which runs `signoff sim signoff/vdba.toml gm --schematic` on the attempt's files:

| Corner | 1 MHz (nV/√Hz) | 10 MHz (nV/√Hz) | 1 kHz to 10 MHz (µVrms) |
|---|---|---|---|
| tt | 43.2 | 36.7 | 130.1 |
| tt_cold | 38.8 | 31.6 | 115.4 |
| tt_hot | 49.4 | 43.9 | 150.8 |
| ss_cold | 40.5 | 33.5 | 121.0 |
| ss_hot | 51.7 | 46.5 | 158.5 |
| ff_cold | 37.0 | 29.4 | 109.3 |
| ff_hot | 46.8 | 40.9 | 142.1 |

Share of the output noise power at 1 MHz, from the shares bench of the same script at tt and tt_hot:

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

THD of the z current at 100 kHz with 0.4 Vpp at VP, harmonics 2 to 9, supply current and k, same run:

| Corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| THD (dB) | −45.8 | −41.8 | −50.8 | −42.5 | −51.3 | −41.5 | −50.6 |
| Supply (µA) | 151.1 | 129.0 | 180.3 | 118.3 | 163.9 | 145.8 | 205.6 |
| k | 1.572 | 1.601 | 1.551 | 1.634 | 1.583 | 1.564 | 1.513 |

The supply current at ff 125 C is 205.6 µA against the 220 µA of the binding row. In 40 mismatch samples at tt, k lies between 1.521 and 1.632.

Least current of each branch over the swing, as a fraction of its bias, and least Vds − Vdsat, from the check deck of the same script. A branch must keep 0.231 of its bias to carry 1.3 times its peak signal current.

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

The pair sources stay at 0.244 V or more at ss −40 C with VP 0.2 V below the core level, against the 0.2 V that the sinks need for their Vds.

### Verdict

Attempt 1 meets k, THD, supply and phase on the schematic and misses the noise row by a factor of 1.4 to 2. The sinks carry a third of the noise power.

## How the attempts are run

Each attempt is a folder `study/attemptN/` with its `vdba.params`, its `vdba_gm.cell.tcl`, its check deck and its shares deck. An attempt takes the files of the attempt that its file `base` names first, and then its own, as its README says. Attempt 5 keeps its hand-written sizes in `study/attempt5/`, and the project lays out attempt 5 as illquad sized it from its gm/ID tables (pair W = 17 µm, follower W = 21 µm, see Sizing the vdba block from gm/ID tables); attempt 3, which was laid out before it, keeps all its files in `study/attempt3/`. You run one with

    bash study/run_attempt.sh N

which copies the project into `build/study/attemptN/`, puts the attempt's files in place, exports the netlists and runs the gm bench at every corner and in 40 samples, the check deck at every corner and the noise shares at tt, tt_hot and ss_hot, all on the schematic. For the follower-held mirror it also runs the loop-gain probe at every corner and the noise model at tt. The figures of every attempt come from that script, run at commit 0c191a5; the start-up of every attempt is the project's diode start-up. Groups that carry less than 0.05 % are left out of the share tables.

## Attempt 2: one common tail in place of the two sinks

Rd is split into two units, one from each source to a tail node t, and one sink of 24 units (W = 48 µm, L = 2 µm) takes both currents from t. A noise current of the tail divides equally into both sides, so it is common mode and does not reach z, while the two separate sinks of attempt 1 each passed x/(1 + x) of their noise to z. The differential degeneration is unchanged. The tail's Vds margin is the price, because t sits one unit's drop below the sources.

| Corner | k | 1 MHz (nV/√Hz) | 10 MHz (nV/√Hz) | 1 kHz to 10 MHz (µVrms) | THD (dB) | Supply (µA) | Phase (deg) |
|---|---|---|---|---|---|---|---|
| tt | 1.556 | 35.2 | 30.5 | 106.7 | −44.0 | 151.1 | −0.74 |
| tt_cold | 1.586 | 31.2 | 26.0 | 93.5 | −41.2 | 129.0 | −0.73 |
| tt_hot | 1.530 | 40.7 | 36.8 | 125.0 | −45.0 | 180.3 | −0.76 |
| ss_cold | 1.618 | 31.9 | 27.2 | 96.5 | −41.6 | 118.3 | −0.79 |
| ss_hot | 1.561 | 41.9 | 38.6 | 129.6 | −44.6 | 163.9 | −0.82 |
| ff_cold | 1.550 | 30.3 | 24.6 | 90.1 | −40.9 | 145.8 | −0.66 |
| ff_hot | 1.493 | 39.3 | 34.7 | 119.7 | −45.0 | 205.5 | −0.69 |

k in 40 mismatch samples at tt: 1.507 to 1.617, sigma 0.025.

| Group | tt 27 C (%) | tt 125 C (%) |
|---|---|---|
| Input pair | 39.2 | 35.7 |
| Degeneration | 11.0 | 11.6 |
| nfet mirror | 21.3 | 22.3 |
| Mirror resistors | 9.4 | 10.0 |
| Top sources | 5.2 | 5.7 |
| Top-source resistors | 13.4 | 14.2 |
| Top-source bias | 0.2 | 0.2 |

| Device | ss_cold ratio | ss_cold margin (mV) | ff_hot ratio | ff_hot margin (mV) |
|---|---|---|---|---|
| XM1A | 0.443 | 636 | 0.582 | 349 |
| XM2A | 0.461 | 813 | 0.629 | 526 |
| XMK | 0.984 | 91 | 0.963 | 8 |
| XMT1 | 0.998 | 98 | 0.997 | 60 |
| XMT2 | 0.998 | 99 | 0.997 | 63 |
| XMC1 | 0.246 | 297 | 0.551 | 48 |
| XMC2 | 0.297 | 286 | 0.617 | 23 |
| XMM1 | 0.297 | 613 | 0.617 | 476 |
| XMM2 | 0.300 | 643 | 0.619 | 481 |

Least voltages at ss_cold over the swing: pair source s1 0.245 V, tail node t 0.202 V.

The tail's share falls below 0.05 %, and the noise at 1 MHz falls by 16 % to 21 % at every corner. k at ff_hot (1.493) and in the mismatch run (1.492) falls just below the window, and the tail keeps only 8 mV of Vds margin at ff_hot. The pair now carries 39 % of the noise, and 72 % of the pair's own noise power at 1 MHz at tt is flicker noise.

## Attempt 3: a longer pair, a shorter mirror

The pair devices go from W = 7.75 µm, L = 1 µm to W = 12.4 µm, L = 1.5 µm, 2.4 times the gate area against flicker noise, at a slightly higher W/L that centres k. The mirror goes from L = 2 µm to L = 1.5 µm at the same W, which removes 0.15 degree of lag at f0 that the larger pair and its wiring add. The top sources (W = 64 µm) and the cascodes (W = 32 µm) are wider than in attempt 2 at the same L and current, for more Vds margin, because at the crossing of ff 125 C with VDD = 1.71 V the top sources of attempt 2's width leave saturation and k falls to 1.495 on the schematic. Everything else is attempt 2.

| Corner | k | 1 MHz (nV/√Hz) | 10 MHz (nV/√Hz) | 1 kHz to 10 MHz (µVrms) | THD (dB) | Supply (µA) | Phase (deg) |
|---|---|---|---|---|---|---|---|
| tt | 1.595 | 32.3 | 29.0 | 98.9 | −44.3 | 152.4 | −0.72 |
| tt_cold | 1.618 | 28.4 | 24.7 | 86.1 | −41.6 | 130.4 | −0.71 |
| tt_hot | 1.569 | 38.1 | 35.1 | 117.6 | −45.9 | 181.8 | −0.74 |
| ss_cold | 1.651 | 29.2 | 25.8 | 88.9 | −42.0 | 119.6 | −0.77 |
| ss_hot | 1.600 | 39.3 | 36.7 | 121.9 | −45.6 | 165.1 | −0.80 |
| ff_cold | 1.581 | 27.5 | 23.5 | 82.8 | −41.3 | 147.6 | −0.64 |
| ff_hot | 1.532 | 36.6 | 33.3 | 112.5 | −46.0 | 207.6 | −0.67 |

k in 40 mismatch samples at tt: 1.544 to 1.660, sigma 0.026.

| Group | tt 27 C (%) | tt 125 C (%) |
|---|---|---|
| Input pair | 26.3 | 25.3 |
| Degeneration | 13.1 | 13.2 |
| nfet mirror | 27.1 | 26.7 |
| Mirror resistors | 11.5 | 12.0 |
| Top sources | 5.4 | 5.7 |
| Top-source resistors | 16.3 | 16.8 |
| Top-source bias | 0.1 | 0.1 |

| Device | ss_cold ratio | ss_cold margin (mV) | ff_hot ratio | ff_hot margin (mV) |
|---|---|---|---|---|
| XM1A | 0.435 | 614 | 0.586 | 307 |
| XM2A | 0.452 | 788 | 0.620 | 480 |
| XMK | 0.986 | 107 | 0.973 | 29 |
| XMT1 | 0.999 | 131 | 0.999 | 118 |
| XMT2 | 0.999 | 131 | 0.999 | 121 |
| XMC1 | 0.250 | 297 | 0.551 | 50 |
| XMC2 | 0.295 | 298 | 0.602 | 47 |
| XMM1 | 0.295 | 613 | 0.602 | 483 |
| XMM2 | 0.299 | 655 | 0.604 | 509 |

Least voltages at ss_cold over the swing: pair source s1 0.260 V, tail node t 0.218 V.

Flicker noise falls from 72 % to 51 % of the pair's own noise power at 1 MHz at tt. Every row but noise is met on the schematic, the tail keeps 29 mV at ff_hot, and every branch keeps at least 0.250 of its bias, more than the 0.231 of the design rule. This is the best of the folded cascodes, and it was laid out and signed off until attempt 5 replaced it. After extraction it gave 27.4 nV/√Hz (ff_cold) to 39.5 nV/√Hz (ss_hot), from `signoff run signoff/vdba.toml` at commit f923a4c.

## Attempt 4: the pair in a deep n-well with its bodies on its sources

With the bodies tied to their sources the pair has no body effect, so gmbs no longer adds to x and the pair's Vgs falls. To keep k in its window the pair is made smaller (W = 7 µm, L = 1.5 µm), because Gm is fixed by K and R5. Everything else is attempt 3. The run models the deep n-well only as the bodies' connection, without the well's capacitance.

| Corner | k | 1 MHz (nV/√Hz) | 10 MHz (nV/√Hz) | 1 kHz to 10 MHz (µVrms) | THD (dB) | Supply (µA) | Phase (deg) |
|---|---|---|---|---|---|---|---|
| tt | 1.589 | 34.5 | 29.5 | 104.0 | −45.1 | 152.4 | −0.69 |
| tt_cold | 1.627 | 30.4 | 25.0 | 90.6 | −41.6 | 130.4 | −0.68 |
| tt_hot | 1.551 | 40.3 | 35.9 | 123.0 | −47.7 | 181.8 | −0.71 |
| ss_cold | 1.673 | 30.9 | 25.9 | 92.7 | −42.1 | 119.6 | −0.74 |
| ss_hot | 1.595 | 41.2 | 37.1 | 126.4 | −47.6 | 165.1 | −0.78 |
| ff_cold | 1.574 | 29.7 | 23.9 | 88.1 | −41.5 | 147.6 | −0.62 |
| ff_hot | 1.498 | 39.2 | 34.3 | 119.0 | −47.9 | 207.6 | −0.64 |

k in 40 mismatch samples at tt: 1.532 to 1.655, sigma 0.026.

| Group | tt 27 C (%) | tt 125 C (%) |
|---|---|---|
| Input pair | 38.1 | 35.5 |
| Degeneration | 8.1 | 8.3 |
| nfet mirror | 24.0 | 24.4 |
| Mirror resistors | 10.2 | 10.9 |
| Top sources | 4.8 | 5.2 |
| Top-source resistors | 14.4 | 15.3 |
| Top-source bias | 0.1 | 0.1 |

| Device | ss_cold ratio | ss_cold margin (mV) | ff_hot ratio | ff_hot margin (mV) |
|---|---|---|---|---|
| XM1A | 0.430 | 527 | 0.595 | 219 |
| XM2A | 0.452 | 731 | 0.633 | 421 |
| XMK | 0.986 | 130 | 0.974 | 39 |
| XMT1 | 0.999 | 131 | 0.999 | 119 |
| XMT2 | 0.999 | 132 | 0.999 | 122 |
| XMC1 | 0.239 | 296 | 0.561 | 50 |
| XMC2 | 0.279 | 298 | 0.606 | 51 |
| XMM1 | 0.279 | 611 | 0.606 | 483 |
| XMM2 | 0.283 | 655 | 0.609 | 513 |

Least voltages at ss_cold over the swing: pair source s1 0.283 V, tail node t 0.241 V.

The sources and the tail sit 0.02 V higher at ss_cold and the tail's margin grows to 39 mV at ff_hot, but the noise is 5 % to 8 % above attempt 3, because Gm and so the output devices' contributions are the same, and the smaller pair has more flicker noise. k spreads wider over the corners (1.498 to 1.673) and leaves the window at ff_hot. The deep n-well buys headroom, not noise, and it is not laid out.

## Trials that failed a row

Two more changes were run from attempt 2 on the schematic, with `/tmp` copies of the attempt folder and the same benches. They are recorded here because they bound the levers, and their folders were not kept.

| Change | Noise at ss_hot (nV/√Hz) | What failed |
|---|---|---|
| Top sources degenerated by two units (0.28 V at tt) instead of one, with cascodes of W = 48 µm, L = 0.5 µm to make room | 39.4 | XMC1 leaves saturation at ff_hot (−15 mV) and keeps only 0.145 of its bias at ss_cold, k falls to 1.494 |
| nfet mirror of W = 40 µm with two units of degeneration | 38.8 | phase of Gm at f0 reaches −1.45 degree at ss_hot |

## Floor of attempt 3

The noise contributions of ngspice's .noise are uncorrelated, so the noise that remains when a group is made noiseless is the total times the square root of one less the group's share. From the shares of attempt 3 (`bash study/run_attempt.sh 3`):

| Group made noiseless | Share at ss_hot (%) | Remaining at tt (nV/√Hz) | Remaining at tt_hot (nV/√Hz) | Remaining at ss_hot (nV/√Hz) |
|---|---|---|---|---|
| None | 0 | 32.3 | 38.1 | 39.3 |
| Input pair | 24.4 | 27.8 | 32.9 | 34.2 |
| Degeneration | 13.9 | 30.2 | 35.5 | 36.5 |
| Tail and bias | 0.2 | 32.3 | 38.1 | 39.3 |
| nfet mirror and its resistors | 38.2 | 25.3 | 29.8 | 30.9 |
| Top sources and their resistors | 23.0 | 28.6 | 33.5 | 34.5 |
| Cascodes | 0.0 | 32.3 | 38.1 | 39.3 |

The output devices (mirror and top sources with their resistors) stop further progress. Made noiseless together they would leave 24.5 nV/√Hz at ss_hot, the pair's and the degeneration's own, which would meet the row with little to spare. Their noise power is about 4kT·I/V for each, where V is the voltage across its degeneration. The mirror's V is capped near 0.1 V because its diode must sit near z, and the top sources' V is capped near 0.14 V because the cascode gates on VSS put the fold nodes highest at the cold corners, where the top sources keep under 100 mV of margin. Raising either V needs a bias that tracks the corners: a cascode gate bias that holds the fold nodes near 1.1 V at every corner would let the top sources drop 0.35 V, and a weak-inversion mirror with a lower Vgs would let the mirror drop 0.3 V. Each roughly halves its group's noise power, at the cost of a bias branch and of lag at node c2. Raising Gm instead lowers every contribution, but every branch must carry 1.3 times its peak of Gm·0.1 V, so the currents scale with Gm and the noise power falls only as 1/Gm. The block already draws 208 µA of its 220 µA at ff_hot, which leaves room for about 6 % more Gm and 3 % less noise. A tracking cascode bias needs a branch of its own of about four units, 16 µA at ff_hot, which the supply row does not leave either unless the fold current shrinks, and the fold current is only 3 % above the 1.3 times of the design rule at ss_cold.

## Attempt 5: an nfet pair with a follower-held pfet mirror

### Circuit

The floor of attempt 3 shows four load devices in the way, so attempt 5 takes a topology with two. The nfet pair (W = 18 µm, L = 2 µm, a cross-quad) is degenerated by one resistor unit from each source into one common tail (W = 480 µm, L = 1 µm), as in attempt 3. VP drives the devices whose drains are z, and VN those whose drains are node a. A pfet mirror (W = 160 µm, L = 0.5 µm, each degenerated by two units and each in an n-well of its own with its body on its source) copies the current of node a into z. An nfet source follower (W = 20 µm, L = 0.5 µm) from a drives the mirror gates g, biased by a sink of two reference units, so a sits one nfet Vgs above g and the VN side stays in saturation. The pair sits in a deep n-well with its bodies on the tail node t, a MiM capacitor of 20 µm × 20 µm across the follower compensates the mirror loop, and the tail's gate is filtered from BN by 24 units and a 20 µm × 20 µm nfet capacitor. The resistor unit is res_high_po, 1.41 µm by 7.6 µm (2.03 kΩ at tt), and R5 is three units. The block is sized at V_CORE = vdd/2 + 0.3 V, which is 1.2 V at 1.8 V and 1.155 V at 1.71 V.

The sizing went through the eight steps below. Each was run with the same benches on a copy of the project in `/tmp`, on the schematic except where the row names extraction, and the copies were not kept.

| Step | What it showed |
|---|---|
| First sizing: tail and BN diode at L = 2 µm, mirror of W = 100 µm with three units, bodies on VSS | THD −43.0 dB at ss_cold and −41.8 dB at ss −40 C, 1.71 V; at the crossings the tail keeps 7 mV of Vds margin (ff 125 C, 1.71 V) and the follower sink −7 mV (ss −40 C, 1.71 V) |
| Mirror of W = 160 µm with two units | the mirror gate rises, the follower sink keeps its margin, THD −43.2 dB at ss_cold, noise 23.2 nV/√Hz at ss_hot |
| Tail and BN diode at L = 1 µm | the tail's margin at ff 125 C, 1.71 V grows to 29 mV, THD −43.4 dB at ss_cold and −42.7 dB at ss −40 C, 1.71 V |
| The cold THD taken apart | driven differentially the pair gives a second harmonic of −59 dB, against −46 dB driven from VP alone, and Gm rises by 0.76 % for 0.1 V of common mode, the body effect of the moving sources |
| Bodies on t in a deep n-well | THD −45.5 dB at ss_cold and −44.8 dB at ss −40 C, 1.71 V |
| Mirror loop without compensation | phase margin 18° to 25°, path ratio 5.8 dB to 9.5 dB |
| MiM of 12, 16 and 20 µm square across the follower | margin 62° to 64°, 66° to 68° and 68° to 69°, phase of Gm at 1.59 MHz −0.40°, −0.47° and −0.55° at worst; 20 µm was kept, because the layout's 32 fF from a to g took the 16 µm cap to 1.005 dB of path ratio after extraction |
| Resistor unit of 1.41 µm by 7.6 µm in place of 0.69 µm by 3.2 µm, the same value | sigma of k in 40 samples after extraction falls from 0.034 to 0.016, and 300 samples no longer reach below 1.50 |

### Noise, THD, supply and phase

From `bash study/run_attempt.sh 5`, on the schematic:

| Corner | k | 1 MHz (nV/√Hz) | 10 MHz (nV/√Hz) | 1 kHz to 10 MHz (µVrms) | THD (dB) | Supply (µA) | Phase (deg) |
|---|---|---|---|---|---|---|---|
| tt | 1.590 | 19.2 | 18.2 | 59.8 | −49.7 | 149.2 | −0.47 |
| tt_cold | 1.600 | 16.8 | 15.6 | 51.9 | −45.7 | 122.1 | −0.46 |
| tt_hot | 1.573 | 22.7 | 22.0 | 71.3 | −48.9 | 186.3 | −0.48 |
| ss_cold | 1.626 | 17.4 | 16.6 | 54.3 | −45.4 | 109.0 | −0.54 |
| ss_hot | 1.605 | 23.6 | 23.4 | 74.6 | −50.3 | 165.7 | −0.56 |
| ff_cold | 1.568 | 16.1 | 14.6 | 49.4 | −46.2 | 141.4 | −0.39 |
| ff_hot | 1.533 | 21.8 | 20.6 | 67.7 | −47.2 | 216.4 | −0.41 |

k in 40 mismatch samples at tt: 1.550 to 1.624, sigma 0.018.

Share of the output noise power at 1 MHz by group, same run:

| Group | tt 27 C (%) | tt 125 C (%) | ss 125 C (%) |
|---|---|---|---|
| Input pair | 46.1 | 44.7 | 43.2 |
| Degeneration | 27.4 | 27.4 | 28.8 |
| Mirror resistors | 21.0 | 21.7 | 22.1 |
| Mirror devices | 4.3 | 4.3 | 4.2 |
| Follower and its sink | 0.2 | 0.2 | 0.3 |
| Reference | 0.7 | 1.0 | 1.0 |

The tail and its gate filter carry less than 0.05 %.

Least current of each branch over the swing, as a fraction of its bias, and least Vds − Vdsat, from the check deck of the same run:

| Device | Branch | ss_cold ratio | ss_cold margin (mV) | ff_hot ratio | ff_hot margin (mV) |
|---|---|---|---|---|---|
| XM1A | pair, side p, drain z | 0.499 | 177 | 0.695 | 30 |
| XM2A | pair, side n, drain a | 0.538 | 480 | 0.739 | 391 |
| XMK | tail | 0.980 | 182 | 0.977 | 83 |
| XMP1 | mirror, input side | 0.538 | 313 | 0.739 | 78 |
| XMP2 | mirror, into z | 0.543 | 493 | 0.745 | 305 |
| XMF | follower | 0.978 | 1191 | 0.988 | 1028 |
| XMFS | follower sink | 0.978 | 268 | 0.988 | 374 |

Least voltages at ss_cold over the swing: pair source s1 0.285 V, tail node t 0.229 V. At ss_cold node a sits at 1.151 V and the mirror gate at 0.437 V. XM1A's margin at ff_hot is the thinnest, because its drain is held at 0.9 V while its source rises with VP to the top of the swing.

Loop gain of the mirror by Tian's method at g, same run:

| Corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | 34.9 | 36.6 | 29.9 | 36.9 | 30.3 | 36.3 | 29.4 |
| Unity gain (MHz) | 13.1 | 13.0 | 12.6 | 10.3 | 10.0 | 16.9 | 16.4 |
| Phase margin (deg) | 68.5 | 69.1 | 69.1 | 69.4 | 69.3 | 68.7 | 68.7 |

### After extraction

With its hand sizes, `signoff run signoff/vdba.toml` gave 16.1 nV/√Hz (ff_cold) to 23.6 nV/√Hz (ss_hot) at 1 MHz at commit 916464a. The block signed off today carries the sizes that illquad writes (pair W = 17 µm, follower W = 21 µm), and the same run ends in SIGNOFF PASS with these figures (the datasheet, vdba: transconductor and constant-gm reference, section Results):

| Corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Noise at 1 MHz (nV/√Hz) | 19.5 | 17.1 | 23.0 | 17.7 | 23.9 | 16.4 | 22.1 |

The noise row of 26 nV/√Hz is met at every corner and at the four crossings of `make crossings`. The budget of 20 nV/√Hz is missed at the three 125 C corners, by 15 % at tt_hot, 19.5 % at ss_hot and 10.5 % at ff_hot.

## Noise model

Each group's input-referred noise power follows from its current, the drop across its degeneration and Gm (`benches/noise_model.tcl`):

| Group | Input-referred power |
|---|---|
| Input pair | 2·γ·4kT/gm of one side, with gm = Gm·(1 + x) |
| Degeneration | 2·4kT·(V_d/I)·(1 + gmbs/gm)², V_d the drop across one half at the side current I |
| Mirror resistors | 2·4kT·(I/V_m)·(x_m/(1 + x_m))²/Gm², V_m the drop across one mirror's resistors, x_m = gm·V_m/I of the pfet |
| Mirror devices | 2·4kT·gm/(1 + x_m)²/Gm² of one pfet |

γ of the pair is the drain noise of one pair device at its own bias over 4kT·gm at 1 MHz, from `.noise` of a single device that the model runs at the voltages of the shares bench. It is 3.87 at tt, because the kit's model gives the device about 2.3 times 4kT·gm of white noise and flicker noise of about 40 % of its noise power at 1 MHz. The mirror devices take γ = 1. At tt, from the same run:

| Group | Predicted (%) | .noise (%) | Difference |
|---|---|---|---|
| Input pair | 45.2 | 46.1 | −1.8 % |
| Degeneration | 27.0 | 27.4 | −1.2 % |
| Mirror resistors | 21.4 | 21.0 | +1.9 % |
| Mirror devices | 4.9 | 4.3 | +13.5 % |

The model holds the pair and the mirror resistors to 25 % of their .noise shares at tt in `make test`, and its own tests (`tests/test_noise_model.tcl`) give it a case 0.1 % past the tolerance on each side and a garbled input, which must fail.

## Floor of attempt 5

As for attempt 3, the noise that remains when a group is made noiseless, from the shares of `bash study/run_attempt.sh 5`:

| Group made noiseless | Share at ss_hot (%) | Remaining at tt (nV/√Hz) | Remaining at tt_hot (nV/√Hz) | Remaining at ss_hot (nV/√Hz) |
|---|---|---|---|---|
| None | 0 | 19.2 | 22.7 | 23.6 |
| Input pair | 43.2 | 14.1 | 16.9 | 17.8 |
| Degeneration | 28.8 | 16.4 | 19.4 | 19.9 |
| Mirror resistors | 22.1 | 17.1 | 20.1 | 20.8 |
| Mirror devices | 4.2 | 18.8 | 22.2 | 23.1 |
| Follower, tail and reference | 1.3 | 19.2 | 22.6 | 23.5 |

The pair and its degeneration now carry 72 % of the noise power at ss_hot, so the block is close to what a degenerated pair of this Gm allows. For the block signed off today, 23.9 nV/√Hz at ss_hot after extraction, the budget of 20 nV/√Hz would need about 30 % less noise power: more Gm (the supply row leaves no room, see the datasheet's section Supply and Gm), a pair of more area against its flicker noise, or more drop across the mirror resistors, which the mirror gate's headroom at ff_hot limits.

## Hand check of the figures

The share of one degeneration half is checked against a hand figure in `tests/test_measurements.tcl`. A noise voltage e = √(4kTR) in series with one half drives the loop current e/(Rd + 2/(gm + gmbs)) through both sources, and z takes twice it, so referred to the input it is e·(gm + gmbs)/gm with gm and gmbs of one side. For attempt 5 at tt this gives 7.07 nV/√Hz, and .noise gives 7.12 nV/√Hz for XRDP1, 0.7 % apart (`make test`).

## Where the study stands

Attempt 5, the follower-held mirror, meets the noise row of 26 nV/√Hz after extraction at every corner (23.6 nV/√Hz at ss_hot with its hand sizes, 23.9 nV/√Hz with illquad's, in the datasheet's Results) and at the crossings, so the row is off the pending list and no out_of_reach is asked for. The budget of 20 nV/√Hz, a stretch row, is missed at the three 125 C corners, by up to 20 % (23.9 nV/√Hz at ss_hot after extraction), and the floor above shows what would be left to try. The folded cascode of attempts 1 to 4 missed the row by 52 %, and its saved attempts still run with `bash study/run_attempt.sh N`.
