Design review
=============

This table keeps the findings of three design reviews: the first, made from the statement of work and the first architecture before design work began, a second of the same architecture, and a third of the architecture that took the follower-held mirror as the transconductor. Each finding gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it in the project. A finding whose part is not built yet says so and names the test or run that will cover it, and it stays open until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A folded branch biased at 20 uA cuts off on a signal peak of 24 uA, and THD jumps.
     - serious
     - The follower-held mirror of the vdba block has no folded branch. Each pair half carries 34 uA at tt, and over the 0.4 Vpp swing of the check deck no pair half falls below half its bias (12.5 uA of 24.8 uA at ss_cold, the lowest ratio, with the sizes that illquad writes).
     - The check deck (``signoff sim signoff/vdba_check.toml check --schematic``) prints the least current of every branch over the 0.4 Vpp swing at every corner, and its ratio to the bias.
   * - 2
     - The pair sources sit 0.3 V to 0.5 V above VSS, so gmbs lowers Gm by 10 % to 20 %.
     - serious
     - Gm is taken as gm/(1 + x) with gmbs in x. illquad reads gmbs/gm of the pair from its gm/ID tables at the pair's own source-bulk voltage and predicts Gm and k at every corner.
     - ``tests/test_measurements.tcl`` holds k of the gm bench within 10 % of gm/(1 + x)·R5 from the operating-point gm and gmbs at tt. ``tests/test_vdba_sizing.tcl`` holds illquad's predicted Gm within 3 % and k within 2 % of the gm bench on the schematic at every corner (at most +1.15 % and +1.16 %, at ff_cold).
   * - 3
     - The noise budget added every source at unit gain, while the input noise of the VDBA peaks at 2.1·K near f0.
     - serious
     - The budget uses each source's transfer and is held at 125 C.
     - Row ``noise`` of ``signoff/biquad_lp.toml`` (output noise from 1 kHz to 10 MHz at every corner), met on the schematic (``signoff sim signoff/biquad_lp.toml ... --schematic``); the layout is not drawn yet: 194.0 uVrms at ss_hot. The vdba row ``noise``, the most that the low-pass noise row allows at 125 C, holds at every corner.
   * - 4
     - Currents from the constant-gm reference rise by half at ff 125 C, so a budget held at tt is exceeded there.
     - serious
     - The supply rows are held at every corner.
     - ``gm.idd_ua`` at the seven corners of the vdba run. The largest is at ff_hot.
   * - 5
     - A constant-gm injection current raises V_LS at ff 125 C, and the level-shift pfet runs out of Vsd.
     - serious
     - The level shift uses a flat V/R current.
     - Row ``startup_core`` of ``signoff/biquad_lp.toml`` (node b 1.198 V to 1.199 V at every corner) and row ``thd``, on the schematic (``signoff sim signoff/biquad_lp.toml ... --schematic``); the layout is not drawn yet. The level shift's flat current holds V_LS at VCM/3 at every corner.
   * - 6
     - A 20 MHz VDBA pole gives f0_ratio = 0.937.
     - serious
     - The transconductor's phase at f0 is held by a row of the vdba block (second review, case 2).
     - Row ``phase`` of ``signoff/vdba.toml``, and row ``f0_ratio`` of ``signoff/biquad_lp.toml``, met on the schematic (``signoff sim signoff/biquad_lp.toml ... --schematic``); the layout is not drawn yet: 0.956 (ff_cold) to 0.986.
   * - 7
     - With x of 3 or more, halving the pair width moves K too little and the fault passes.
     - moderate
     - x is kept between 1 and 2.
     - The fault ``pair_w_halved`` of ``signoff/vdba.toml``, which must fail spec:k. The low-pass block is not built yet, and its row ``q`` must catch the same fault (``illquad:fault:pair_w_halved`` on ``signoff/pending``).
   * - 8
     - A bench runs one corner, so k_spread cannot come from one run.
     - moderate
     - A command bench reruns K at every corner.
     - The command bench ``spread`` of ``signoff/biquad_lp.toml`` runs K at every corner of the limits file, tested against the ac bench's per-corner gains in ``tests/test_lp_benches.tcl``. The stretch row ``k_spread`` is missed on the schematic, 6.70 % (``illquad:stretch:biquad_lp:k_spread`` on ``signoff/pending``).
   * - 9
     - The first lock named a passive corner that the kit lacks.
     - moderate
     - The lock uses res and cap high and low.
     - ``signoff validate`` and the lock check of every signoff run.
   * - 10
     - The R5 values of the paper's tables imply different gm.
     - moderate
     - illquad sizes all nine sets with one gm of 119.04 uS, the gm that Tables 7 (LP and HP) and 8 imply. With each set's own implied gm, R5 = K/gm would give back the printed R5 by construction, so one gm keeps the R5 comparison a test of K.
     - ``tests/test_derivation.py`` lists the implied gm of every set of Tables 7 to 9 (117.5 uS to 120.9 uS, see Errata of the reference paper, section Component sets). ``tests/test_paper_sets.tcl`` sizes the nine sets with ``bin/illquad size`` and holds R within 0.5 % and R5 within 2 %. Seven agree, with R5 from -1.26 % (Table 7, BP) to 0.00 %. illquad refuses the Q0 = 10 and Q0 = 50 sets by its stability check, which counts the vdba block's corners and mismatch, and the misses are listed as ``illquad:miss:paper_set_table9_2`` and ``illquad:miss:paper_set_table9_3`` on ``signoff/pending``.
   * - 11
     - Two 10 pF arrays ringed by dummy units take about 29,000 um2.
     - moderate
     - A dummy metal ring replaces the dummy units.
     - The low-pass layout is not drawn yet. The stretch row ``area`` of ``signoff/biquad_lp.toml`` (40,000 um2) will cover it.
   * - 12
     - The bare n-input replica adds 78 uVrms at the output.
     - serious
     - The replica is filtered by 1 MOhm to 2 MOhm and 20 pF.
     - The n-input reference ``vn_ref`` filters its replica into VN, and row ``noise`` of ``signoff/biquad_lp.toml`` is met on the schematic (``signoff sim signoff/biquad_lp.toml ... --schematic``); the layout is not drawn yet (194.0 uVrms at ss_hot).
   * - 13
     - The transconductor's noise was estimated at 23 nV/rtHz, and the probes give 32 nV/rtHz to 77 nV/rtHz.
     - serious
     - The output topology is a design study with recorded attempts.
     - The gm bench's ``noise_nv`` at every corner, and the device shares at tt 27 C and 125 C of each attempt in Noise study of the VDBA transconductor. The folded cascode of attempts 1 to 4 reached 27.4 to 39.5 nV/rtHz after extraction at best (attempt 3, ``signoff run signoff/vdba.toml`` at commit f923a4c). Attempt 5, the follower-held mirror, gave 16.1 to 23.6 nV/rtHz after extraction with its hand sizes (at commit 916464a) and gives 16.4 to 23.9 nV/rtHz with the sizes that illquad writes (``signoff run signoff/vdba.toml``), and the row of 26 nV/rtHz is met at every corner. The design's own budget of 20 nV/rtHz (stretch row ``noise_budget``, the block's share of the low-pass noise row) is missed at the three 125 C corners, by up to 20 % (23.9 nV/rtHz at ss_hot), and is listed as ``illquad:stretch:vdba:noise_budget`` on ``signoff/pending``.
   * - 14
     - The signed benches probed inner devices, which the extracted netlist renumbers.
     - serious
     - The signed benches read top-level nets and their own sources. Inner figures come from the check deck on the schematic.
     - ``benches/gm.sp`` and ``benches/startup.sp`` name no inner node. The fault ``pair_w_halved`` fails spec:k with measured figures.
   * - 15
     - At gm/ID 5 to 9 the pair sources fall to 0.09 V to 0.17 V at ss -40 C.
     - serious
     - The pair runs near gm/ID 11 at tt, set by its own headroom, in a deep n-well with its bodies on the tail node, and its sinks are one common tail below the degeneration.
     - The check deck's least pair source voltage at ss_cold with VP 0.2 V below the core level (0.281 V), the tail's least voltage (0.225 V at ss_cold, 0.168 V at ff_hot) and Vds margin (77 mV at ff_hot), and the pair's least Vds margin (32 mV at ff_hot), from ``signoff sim signoff/vdba_check.toml check --schematic --samples 0`` on the sizes that illquad writes.
   * - 16
     - A row out of reach could never stand at a release.
     - moderate
     - The attempts are recorded in the noise study, and a locked row that they show out of reach is marked ``out_of_reach`` in the lock, never eased in the project.
     - The noise study ended with attempt 5, which meets the vdba row ``noise`` after extraction at every corner (``signoff run signoff/vdba.toml``) and at the four crossings (``make crossings``), so no row is out of reach and none is marked.
   * - 17
     - The guard ring would land without its rule and fault.
     - moderate
     - The ring, its KLayout rule and the ring-deleted fault land with the vdba layout.
     - ``tests/test_guard_ring.py``, ``make check-guard`` and the fault ``guard_ring_deleted`` of ``signoff/vdba.toml``.
   * - 18
     - A THD row fails as a sign error, because its maximum is negative.
     - serious
     - The gm bench lists thd_db in ``as_printed``.
     - The thd rows of the vdba run, measured and judged.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The beta multiplier has a state with no current, and every bench starts from a DC solution that can land on the live state. With the start-up injector's gate tied to VSS, the gm bench still meets k and supply at ss_cold while the reference stays off at power-up.
     - serious
     - A power-up bench ramps VDD from 0 V with every node at 0 V and holds the settled supply current (60 uA to 220 uA) and the nfet bias line (0.5 V to 1.0 V) at every corner, on the extracted netlist. The start-up is a diode from BP to the unit's gate, which conducts only in the zero state, so the zero state is no DC solution either.
     - Rows ``startup_supply`` and ``startup_bias`` of ``signoff/vdba.toml``, and its fault ``startup_disabled``, which ties the diode's gate to VSS and fails at all seven corners. The V/R generator of the level shift has no zero-current state, and its own row ``generator_powerup`` of ``signoff/biquad_lp_check.toml`` holds node b less VCM after power-up at 0.298 V to 0.299 V, run by ``make check-schematic``.
   * - 2
     - With a one-pole lag at fp, the low-pass phase crosses -90 degrees at f0/sqrt(1 + 3 f0/fp), not at the pole frequency. At fp = 50 MHz that is 0.956 against the limit of 0.95.
     - serious
     - f0_ratio of 0.95 needs fp of 44 MHz or more, a lag of 2.06 degrees at f0. The transconductor is given half of it, a row of its own holding the phase of Gm at 1.59 MHz to -1.0 degree or less lag. The rest is for the TIA and node B.
     - Row ``phase`` of ``signoff/vdba.toml``, and row ``f0_ratio`` of ``signoff/biquad_lp.toml`` with the TIA and the lead, met on the schematic (``signoff sim signoff/biquad_lp.toml ... --schematic``); the layout is not drawn yet.

Review of the follower-held mirror
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The probe of the follower-held mirror ran the kit's ss and ff transistors with nominal passives. At the locked ff_hot corner (low passives) its sizing draws 222.8 uA against the row of 220 uA.
     - serious
     - Every run of the vdba block uses the locked corners, with high passives at ss and low ones at ff, and the crossings add the other pairings. The block is sized to draw the least it can at ff_hot for its THD (see finding 20).
     - ``gm.idd_ua`` at the seven corners of ``signoff run signoff/vdba.toml`` and at the four crossings of ``make crossings``, and row ``supply`` of ``signoff/biquad_lp.toml``, missed on the schematic (``signoff sim signoff/biquad_lp.toml ... --schematic``); the layout is not drawn yet: 316.3 uA at ff_hot (``biquad_lp:spec:supply`` on ``signoff/pending``).
   * - 20
     - At the real core level (1.2 V at 1.8 V, 1.155 V at 1.71 V) the probe's THD falls to -40.4 dB at the cold corners, and the tail leaves saturation at 1.71 V.
     - serious
     - The block is sized at V_CORE = vdd/2 + 0.3 V. The tail and its bias diode run at L = 1 um for Vds margin, and the pair sits in a deep n-well with its bodies on the tail node, which removes the second harmonic that the body effect made from the common-mode half of a single-ended input. THD is -44 dB or better at every corner and crossing on the schematic. The design allows the block 190 uA at ff_hot, which leaves 110 uA of the low-pass supply row for the TIA, the level shift and its V/R generator, and the block misses it by 27.3 uA (see vdba: transconductor and constant-gm reference, section Results).
     - ``gm.thd_db`` at the seven corners of the vdba run and at the crossings of ``make crossings``, and the check deck's least Vds margins at ss_cold and ff_hot.
   * - 21
     - The lag table reported the natural frequency of the pole pair, while the ac bench measures the -90 degree crossing, which a lag moves about twice as far.
     - serious
     - The phase of Gm at 1.59 MHz is held by the own row ``phase`` (-1.0 degree or better), and the mirror loop is compensated so that its lag stays inside it. illquad predicts the phase of Gm at 1.59 MHz at every corner from its tables.
     - Row ``phase`` of ``signoff/vdba.toml``, ``tests/test_vdba_sizing.tcl`` for illquad's predicted phase of Gm, and ``tests/test_lp_agreement.tcl``, which holds ``bin/illquad lp``'s f0_ratio, measured at the -90 degree crossing, within 5 % of the ac bench on the schematic at every corner (at most 1.71 % apart, at ff_cold).
   * - 22
     - At the pair's moderate inversion the halved-W fault lowers K by about a tenth, so Q = 1/(3 - K) can stay at 0.64 or above at a slow corner.
     - moderate
     - The design is not weakened for the fault. spec:k of vdba catches it, and every corner where Q stays at 0.64 or above is listed on ``signoff/pending``.
     - The fault ``pair_w_halved`` of ``signoff/vdba.toml``, with k of the fault at every corner in vdba: transconductor and constant-gm reference, section Faults. With the sizes that illquad writes the fault gives Q = 0.577 to 0.629, below 0.64 at every corner (the fault run of ``signoff run signoff/vdba.toml``), so no corner is listed as ``illquad:miss:pair_w_halved_q``.
   * - 23
     - The TIA's noise line needs about 47 uA in its first stage, while its supply line is 30 uA.
     - serious
     - The TIA is to be sized from the gm/ID tables for its noise line, with its current taken from other lines. The vdba block's follower is already biased by a small sink from the reference instead of its 20 kOhm resistor.
     - ``bin/illquad tia`` sizes the TIA's pair for 85 uVrms of the noise row at 125 C and holds its supply near 61.5 uA at ff_hot. On the schematic the filter meets row ``noise`` (194.0 uVrms at ss_hot) and misses row ``supply`` (316.3 uA at ff_hot), both on ``signoff/pending``; the layout is not drawn yet.

Review of the whole-filter probe
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - With low passives, slow transistors draw more at 125 C than fast ones: the whole-filter probe draws 308.6 uA at ss 125 C with low passives against 299.4 uA at ff_hot, and no locked corner pairs ss with low passives.
     - serious
     - The supply is held at the worst of the locked corners and the crossings, and the crossings of the filter include ss 125 C with low passives.
     - The low-pass block is not built yet. Row ``supply`` of ``signoff/biquad_lp.toml`` and the filter's crossings will cover it; ``illquad:crossings`` stands on ``signoff/pending``.
   * - 25
     - At ss -40 C and 1.71 V the probe's THD is -39.8 dB, and at ff 125 C and 1.71 V its gain is 3.52 dB, before extraction takes some Gm.
     - serious
     - The filter's margins are set at the worst of the corners and the crossings, and the crossings run with every attempt of the filter's study.
     - The low-pass block is not built yet. Rows ``thd`` and ``gain`` of ``signoff/biquad_lp.toml`` and the filter's crossings will cover it.
   * - 26
     - In the follower-held mirror the input pfet's Vsd is the mirror pfet's Vsg less the follower's Vgs, so a mirror pfet of lower Vsg starves it (18 mV against 171 mV of Vdsat at ff_hot with the mirror pfets at L = 0.15 um).
     - serious
     - The mirror input device's margin over the swing is a row of the check configuration, with the other devices of the signal path.
     - Row ``mirror_input_margin`` of ``signoff/vdba_check.toml``, run by ``make check-schematic`` in CI: 81.3 mV at ff_hot against 15 mV, and -179.9 mV on a copy with the mirror pfets at L = 0.15 um, which fails the target.
   * - 27
     - The probe's quieter filters use ideal 6 MOhm resistors, about 10,000 um2 of res_high_po each at the narrowest width, and about 33,600 um2 of MOS capacitance, with time constants near 0.7 ms that a 100 us power-up bench does not cover.
     - serious
     - Every filter is built of kit devices and priced in area, and the power-up bench of the filter runs for several of its slowest time constants.
     - The low-pass block is not built yet. Its area row and its start-up rows after extraction will cover it.
   * - 28
     - The probe's vdba is not the signed-off block (scaled by 0.9, mirror degeneration x1.5, tail-gate capacitor x4, two 8.8 pF leads); the block as signed off draws 320.1 uA in the filter.
     - serious
     - Whatever the filter's study changes in the vdba block is signed off again on the block's own rows.
     - ``signoff run signoff/vdba.toml`` on the vdba of the study's best set. The study has not run yet.

Review of illquad and the signed-off vdba block
-----------------------------------------------

This review ran ``.ci/run`` on a clean clone, used ``bin/illquad`` as a new user would, drew ten random one-place mutations of the vdba design and ten of illquad's code (seed 20261226), and sized 20 seeded specifications with ``illquad size``, each measured with a transfer function that shares no code with the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``illquad size --response lp`` at a gain below 0 dB with Q above 1/sqrt(8(1 - K)) was refused with "no positive ratio", while a design with R2/R1 free as well exists up to Q = 1/(2 sqrt(1 - K)).
     - moderate
     - illquad solves a second ratio (R2/R1 for LP, C1/C2 for HP) where the first falls short, and past the second limit names both forms and the Q that each reaches.
     - ``tests/test_illquad.tcl`` (one ratio, two ratios, the supported range and no design, for LP and HP at -5 dB) and the two-ratio cases of ``tests/test_illquad_sympy.py`` against the sympy derivation.
   * - 2
     - The cross-quad of the input pair undone (VP devices in one row, VN in the other) passed every row and ``make check-guard``, because mismatch sampling has no gradient and LVS sees the same devices.
     - serious
     - A common-centroid rule beside the guard-ring rule holds the VP and VN centroids within a twentieth of the pair's pitch and a dummy at both ends of every row.
     - ``tests/test_guard_ring.py`` and the fault ``cross_quad_undone`` of ``signoff/vdba.toml``, caught by ``make check-guard`` (centroids 10.580 um apart).
   * - 3
     - The source follower halved (W 21 um to 10.5 um) left the mirror's input pfet 43 mV of Vds - Vdsat at ff_hot for 81 mV, and no row measured saturation margins.
     - moderate
     - Every device of the signal path has a saturation-margin row of the schematic check configuration, with a limit that covers the crossings and the worst of 40 mismatch samples.
     - Rows ``mirror_input_margin`` to ``follower_sink_margin`` of ``signoff/vdba_check.toml``, run by ``make check-schematic``. The halved follower keeps 43.3 mV against 15 mV and still passes, so it is listed as ``illquad:miss:follower_halved``.
   * - 4
     - The dummies removed from the schematic alone passed LVS, because netgen drops shorted dummies, and only the planted pair_w_halved patch failed, because its context lines held the dummies.
     - moderate
     - Every planted patch holds only the lines it changes. The layout's dummies are checked by the common-centroid rule, and the layout notes say that LVS does not see them.
     - ``tests/faults/*.patch`` (zero context), ``make check-guard``. Dummies missing from the schematic alone are not caught by any check, because the schematic's dummies have no electrical effect.
   * - 5
     - Mutation: the core level of the vdba sizing raised by 0.1 V (a follower of 23 um for 24 um at ``--gm 270u``).
     - minor
     - The sizing is tested at three sets of targets against the schematic gm and check benches.
     - ``tests/test_vdba_sizing.tcl``. No figure of any set moves by more than 0.03 %, so it survives, listed as ``illquad:miss:sizing_core_level``.
   * - 6
     - Mutation: mirror units truncated instead of rounded (one unit for two at ``--mirror-drop 0.25``).
     - moderate
     - The sizing test holds the mirror's drop on the bench within half a unit of the asked drop.
     - ``tests/test_vdba_sizing.tcl``, third target set (0.1397 V for 0.25 V asked).
   * - 7
     - Mutation: 237.15 for 273.15 in the Kelvin offset of the predictions, every predicted noise 5 % to 7 % low, inside the test's 15 %.
     - moderate
     - Each prediction is held to a tolerance of about 1.5 to 2 times its measured error over three target sets (noise 2.5 %).
     - ``tests/test_vdba_sizing.tcl`` and ``benches/predictions.tcl`` (worst noise error -7.31 % with the mutation).
   * - 8
     - Mutation: one mirror gate for two in the phase model (-0.526 deg for -0.529 deg).
     - minor
     - None that a bench can see, because the model's own phase error reaches 0.121 deg.
     - Listed as ``illquad:miss:phase_mirror_gates``.
   * - 9
     - Mutations with no effect on what a user gets: the pass count of an iteration that has converged, the least display prefix, and the equal-component test at exactly 0 dB.
     - none
     - Harmless, so no fix.
     - None needed.
   * - 10
     - ``illquad vdba --mirror-drop 5`` predicted a negative supply current and ``--mirror-drop 0.6`` a k of 1.12 at ff_hot, and both exited 0; ``--x`` was read and dropped.
     - serious
     - illquad refuses a design that is not physical, leaves saturation over the swing or leaves the k row at a corner, and holds ``--x`` to the x that whole units give.
     - ``tests/test_vdba_sizing.tcl`` with ``tests/cases/vdba_sizing/bad_input.txt``.
   * - 11
     - ``illquad size`` had no supported range (``--f0 1M`` gave 15.9 TOhm), ended extreme values in a stack trace, and left the mismatch out of its stability check (Q 18 accepted with K 2.944).
     - serious
     - illquad states the range that the kit and the vdba block build and refuses outside it, gives one line for any bad input, and raises K by the corners and the greatest mismatch sample of ``make long`` before the stability check.
     - ``tests/test_illquad.tcl`` with ``tests/cases/illquad/bad_input.txt``. The Q0 = 10 and Q0 = 50 paper sets are now refused and listed as misses.

Review of the low-pass datasheet
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No supply range, VCM source or stop band was given, and the filter leaves rows at 1.89 V or on a divider.
     - moderate
     - The datasheet states them.
     - None. Benches run 1.71 V to 1.8 V with an ideal VCM.
