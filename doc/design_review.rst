Design review
=============

This table keeps the findings of the design review of the plan, made before design work began from the statement of work and the plan alone, of a second review of the same plan, and of the review of the plan's third version, which took the follower-held mirror as the transconductor. Each finding gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it in the project. A finding whose part is not built yet names the step of the plan that will cover it, and it stays open until then.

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
     - Gm is taken as gm/(1 + x) with gmbs in x. illquad's tables are step 5 of the plan.
     - ``tests/test_measurements.tcl`` compares k of the gm bench with gm/(1 + x)·R5 from the operating-point gm and gmbs at tt. illquad's own prediction is open until step 5.
   * - 3
     - The noise budget added every source at unit gain, while the input noise of the VDBA peaks at 2.1·K near f0.
     - serious
     - The budget uses each source's transfer and is held at 125 C.
     - Open until the low-pass noise bench (step 6). The vdba noise row holds at every corner, including both 125 C corners.
   * - 4
     - Currents from the constant-gm reference rise by half at ff 125 C, so a budget held at tt is exceeded there.
     - serious
     - The supply rows are held at every corner.
     - ``gm.idd_ua`` at the seven corners of the vdba run. The largest is at ff_hot.
   * - 5
     - A constant-gm injection current raises V_LS at ff 125 C, and the level-shift pfet runs out of Vsd.
     - serious
     - The level shift uses a flat V/R current.
     - Open until the level shift is built (step 6).
   * - 6
     - A 20 MHz VDBA pole gives f0_ratio = 0.937.
     - serious
     - The transconductor's phase at f0 is held by a row of the vdba block (second review, case 2).
     - Row ``phase`` of ``signoff/vdba.toml``. The filter's f0_ratio is open until step 6.
   * - 7
     - With x of 3 or more, halving the pair width moves K too little and the fault passes.
     - moderate
     - x is kept between 1 and 2.
     - The fault ``pair_w_halved`` of ``signoff/vdba.toml``, which must fail spec:k. The low-pass Q is open until step 7.
   * - 8
     - A bench runs one corner, so k_spread cannot come from one run.
     - moderate
     - A command bench reruns K at every corner.
     - Open until step 8.
   * - 9
     - The first lock named a passive corner that the kit lacks.
     - moderate
     - The lock uses res and cap high and low.
     - ``signoff validate`` and the lock check of every signoff run.
   * - 10
     - The R5 values of the paper's tables imply different gm.
     - moderate
     - Each set is reproduced from its own implied gm.
     - ``tests/test_derivation.py`` lists the implied gm of every set of Tables 7 to 9 (117.5 uS to 120.9 uS, see ``doc/errata.md``). The paper-set test of illquad is open until step 4.
   * - 11
     - Two 10 pF arrays ringed by dummy units take about 29,000 um2.
     - moderate
     - A dummy metal ring replaces the dummy units.
     - Open until the low-pass layout (step 7).
   * - 12
     - The bare n-input replica adds 78 uVrms at the output.
     - serious
     - The replica is filtered by 1 MOhm to 2 MOhm and 20 pF.
     - Open until the n-input reference is built (step 6).
   * - 13
     - The transconductor's noise was estimated at 23 nV/rtHz, and the probes give 32 nV/rtHz to 77 nV/rtHz.
     - serious
     - The output topology is a design study with recorded attempts.
     - The gm bench's ``noise_nv`` at every corner, and the device shares at tt 27 C and 125 C of each attempt in ``doc/vdba_noise_study.md``. The folded cascode of attempts 1 to 4 reached 27.3 to 39.3 nV/rtHz after extraction at best. Attempt 5, the follower-held mirror, gives 16.1 to 23.6 nV/rtHz after extraction with its hand sizes and 16.4 to 23.9 nV/rtHz with the sizes that illquad writes (``signoff run signoff/vdba.toml``), and the row of 26 nV/rtHz is met at every corner. The plan's budget of 20 nV/rtHz is missed at the three 125 C corners and stays on the pending list.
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
     - The attempts are recorded, and the locked row gets ``out_of_reach`` through an issue.
     - Open until the noise study ends (step 2).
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
     - Rows ``startup_supply`` and ``startup_bias`` of ``signoff/vdba.toml``, and its fault ``startup_disabled``, which ties the diode's gate to VSS and fails at all seven corners. The V/R generator of the level shift is not built yet, and its own start-up case is on the pending list.
   * - 2
     - With a one-pole lag at fp, the low-pass phase crosses -90 degrees at f0/sqrt(1 + 3 f0/fp), not at the pole frequency. At fp = 50 MHz that is 0.956 against the limit of 0.95.
     - serious
     - f0_ratio of 0.95 needs fp of 44 MHz or more, a lag of 2.06 degrees at f0. The transconductor is given half of it, a row of its own holding the phase of Gm at 1.59 MHz to -1.0 degree or less lag. The rest is for the TIA and node B.
     - Row ``phase`` of ``signoff/vdba.toml``. The TIA's share is open until step 6.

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
     - ``gm.idd_ua`` at the seven corners of ``signoff run signoff/vdba.toml`` and at the four crossings of ``make crossings``. The filter's supply row is open until step 6.
   * - 20
     - At the real core level (1.2 V at 1.8 V, 1.155 V at 1.71 V) the probe's THD falls to -40.4 dB at the cold corners, and the tail leaves saturation at 1.71 V.
     - serious
     - The block is sized at V_CORE = vdd/2 + 0.3 V. The tail and its bias diode run at L = 1 um for Vds margin, and the pair sits in a deep n-well with its bodies on the tail node, which removes the second harmonic that the body effect made from the common-mode half of a single-ended input. THD is -44 dB or better at every corner and crossing on the schematic; the supply budget of 190 uA at ff_hot is missed (see ``doc/vdba.md``).
     - ``gm.thd_db`` at the seven corners of the vdba run and at the crossings of ``make crossings``, and the check deck's least Vds margins at ss_cold and ff_hot.
   * - 21
     - The lag table reported the natural frequency of the pole pair, while the ac bench measures the -90 degree crossing, which a lag moves about twice as far.
     - serious
     - The phase of Gm at 1.59 MHz is held by the own row ``phase`` (-1.0 degree or better), and the mirror loop is compensated so that its lag stays inside it. The filter's f0_ratio and illquad's prediction of it are step 6 and step 4 of the plan.
     - Row ``phase`` of ``signoff/vdba.toml``. The filter's part is open until step 6.
   * - 22
     - At the pair's moderate inversion the halved-W fault lowers K by about a tenth, so Q = 1/(3 - K) can stay at 0.64 or above at a slow corner.
     - moderate
     - The design is not weakened for the fault. spec:k of vdba catches it, and every corner where Q stays at 0.64 or above is listed on ``signoff/pending``.
     - The fault ``pair_w_halved`` of ``signoff/vdba.toml``, with k of the fault at every corner in ``doc/vdba.md``. With the sizes that illquad writes the fault gives Q = 0.577 to 0.629, below 0.64 at every corner (the fault run of ``signoff run signoff/vdba.toml``), so no corner is listed as ``illquad:miss:pair_w_halved_q``.
   * - 23
     - The TIA's noise line needs about 47 uA in its first stage, while its supply line is 30 uA.
     - serious
     - The TIA is sized from the tables for its noise line in step 6, with its current taken from other lines. The vdba block's follower is already biased by a small sink from the reference instead of its 20 kOhm resistor.
     - Open until step 6 (the filter's noise and supply rows at ff_hot and ss_hot).
