# biquad_lp: low-pass Butterworth biquad

`biquad_lp` is the low-pass case of the single-VDBA filter of the reference paper (Single VDBA based Multifunction Filter, section 2, Table 2): R1 = R2 = R, C3 = C4 = C and K = Gm·R5 = 3 − √2, so that f0 = 1/(2πRC) = 1.59 MHz, Q = 0.7071 and the passband gain is 4.0 dB. It is drawn on the schematic with every bench of its specification. It has no layout yet, so none of its rows is signed off, and every figure below is from the schematic.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VIN | input | signal, DC level VCM, from a low-impedance source; it carries only the mismatch of the level shift's source and sink (−0.20 µA to +0.04 µA) |
| VOUT | output | the VDBA's w terminal, DC level VCM, loaded by 2 pF in every bench |
| VCM | input | mid-rail reference, 0.9 V at VDD = 1.8 V; it carries no DC current. The noise and ripple of VCM reach VOUT, and every figure on this page is with an ideal VCM, so feed it from a quiet, low-impedance reference. An undecoupled resistor divider of VDD takes the output noise over its row at ss 125 C and passes much of the ripple on VDD to VOUT (runs outside the project's benches). |
| VDD | supply | 1.8 V. The rows are judged at 1.8 V, and the crossings run at 1.71 V. Above 1.8 V the filter is not specified, and at 1.89 V and ff 125 C its Q and f0_ratio fall below their rows (a run outside the project's benches). |
| VSS | supply | 0 V, also the substrate |

## Circuit

| Instance | Cell | What it does |
|---|---|---|
| XDUT | `vdba` | the transconductor and its constant-gm reference as signed off (see [vdba: transconductor and constant-gm reference](vdba.md)); VP on node b, VN on the filtered replica vn, Z held at VCM by the TIA |
| XTIA | `tia` | the transimpedance stage: R5 (3 resistor units, 6.08 kΩ at tt) and CF from VOUT to z, a two-stage Miller opamp with an nfet pair and a class AB output that holds z at VCM, so that VOUT = VCM + Gm·R5·(Vb − Vvn) |
| XLS | `level_shift` | a flat current I_LS = (VCM/3)/R_X, 24.8 µA to 35.0 µA, from a degenerated pfet source into node a and an nfet sink at VIN, so that node b sits at VCM + VCM/3 (1.2 V at 1.8 V) at every corner |
| XREP | `vn_ref` | the replica of the core level, I_LS/8 through eight times R1 from VCM, filtered into VN |
| R1, R2 | res_high_po | 5 units each of the vdba's resistor (1.41 µm × 7.6 µm), 10.14 kΩ at tt |
| C3, C4 | cap_mim_m3_1 | 4 units each of 35.2 µm × 35.2 µm, 10.0 pF at tt |
| CL | cap_mim_m3_1 | the lead, 46.9 µm × 46.9 µm (4.4 pF at tt) from SP to SN across the vdba's degeneration |

The sizes are in `xschem/biquad_lp.params` (hand-written), `xschem/level_shift.params` (hand-written), `xschem/tia.params` (written by `bin/illquad tia`) and `xschem/vdba.params` (written by `bin/illquad params`). `make netlist` builds every schematic and netlist from its description.

### Lead

The TIA lags by 5.0° to 8.9° at 1.59 MHz and Gm by 0.4° to 0.6°, and every degree of lag at f0 costs about 2.5 % of f0_ratio, so without help f0_ratio would fall near 0.85. CL shorts the degeneration above its zero, 1/(2π·Rd·CL) near 9 MHz, which gives Gm a lead that cancels most of the lag at f0. Both the lag and the lead follow the constant-gm current and the same resistors and capacitors over the corners. One capacitor across SP and SN gives the differential lead of two capacitors of twice its value from each side to the tail, at a quarter of their area.

### Stop band

Above a few times f0 the response stops falling. Above the TIA's loop crossover (see [Sizing the vdba block from gm/ID tables](sizing.md), section The loop in the filter), node a reaches VOUT through C4, so the stop band levels off far short of a second-order roll-off. An alias band or interferer well above f0 needs a filter of its own ahead of this one. The ac bench sweeps to 100 MHz but reads no figure above f0, so no row measures the stop band.

### Level shift and n-input reference

V_X = VCM/3 comes from a res_high_po divider (80 and 40 units), whose current is returned to VCM by the replica, so that the VCM pin carries none. A pfet-pair amplifier, biased from BP, forces V_X across R_X (80 units) by driving the generator pfet's gate, and its gate line PG, filtered by 100 units and a pfet MOS capacitor of 4,800 µm² (a corner of 21 kHz to 27 kHz), drives the source (16 fingers, 4 units of degeneration) into node a and the replica. The sink at VIN copies the generator's nfet diode, 16 times, with 5 units of degeneration. Because I_LS·R1 = (VCM/3)·(R1/R_X)·16 and R1 = R_X/16, V_LS = VCM/3 does not depend on the resistor corner. The replica's VN filter (5 units and an nfet MOS capacitor of 7,200 µm², a corner of 27 kHz to 37 kHz) keeps its corner near the gate line's, because node b and the replica carry the gate line's noise alike and it cancels at the pair only below the VN corner. VN tracks node b within 0.1 mV on the schematic. With the branch off, the generator's feedback node sits below V_X and the amplifier turns its pfet on, so the generator has no zero-current state and needs no start-up of its own; the power-up check below shows it.

## Results on the schematic

From `signoff sim signoff/biquad_lp.toml ac thd noise op psrr spread startup --schematic --samples 0`, and `signoff run signoff/biquad_lp.toml` for the 40 mismatch samples, at the commit that added this page:

| Figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|---|---|
| f0_ratio | 0.986 | 0.968 | 0.980 | 0.976 | 0.980 | 0.956 | 0.973 | 0.95 to 1.05 |
| f0 (MHz) | 1.547 | 1.560 | 1.459 | 1.243 | 1.153 | 2.018 | 1.899 | |
| Q | 0.703 | 0.728 | 0.675 | 0.737 | 0.702 | 0.720 | 0.645 | 0.64 to 0.78 |
| Gain (dB) | 3.912 | 3.982 | 3.799 | 4.126 | 3.980 | 3.797 | 3.539 | 3.5 to 4.5 |
| THD at 100 kHz, 0.4 Vpp (dB) | −43.9 | −41.3 | −43.9 | **−39.9** | −42.1 | −43.0 | −45.5 | ≤ −40 |
| Noise, 1 kHz to 10 MHz (µVrms) | 168.1 | 148.7 | 190.0 | 149.4 | 194.0 | 146.6 | 181.9 | ≤ 200 |
| Supply (µA) | 222.2 | 188.3 | 268.2 | 167.4 | 236.1 | 218.5 | **316.3** | ≤ 300 |
| PSRR at 100 kHz (dB) | 37.0 | 37.6 | 35.2 | 38.4 | 35.9 | 36.8 | 34.4 | ≥ 40, stretch |
| Dynamic range (dB) | 62.4 | 63.5 | 61.2 | 63.7 | 61.2 | 63.5 | 61.4 | stretch |
| K from the passband gain | 1.569 | 1.582 | 1.549 | 1.608 | 1.581 | 1.548 | 1.503 | |
| Supply after power-up (µA) | 222.2 | 188.3 | 268.2 | 167.4 | 236.1 | 218.5 | **316.3** | 100 to 300 |
| Node b after power-up (V) | 1.199 | 1.199 | 1.199 | 1.199 | 1.199 | 1.198 | 1.199 | 1.1 to 1.3 |
| VOUT after power-up (V) | 0.893 | 0.895 | 0.887 | 0.896 | 0.888 | 0.895 | 0.885 | 0.8 to 1.0 |

The spread of K over the corners is 6.70 % (stretch row k_spread, at most 3 %). In 40 mismatch samples at tt, Q lies between 0.689 and 0.720 with a sigma of 0.0074, and in the 300 samples of `make long` between 0.679 and 0.727 with a sigma of 0.0072, so every sample holds the q_mismatch row.

The rows that miss on the schematic, each listed on `signoff/pending`:

| Row | Worst figure | Why |
|---|---|---|
| supply, startup_supply | 316.3 µA at ff_hot | the vdba block as signed off draws 217 µA there, and the TIA, the level shift and the replica about 100 µA |
| thd | −39.9 dB at ss_cold | the second harmonics of the transconductor and of the TIA add nearly in phase |
| psrr (stretch) | 34.4 dB at ff_hot | |
| k_spread (stretch) | 6.70 % | K follows the vdba block's k over the corners (1.503 to 1.608) |

Every other binding row is met at every corner, with thin margins in Q at ff_hot (0.645 against 0.64), gain at ff_hot (3.54 dB against 3.5) and f0_ratio at ff_cold (0.956 against 0.95), before extraction takes some Gm and adds node capacitance.

### Supply and noise by part

From `signoff sim signoff/biquad_lp_check.toml shares --schematic --samples 0`, and for ss 125 C with low passives, the case that draws the most, `signoff sim signoff/biquad_lp_crossings.toml shares --schematic --samples 0 --corner ss_hot_low_passives`. The bench rebuilds the top level with one supply a part beside the real block and fails when the parts' sum differs from the block's own supply by more than 0.1 %.

| Supply (µA) | tt | ff_hot | ss 125 C, low passives |
|---|---|---|---|
| vdba | 149.1 | 216.2 | 224.2 |
| tia | 37.3 | 60.6 | 54.4 |
| level_shift | 32.1 | 35.6 | 36.1 |
| vn_ref | 3.7 | 4.1 | 4.1 |
| Total | 222.2 | 316.3 | 318.9 |

| Output noise, 1 kHz to 10 MHz (µVrms) | tt | ss_hot | Share of the power at ss_hot |
|---|---|---|---|
| vdba: the pair | 92.6 | 108.8 | 31.5 % |
| vdba: the degeneration | 67.8 | 77.4 | 15.9 % |
| vdba: the mirror | 67.1 | 76.8 | 15.7 % |
| vdba: tail sink, follower, reference, tail filter | 19.0 | 27.2 | 1.9 % |
| tia: R5 | 44.5 | 51.2 | 7.0 % |
| tia: the opamp | 68.7 | 78.7 | 16.5 % |
| R1 | 26.4 | 28.9 | 2.2 % |
| R2 | 38.4 | 42.9 | 4.9 % |
| level_shift: the source | 26.2 | 28.0 | 2.1 % |
| level_shift: generator and gate-line filter | 16.1 | 19.1 | 1.0 % |
| vn_ref: replica and VN filter | 20.4 | 23.6 | 1.5 % |
| Total | 168.1 | 194.0 | |

The vdba carries 65 % of the noise power at ss_hot and 68 % of the supply at ff_hot, so the two rows trade through its Gm, and the study of the filter works on that trade.

### Crossings

From `signoff sim signoff/biquad_lp_crossings.toml op ac thd noise --schematic --samples 0 --corner ss_cold_1v71,ff_hot_1v71,ss_cold_low_passives,ss_hot_low_passives,ff_hot_high_passives`, run outside CI:

| Figure | ss −40 C, 1.71 V | ff 125 C, 1.71 V | ss −40 C, low passives | ss 125 C, low passives | ff 125 C, high passives |
|---|---|---|---|---|---|
| Supply (µA) | 162.0 | **308.2** | 226.9 | **318.9** | 234.8 |
| f0_ratio | 0.965 | 0.985 | 0.960 | 0.967 | 0.967 |
| Q | 0.741 | 0.656 | 0.719 | 0.677 | 0.651 |
| Gain (dB) | 4.08 | 3.52 | 3.81 | 3.54 | 3.95 |
| THD (dB) | **−39.38** | −45.92 | −43.13 | −46.30 | −40.18 |
| Noise (µVrms) | 148.3 | 185.9 | 147.5 | 188.3 | 183.4 |

The TIA's loop margin (62.1° to 91.7°) and the power-up rows hold there too. `make crossings` does not run the low-pass block yet, because its script reads only rows judged after extraction.

### Own rows

| Row | Configuration | Figure | Limit | Reason |
|---|---|---|---|---|
| startup_supply, startup_core, startup_output | `signoff/biquad_lp.toml` | the supply, node b and VOUT 5 ms after VDD ramps from 0 V with every node at 0 V | 100 µA to 300 µA, 1.1 V to 1.3 V, 0.8 V to 1.0 V | the reference and the V/R generator both start, and the filters settle |
| tia_loop_margin | `signoff/biquad_lp_check.toml` | phase margin of the TIA's loop in the filter, Tian's probe at z: 60.9° (ff_hot) to 88.8° | ≥ 60° | the loop also closes through C4, node a and the vdba, and must not peak over corners and parasitics |
| generator_powerup | `signoff/biquad_lp_check.toml` | node b less VCM 500 µs after power-up: 0.298 V to 0.299 V | 0.27 V to 0.33 V | the generator starts without a start-up circuit of its own |

From `signoff sim signoff/biquad_lp_check.toml loop generator_powerup --schematic --samples 0`, which `make check-schematic` runs in CI.

## illquad's prediction

`bin/illquad lp` predicts f0_ratio, Q and the gain at every corner from the params files: Gm, x, the lag of Gm and the capacitance at VP from the vdba's prediction, the lag of Vw/Iz from the TIA's, the drains of the level-shift source at node a, the lead across the degeneration, R1 and R2 from an ngspice run of one resistor unit at the corner, and C3, C4 and the lead from the kit's MiM parameters at the corner. The model finds the −90° crossing of the full transfer function, as the ac bench does. `make test` compares it with the ac bench on the schematic (`tests/test_lp_agreement.tcl`):

| Corner | f0_ratio, illquad | f0_ratio, bench | Error | Q, illquad | Q, bench | Error |
|---|---|---|---|---|---|---|
| tt | 0.9902 | 0.9856 | +0.47 % | 0.7177 | 0.7032 | +2.06 % |
| tt_cold | 0.9796 | 0.9684 | +1.15 % | 0.7347 | 0.7279 | +0.93 % |
| tt_hot | 0.9792 | 0.9801 | −0.09 % | 0.7115 | 0.6748 | +5.43 % |
| ss_cold | 0.9816 | 0.9759 | +0.59 % | 0.7473 | 0.7366 | +1.44 % |
| ss_hot | 0.9787 | 0.9798 | −0.12 % | 0.7285 | 0.7022 | +3.74 % |
| ff_cold | 0.9720 | 0.9556 | +1.71 % | 0.7226 | 0.7204 | +0.30 % |
| ff_hot | 0.9608 | 0.9725 | −1.20 % | 0.7027 | 0.6452 | +8.92 % |

Both are within the specification's 5 % and 10 % at every corner. The Q error grows at the hot corners, where the TIA's loop margin is lowest and its peaking, which the model's linear lag does not hold, lowers Q.

## Benches

The benches are described in [Benches of the low-pass filter](biquad_lp_benches.md). Every bench loads VOUT with 2 pF, feeds VCM from vdd/2 and reads the top-level nets and its own sources; the ac bench reads R1, R2, C3 and C4 of each run's own devices from the netlist.
