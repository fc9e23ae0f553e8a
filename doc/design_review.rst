Design review
=============

The blocks of titmouse-cells are held to the specification after extraction,
but some faults of the plan would pass every row as first written. This page
lists each known fault with the test or run that covers it. A finding is
closed only when its covering test exists and passes in signoff. When you add
one of these tests, update the status of its row.

The project now contains the multiplier, the bias block and the CDTA at
transistor level, with their rows judged on the schematics (The multiplier, The
CDTA and the bias block), and the cell description loader with its refusal
tests, the primitives with their SPICE, LEF and xschem symbol views, and the
own layout checks. The primitives are the device row, the interdigitated and
common-centroid pair, the ratioed mirror, the split-well PMOS pair, the tap
row and the unit cap_cmim array, each with an isolated NMOS variant where it
applies. Their sixteen test cells
pass the drc, lvs, pex and lef checks of the ``signoff`` command in ``make
check``, together with the mirror, cap-array and follower-gain rows and the
planted fault that removes one ring segment. The own checks for matching,
rings, tie nets, latch-up and wide metal run on every built cell. The hand analysis of
the multiplier reads a table of kit parameters made by single-device decks,
and the multiplier's benches with their post steps run end to end on a
behavioural stand-in in the tests. Not built yet are the memristor, the
blocks' layouts, the other planted faults and the Verilog-A models. Of the
corner crossings, only the multiplier's runs at ss, −40 C on both supplies
and at ff, 125 C, 3.0 V have been made.

Findings of the first review
----------------------------

These findings come from Design review of the first release plan. Its figures
were worked on cut-down circuits with ideal sources, so each is a best case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - With MN's gate held fixed as in the reference paper, the triode pair
       alone leaves a bilinear residual of 2.0 to 4.1% of full scale at the
       best VG of each corner. At ss, -40 C and 3.0 V the follower headroom
       caps VG near 1.1 V and the residual reaches 17.7%. The v1 v2² term
       comes from mobility degradation.
     - Binding (nonlinearity, thd)
     - The gates are driven in antiphase at VREF + VG ± v2/2 from the
       differential input V2. The peak gate stays a saturation voltage below
       VDD, and the pair's source resistance is at least 40 times the input
       resistance of the current followers. The residual grows with channel
       length, so the schematic study must find one geometry and VG that meet
       offset, linearity and headroom together, or state which row it gives
       up and why.
     - The fqam dc bench at the three corners and at the ss cold crossing,
       and a pair-only case with the fixed gate that must show the fault.
     - Partly closed. The multiplier's dc bench judges the nonlinearity row
       on the schematic, and it reads 0.67, 1.32 and 1.86% of full scale at
       tt, ss_hot and ff_cold against 2% in the signoff run of the change
       that added the multiplier, and 0.33, 1.05 and 0.77% since the pair's
       well moved to its drains. ``test_pair_alone_nonlinearity`` in
       ``tests/test_triode_drive.py`` keeps the pair alone with ideal sources
       and VG from the kit table. The fixed-gate drive must stay above 2% at
       every corner and the antiphase drive under it. With the first sizing
       (12u/5u, VG 1.33 V) the antiphase drive left 2.15% at ff_cold. With
       the present sizing (10u/8.5u, VG 1.41 V) it leaves 1.46% in the test
       run of this change and passes,
       so its strict xfail and the row ``miss:drive:antiphase_ff_cold`` are
       removed. At ss, −40 C and 3.0 V the peak gate then rose above VDD, and
       the constant missed at −26.2% and the nonlinearity at 2.99%. With the
       well on the drains and 16u/6.7u followers ``benches/review/crossing.sh
       rows`` reads +12.2% and 0.96% there, and 0.42% FS at 3.3 V (The
       multiplier, Crossings, and PW-0 below).
   * - DR-2
     - A PMOS gate follower with its n-well on VDD has a gain of 0.68 to 0.72.
       The gate difference is then 0.7 v2 and k lands 28 to 32% under the
       hand value at every corner. One ABBA pair in a single well cannot give
       each follower a well of its own.
     - Binding (constant)
     - Each follower sits in an n-well of its own tied to its output, which
       gives a gain of 0.999. The primitives gain a split-well pair that the
       matching check holds.
     - A follower gain bench at the three corners (gain at least 0.99), and a
       split-well test cell through the matching check and signoff.
     - Partly closed. The split-well pair (test cell ``split_well_pair``)
       passes signoff's drc, lvs, pex and lef, and the matching check holds
       it (``test_split_well_dummy_removed``, ``test_split_well_unit_moved``
       and ``test_split_well_wells_joined`` in the matching tests). The
       project's row ``follower_gain`` (at least 0.99) runs the ``follower``
       bench on the extracted split-well cell at the three corners; it read
       0.99896, 0.99885 and 0.99902 at tt, ss_hot and ff_cold in the
       ``make check`` of the change that added the Primitive datasheet. A run
       of the first sizing's follower (9u/5.5u, its current tracking K_N, into
       the 12u/5u triode gate) on the kit's models,
       ``benches/review/dr2_gate_follower.spice`` through ``run.sh``, reads
       0.9996, 0.9997 and 0.9996 at tt, ss_hot and ff_cold, and 0.69, 0.68 and
       0.69 with the well on VDD. The multiplier's gate followers (9u/6.7u)
       each sit in an n-well on their own source, and its constant row reads
       −6.63, +9.65 and +2.57% at tt, ss_hot and ff_cold in the signoff run
       of the change that added the multiplier, where a gain near 0.7 would
       put it about 30% low. The multiplier's layout, which would hold the
       followers in the split-well pair, is not built yet.
   * - DR-3
     - Every mV of pair or follower mismatch costs 0.5% of full scale, every
       mV of V_P - V_N costs 1.3 to 1.6% and every mV of OTA offset about 1%.
       The CDU copy mismatch counts 2.5 to 4.3 times. A 2u/1u pair alone
       gives 9 to 11% at 3 sigma against the 5% limit, and class-A copies at
       10u/1u give about 19%.
     - Binding (offset)
     - The hand analysis keeps an offset budget with every term. The current
       followers are class-AB regulated and one differential servo holds
       sigma(V_P - V_N) under 0.6 mV. The triode devices get about 60 µm² of
       gate each and the gate followers about 50 µm². If sizing cannot close
       the budget, offsets are cancelled by a correction that does not droop
       (IS-3).
     - Each budget coefficient checked against a second simulation at one
       point, and a 40-sample schematic Monte Carlo at the three corners
       before layout.
     - Closed on the schematic. ``titmouse.analysis`` keeps every term (Hand
       analysis of the multiplier), now with one for the followers' PMOS
       copies. The coefficient per mV of V_P - V_N is held within
       10% of a second simulation
       (``test_offset_per_mv_of_source_difference_matches_the_pair``, 1.452
       against 1.454% FS), and so are the coefficients per mV at MP's gate
       and per percent of its width (``test_offset_per_mv_at_the_gate_matches_the_pair``,
       ``test_offset_per_percent_of_width_matches_the_pair``), and the copy
       mismatch is held within 25% of a 100-sample Monte Carlo of the copy
       mirror (``test_copy_mismatch_matches_a_monte_carlo_of_the_mirror``,
       0.224 against 0.234%). With the first sizing the terms add to 4.92%
       at 3 sigma at tt before any mean. In the signoff run of the change
       that added the multiplier, with 40 samples at each corner, the
       multiplier's offset reads −4.38 to +4.36, −3.47 to +4.19 and −4.73 to
       +3.70% of full scale at tt, ss_hot and ff_cold (mean ± 3 sigma), and
       offset_v2 stays within −4.04 and +3.45%, against ±5%. No correction
       is used. The CDTA's own rows read V_P − V_N within ±1.38 mV, the OTA
       offset within ±1.11 mV and the copy mismatch within ±0.85% in the
       same run, against 1.75 mV, 2.40 mV and 0.95% (The CDTA and the bias
       block). ``python -m titmouse.offset_terms`` in that change mismatches
       one group of devices at a time, and every group's 3 sigma lies within
       1.5 times its budget term (The multiplier, Offset, term by term).
   * - DR-4
     - The first offset figure was the signed largest magnitude of the fitted
       a v1 + b v2 + c. Its sign came from round-off and it folded a
       systematic curvature term (0.2 b = +1.19%) into sigma, so mean ± 3
       sigma misread both the design and the planted fault.
     - Weakens a check
     - Offset is read signed at fixed points of zero product. Row offset
       reads VO at v1 = +200 mV and v2 = 0, and row offset_v2 reads VO at
       v1 = 0 and v2 = +200 mV. Each is held as mean ± 3 sigma over 40
       samples at every corner.
     - Unit tests of the offset measurement with both signs and a missing
       point that must fail, and the halved-width fault.
     - Partly closed. ``titmouse.measure`` reads both offsets at the fixed
       grid points, signed. ``test_offsets_keep_their_signs`` (both orders of
       unequal a and b), ``test_dc_command_fails_on_a_bad_grid`` (a missing
       and a repeated point) and ``test_plateau_counts_only_after_the_hold``
       cover it, and the stand-in run of ``tests/test_fqam_benches.py`` reads
       +5.04 and -1.01% FS as its parameters predict. The halved-width fault
       is not built yet.
   * - DR-5
     - With the gate and drain voltages of the bias replica taken from a VDD
       divider, k / k_tt reaches +32 to +58% at ss, -40 C and 3.0 V and
       scales as 1/VDD (+10% at 3.0 V).
     - Binding (constant at a crossing)
     - The replica takes its overdrive and drain voltage from a
       diode-connected device of the same type. The VDD term that remains is
       budgeted.
     - The constant row at the ss cold crossing, and a VDD sweep from 3.0 to
       3.3 V at schematic level.
     - Partly closed. The bias block takes the replica's threshold from an
       NMOS diode and its overdrive from VDD/3 (The CDTA and the bias block).
       The ratio bench reads k at 3.0 V and at 3.3 V at every corner against
       the row ``bias_constant`` (±25%), +6.6 and −7.4% at tt, +8.7 and
       −7.0% at ss_hot and +17.0 and +2.6% at ff_cold in the signoff run of
       the change that added the multiplier. The review run of the
       multiplier's dc bench at both supply ends in that change (The
       multiplier, Review runs) reads its constant at +6.2 and −6.6% at tt,
       +9.7 and −6.2% at ss_hot and +9.3 and +2.6% at ff_cold (3.0 V, then
       3.3 V). At ss, −40 C and 3.0 V ``benches/review/crossing.sh`` reads the
       bias block's constant at +12.0% and the multiplier's at +12.2% since
       the pair's well moved to its drains; before, the multiplier's read
       −26.2% for the gate headroom of DR-1.
   * - DR-6
     - Eq. (3) with the triode K_N of MP overstates the OTA's gm, which
       measures 0.66 to 0.85 of that value at 1 to 30 µA per square. The
       input resistance of the current followers costs about 9% of k. The
       constant then reads 7 to 33% above the hand value and both model rows
       fail.
     - Binding (constant, model)
     - The hand analysis reads the saturation parameter and slope factor of
       the OTA device at its own bias and carries the follower loss factor.
       The Verilog-A models take their parameters from it.
     - An analysis test that holds gm and k within 5% of a second simulation
       at one point.
     - Partly closed. ``test_ota_gm_matches_a_differential_pair`` holds gm
       of eq. (3) with the OTA device's own saturation parameter and slope
       factor within 5% of a differential pair on its tail, and
       ``test_pair_constant_matches_the_pair_with_ideal_virtual_grounds``
       holds K_N W/L within 5% of the pair's fit (396.7 against 391.8
       µA/V²). ``test_follower_loss_matches_a_pair_behind_its_input_resistance``
       holds the loss factor within 5%. The analysis reads eq. (3) with the
       triode K_N as 1.49 to 1.60 times the gm it uses. The Verilog-A models
       are not built yet.
   * - DR-7
     - Driving 0.5 pF at 20 MHz at ss_hot needs at least 63 µS of gm. With
       K_N tracking, every bias current is 2.6 times larger at ff_cold, so
       the OTA draws at least 139 µA and class-A followers carrying the
       pair's 83 µA peak at least 293 µA. The total of 432 µA is over the
       400 µA limit.
     - Binding (supply_active)
     - Class-AB followers, a supply budget at ff_cold in the hand analysis,
       and an OTA at 1 to 3 µA per square once DR-6 is fixed. The supply
       bench reads the worst input state (IS-5).
     - The supply rows at ff_cold at schematic level before layout.
     - Closed on the schematic. The supply budget of ``titmouse.analysis``
       gave 643 µA at ff_cold with the first sizing (Hand analysis of the
       multiplier). The drawn multiplier, with a smaller pair, meets the row
       (The multiplier, Sizing study). The supply bench reads the largest
       VDD current over the 9 × 9 input square, 249.9, 140.1 and 384.1 µA
       at tt, ss_hot and ff_cold against 400 µA in the signoff run of the
       change that added the multiplier, the last at v1 = v2 = −200 mV. The
       CDTA's own row reads 288.9 µA at ff_cold in the same run, under its
       342 µA share (review case CR-4).
   * - DR-8
     - The two-NMOS inverting buffer of the memristor has no bias current for
       PD to gate and draws 14 to 837 µA with PD asserted. At the paper's
       10u/1u size it draws over 400 µA even when active. With substrate
       bulk its output sits about 300 mV under VREF with a gain near -0.5,
       and a ratioed version still moves 9 to 75 mV over the corners.
     - Binding (memristor supply_powerdown), stretch (pinch)
     - Both buffer NMOS sit in isolated p-wells tied to their own sources,
       which gives a gain of -0.98 and an output near VREF. PD drives the
       gate of the load device, and in power-down the driver's drain path is
       also cut and the output held at VREF (IS-1, RB-1). The buffer counts in the
       active budget.
     - The memristor supply bench with PD asserted, counting VREF current as
       well, and a buffer level and gain bench at the three corners and the
       crossings.
     - The memristor schematic and both benches are not built yet.
   * - DR-9
     - Each mV of V_P - V_N gives 7 to 8% pinch error, so the row needs
       0.25 mV. At 1 MHz the capacitance on IN must stay under about 92 fF at
       ss_hot, and the gate of a 10u/1u buffer device alone is 45 fF.
     - Stretch (pinch)
     - The servo of DR-3, and a memristor pair sized so that its memductance
       is at least 50 ω C_IN at ss_hot.
     - The loop bench at 1 MHz after extraction, printing pinch and C_IN.
     - The loop bench is not built yet.
   * - DR-10
     - The matching check grouped devices by a labelled gate net. Every unit
       of a 1:4 mirror shares that net, so a layout with the input unit two
       pitches off the centroid of the outputs passed. Unlabelled inner nets
       of the blocks could not be grouped at all.
     - Weakens a check
     - The check extracts connectivity with klayout.db (LayoutToNetlist) and
       finds each member by its terminal nets as described, the drain for a
       mirror. A described member that is missing fails.
     - A mirror case with a moved unit that must fail.
     - Closed for the primitives. ``test_mirror_input_moved_two_pitches``
       swaps the mirror's input unit with the output unit two places away and
       compares the reported offsets with a hand calculation, with and
       without labels. ``test_unit_moved_0p3_um``, ``test_unit_mirrored``
       and ``test_end_dummy_removed`` cover the three layout faults that
       signoff's LVS passes. The blocks' unlabelled inner nets are named
       through the reference netlist (``test_labels_removed_pass_by_reference``).
   * - DR-11
     - An isolated NMOS pair whose n-well wall is missing or has a 1 µm gap
       is DRC-clean and passes the LVS of signoff, because Magic treats any
       p-well over nBuLay as apart from the substrate. In silicon VREF would
       be shorted to the substrate. The extracted netlist also carries no
       well junction capacitance for the isolated well or the split wells.
     - Weakens a check, and the bandwidth of the gate drive reads high
     - The own ring check proves every isolation wall closed around its
       nBuLay. Benches add the kit's well diodes, sized from the layout,
       wherever a well sits on a signal node.
     - An isolated pair with a gap in its wall and one with no wall, both of
       which the ring check must fail.
     - Partly closed. The ring check fails ``test_wall_with_gap`` (a 1 µm
       gap) and ``test_no_wall``, and passes every built cell, the isolated
       triode pair and ``mixed_groups`` among them. The planted fault
       ``ring_segment_removed`` is caught by the ring check in signoff. The
       well diodes in the benches are not built yet.

Cases of the second review
--------------------------

A second review read the plan for cases that pass a row while the block
fails. Each of cases IS-1 to IS-6 below held on reading titmouse-cells
architecture. The blocks are not built yet, so no block was simulated. Cases
IS-1 and IS-6 were run on cut-down circuits with ideal sources, the study
decks in ``benches/review`` (run by ``benches/review/run.sh``). The rules
adopted are stated as requirements of the design in Blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Case
     - Where in the plan
     - Rule adopted
     - Status
   * - IS-1
     - In power-down PD takes the buffer's load gate to VSS, but the
       driver's gate stays at IN, which rests at VREF. The driver pulls the
       buffer output, and with it the drains of MP and MN, towards VSS. Those
       drains sit in the p-well tied to VREF, so their junctions forward-bias
       and VREF feeds tens to hundreds of µA. The n+, p-well and n-well also
       form an NPN that draws from VDD, which the MOS model does not show.
       The figure idd_pd_ua counts only VDD, so the row passes. In the
       cut-down run (10u/1u buffer, 10u/6u pair with gates at VREF + 1.2 V)
       the output fell to 0.76 V at tt and 0.78 V at ss, 125 C. The p-well's
       VREF source then gave 36 to 38 µA, P and N each gave 122 to 255 µA
       through the pair, and VDD gave under 1 pA. The NPN is not in the
       model, so the run cannot show it.
     - Memristor emulator
     - In power-down the driver's path is cut as well and the buffer output
       is held at VREF. The figure idd_pd_ua also counts the current drawn
       from VREF. With a cut switch and a hold switch to VREF every
       power-down current in the same run fell below 20 pA. A cut placed
       under the driver's source moved the active output 112 mV above VREF
       at tt, so the cut goes in the driver's drain path (RB-1).
     - Not built yet, listed in ``signoff/pending`` under
       ``memristor:spec:supply_powerdown``.
   * - IS-2
     - The crossings run only the shortest bench of each block, the supply
       bench, which prints current alone and cannot show a block that has
       stopped working. At ss, -40 C and 3.0 V the fqam's peak gate of 2.8 V
       leaves 0.2 V for the follower source and the gate drive clips. At sf
       and fs the VG taken from a PMOS no longer tracks the NMOS threshold.
     - Corner crossings
     - Every bench that holds a binding row runs at every crossing, and the
       memristor loop bench runs there too. These runs stay outside CI.
     - Partly run. ``benches/review/crossing.sh`` runs every bench of the
       multiplier and the blocks' operating, ratio and start-up benches on
       the schematics at ss, −40 C on both supplies and at ff, 125 C, 3.0 V,
       without mismatch and outside CI, and ``crossing.sh rows`` holds the dc
       bench's rows there over 40 samples (The multiplier, Crossings). Every
       dc row holds at those crossings. The sf, fs and capacitor crossings
       and the memristor's runs are not made yet, and stand under
       ``release1:study:crossings``.
   * - IS-3
     - An offset cancelled once at power-down release and held on a
       capacitor droops. At 125 C a leak of 1 pA on 1 pF moves it 1 mV per
       millisecond, and each mV of V_P - V_N costs 1.3 to 1.6% of full scale,
       so the 5% limit is passed after about 4 ms.
     - Offset budget
     - Offset is cancelled only by a correction that does not droop (static
       trim bits) or by one refreshed during operation. The offset rows are
       also read after a long active hold.
     - Met on the schematic. The dc bench holds the inputs at zero for 10 ms
       after the release before it reads the offset points, and nothing in
       the multiplier holds a correction. In the signoff run of the change
       that added the multiplier the offset row is met at every corner, and
       the output at zero input moves by at most 0.015 mV over the hold. The
       row stays in ``signoff/pending`` under ``fqam:spec:offset`` until the
       layout exists.
   * - IS-4
     - One IB biases the current followers, the servo and the OTA. Tuning
       the memristor from 1 MHz down to 1 kHz needs IB 1000 times lower,
       which starves the followers. Their input resistance rises about 1000
       times and the pair's source resistance no longer reaches 40 times it.
     - Blocks, Memristor emulator
     - The cdta has two bias inputs. IBF is fixed and biases the followers
       and the servo, and IB sets the OTA tail alone. The memristor brings
       out IBF as well.
     - Not built yet, listed in ``signoff/pending`` under
       ``memristor:spec:pinch``.
   * - IS-5
     - The active supply bench sets no input state. At v1 = v2 = 0 the pair
       carries nothing and the class-AB followers draw little, while at
       v1 = -200 mV the block may draw about 470 µA against 400 µA.
     - Specification and benches
     - The figure idd_active_ua is the largest VDD current over the ±200 mV
       input square, taken at least at the corners and the centre of the
       9 × 9 grid. For the memristor it is the largest over the ±50 mV input
       range.
     - Met for the multiplier on the schematic. Its supply bench reads the
       largest VDD current over the 9 × 9 grid, 384.1 µA at ff_cold at
       v1 = v2 = −200 mV against 296.9 µA at the centre, in the signoff run
       of the change that added the multiplier. The row stays in
       ``signoff/pending`` under ``fqam:spec:supply_active`` until the layout
       exists. The memristor's bench is not built yet
       (``memristor:spec:supply_active``).
   * - IS-6
     - The bandwidth bench names no input. Driving v1 with v2 at 200 mV
       bypasses the gate followers, whose pole (25 µS into about 0.4 pF,
       10 MHz) limits the v2 path. In the cut-down run a 4u/1u PMOS follower
       at 3.1 µA (gm 24.9 µS) into 0.4 pF had its -3 dB point at 9.66 MHz
       at tt, within 2.5% of gm / (2 pi C). Twice the current gave only
       14.3 MHz.
     - Specification and benches
     - Bandwidth is measured from v1 with v2 at +200 mV and from
       differential v2 with v1 at +200 mV, and bandwidth_mhz prints the
       lower of the two.
     - Built, and the row is missed. The ac bench prints the lower of the
       two paths, and in the signoff run of the change that added the
       multiplier the v2 path is the lower at every corner, 1.88, 0.93 and
       2.75 MHz at tt, ss_hot and ff_cold against 7.70 MHz from v1 at tt. The
       row stands in ``signoff/pending`` under ``fqam:spec:bandwidth`` and,
       with its best figure, ``fqam:spec:bandwidth/schematic`` (The
       multiplier, Rows not met).
   * - IS-7
     - The settle bench's final value, the last microsecond of an 11 µs
       run, drifted up to 1.6%, so settling read short.
     - Benches
     - The final product is the DC point with PD released; a moving end fails.
     - Built: ``test_settle_command_waits_for_the_slow_approach``.
   * - IS-8
     - Blocks added VREF current into idd_pd_ua, but the multiplier's bench
       reads VDD alone; in power-down with v1 negative, VREF feeds V1
       through MP and MN.
     - Blocks
     - The sum holds for the CDTA and the memristor alone.
     - Documented, no test.
   * - IS-9
     - 16u followers raised P's least current at ff_cold to 0.48 µA; ff_cold
       settled in 6.87 µs.
     - CDTA
     - Bleeds from each sourcing mirror into its sinking diode; wider clamps.
     - Met, 1.41 µs: ``test_total_is_near_the_settle_bench``.


Review of the block rules
-------------------------

The rules in Blocks changed the plan, so they were read once more, apart
from both reviews above, against the plan and the specification. That
reading worked the cases below by hand and with short ngspice runs of single
devices and a bare two-NMOS buffer, not of any block. Those runs were made
for the reading alone and are not kept in the repository, so their figures
stand as estimates until the covering benches exist. Its fixes are taken
into Blocks. None of the covering tests is built yet, and each stands under
the pending row named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB-1
     - A power-down switch under the driver's source unbalances the
       memristor buffer. With 4u/2u buffer devices on their own wells, a
       20u/0.6u switch there moved the output 6.5 to 10.7 mV above VREF over
       the corners and crossings, and a 100 µm switch still 1.3 to 2.1 mV.
       At 2.1 mV the current at the zero crossing is about 4% of its peak
       at 50 mV, against a pinch limit of 2%. The same switch between the
       output and the driver's drain gave 0.08 to 0.20 mV.
     - Stretch (pinch)
     - The cut is placed in the driver's drain path, where the driver stays
       in saturation.
     - A buffer operating-point bench printing V(OUT) - VREF at every corner
       and crossing, failing above 0.5 mV. Not built yet
       (``memristor:spec:pinch``).
   * - RB-2
     - Leakage from the n-well walls at VDD into the p-wells at VREF leaves
       through VREF, so a signed sum of the two currents can pass. With
       1.3 µA from VDD and 0.5 µA returned through VREF it reads 0.8 µA.
     - Weakens a check (supply_powerdown)
     - The figure idd_pd_ua is the magnitude of the VDD current plus the
       magnitude of the VREF current, and both parts are printed.
     - A 1.375 MΩ resistor from VDD to VREF with PD asserted must make the
       figure exceed 1 µA. Not built yet
       (``memristor:spec:supply_powerdown``).
   * - RB-3
     - The memristor's IB and IBF come from outside. An ideal source into a
       pin that opens in power-down leaves no operating point, and a shunted
       one is counted or not depending on where the bench ties it. In active
       mode, 390 µA from VDD plus 15 µA into IB and IBF passes the 400 µA
       row. A DC sweep of IN also integrates onto the capacitor and drives
       the state to a rail.
     - Contradiction, weakens both supply rows
     - The bench feeds IB and IBF from VDD through PMOS mirror outputs, so
       their current is counted, with IB at its 1 MHz value and MODE fixed.
       The state node is held during the sweep.
     - A planted fault that shunts IBF to VSS in power-down must fail
       idd_pd_ua. Not built yet (``memristor:spec:supply_powerdown``).
   * - RB-4
     - The offset hold has no length, and a .dc sweep gives a held or
       refreshed node no defined value. A refreshed correction on 1 pF
       leaking 5 pA droops 5 mV per ms, so a read 100 µs after release sees
       0.75% of full scale and the read just before a 1 ms refresh 7.5%,
       past the 5% row. Static trim bits need trim ports, which the fqam
       does not have.
     - Contradiction, weakens the offset rows
     - Offset is read in a transient just before a refresh, over at least
       two refresh periods, and after a hold of at least 10 ms in a design
       without refresh. Static trim needs trim ports and a trim procedure
       for each sample before it can be chosen.
     - A planted correction held on 1 pF with a 5 pA leak must fail the
       offset row. Not built yet (``fqam:spec:offset``).
   * - RB-5
     - The model rows are held only at tt. At ss, -40 C and 3.0 V the
       constant row lets k sit up to 25% from the hand value, so the model
       error can reach about 25% of full scale against 5%, and running every
       binding bench at the crossings would demand a mend that the plan
       forbids.
     - Contradiction
     - A row limited to named corners is left out of the crossing runs.
     - The crossing runs. Not built yet (``release1:study:crossings``).
   * - RB-6
     - The retention bench never runs at its leakiest corner. The off OTA
       output devices (4u/1u NMOS and 8u/1u PMOS) leak 43 pA at ss_hot and
       128 pA at ff, 125 C, so with 1 pF and VG - V_C = 0.2 V a 100 µs
       power-down moves the memductance by 2.2% and 6.4%.
     - Stretch (retention)
     - The retention bench runs at the crossings, ff at 125 C among them.
     - The crossing runs. Not built yet (``release1:study:crossings``).


Review of the CDTA and bias block
---------------------------------

The bias block and the CDTA departed from the plan in three ways: the
replica's overdrive comes from VDD/3 with a diode cancelling its threshold,
P's follower currents are copied into N so that N's follower carries only
I_N − I_P and alone feeds Z, and the OTA is two five-transistor OTAs. One
fresh reading, given only the specification, the plan and a description of
these changes, worked cases through them with ngspice on the schematics and
on a stand-in of the multiplier (the triode pair and two gate followers of the
benches' sizes, Z tied to XN into 0.5 pF). It ran no Monte Carlo. The failing
cases below are its figures. Cases it tried that did not fail: start-up with
1 ns, 10 µs and 1 ms VDD ramps at every corner, the power-down currents (0.9 to
4.1 nA from VDD with four bias blocks, under 0.3 nA from VREF, no junction
forward biased), the release (0.58, 1.04 and 0.42 µs), V_P − V_N over the input
square (under 0.19 mV) and the followers' headroom at ss_hot and 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - CR-1
     - The multiplier's bandwidth from v2 reads 2.3, 1.0 and 3.5 MHz at tt,
       ss_hot and ff_cold against 20 MHz. The CDTA alone passes 0.87 of the
       difference to Z at 1 MHz and 0.17 at 10 MHz at tt: the copies are long
       mirrors at a standing current of 4.5 µA, and the P loop is compensated
       with 1 pF.
     - Binding (bandwidth)
     - Short copies at a higher standing current and faster follower loops,
       traded against the copy-mismatch and supply rows in the multiplier's
       sizing study.
     - Open. The multiplier's bandwidth row reads 1.88, 0.93 and 2.75 MHz at
       tt, ss_hot and ff_cold against 20 MHz in the signoff run of the change
       that added the multiplier (The multiplier, Rows not met).
       ``test_difference_reaches_z_at_20_mhz`` (this case) and
       ``test_common_mode_stays_out_of_z_at_1_mhz`` (CR-2) stay strict
       expected failures, listed as ``miss:cdta:difference_at_20_mhz`` and
       ``miss:cdta:common_mode_at_1_mhz``. The failing tests read 0.06 of the
       difference at 20 MHz and 59% of a common-mode current at 1 MHz in the
       test run of this change.
   * - CR-2
     - P's current reaches Z through the copies into N and N's follower, so
       the common-mode current no longer cancels once the copies lag. With
       v2 = 0 and 1 MHz on v1 the stand-in's VO carries 46 mV of fundamental
       at tt, about the size of the real product, and THD with the sine on
       v1 is 13 to 19% against 2%. A 10 ns common-mode step dips VO by 61 to
       85% of full scale.
     - Binding (thd, nonlinearity)
     - Matched paths from P and from N to Z, or a matched delay in N's path.
     - Open. The multiplier's THD reads 7.69, 9.67 and 8.04% at tt, ss_hot
       and ff_cold with v1 carrying the sine, and 1.27, 1.25 and 1.08% with
       v2, against 2%, in the signoff run of the change that added the
       multiplier. ``test_common_mode_stays_out_of_z_at_1_mhz`` is a strict
       expected failure, listed as ``miss:cdta:common_mode_at_1_mhz``, and
       its reading in the test run of this change is given under CR-1.
   * - CR-3
     - In the memristor, IB is tuned down 1000 times with IBF fixed, and the
       CDTA's common-mode lag of CR-2 then dominates: the pinch error is 1.8
       to 4.4% at 10 kHz and 18 to 42% at 100 kHz, against 2%.
     - Stretch (pinch)
     - The fix of CR-2.
     - Open. The memristor loop bench at IB / 1000 is not built yet
       (``memristor:*``).
   * - CR-4
     - At v1 = −200 mV and v2 = +200 mV at ff_cold the CDTA draws 367.5 µA,
       and with two bias blocks 424 µA against 400 µA. The pair's sourced
       current comes from VDD through P's follower and again through the copy
       into N, which feeds N's own pair current, and the two OTA tails take
       124 µA.
     - Binding (supply_active)
     - One OTA with a second, mirrored output, and a lower tail ratio.
     - Closed on the schematic. With the smaller pair stand-in (10u/8.5u)
       the row ``cdta_supply`` reads 186.7, 87.6 and 288.9 µA at tt, ss_hot
       and ff_cold against 342 µA in the signoff run of the change that added
       the multiplier, and its pending row is dropped. With the 12u/5u
       stand-in it read 386 µA at ff_cold. The multiplier's own supply row
       is met at 384.1 µA at ff_cold in the same run (DR-7).
   * - CR-5
     - With IB at 1 / 1000 and 1 pF on XN, a power-down of 100 µs moves the
       stored voltage by +88 to +101 mV. The OTA outputs float in power-down,
       but the load diode's node LN rises while PD is asserted and the copy
       at XN passes its charging current to the capacitor, and after the
       release the IB diode node recharges at 10 nA for tens of µs.
     - Stretch (retention)
     - Output switches that PD opens and that close only once the OTA has
       settled, and tails cut in series rather than by grounding the IB diode.
     - Open. The retention bench is not built yet (``memristor:*``).
   * - CR-6
     - k rises 15 to 18% from 3.3 V to 3.0 V in a four-point reading, so it
       goes about as VDD to the power −1.5, and at ff and 3.0 V it lies 26%
       above the tt value at 3.3 V.
     - Weakens a check
     - Hold the constant at both ends of the supply at every corner, against
       the hand value.
     - Closed for the bias block. The row ``bias_constant`` reads the
       constant at 3.0 V and at 3.3 V at every corner against the hand value
       (−7.4 to +17.0% in the signoff run of the change that added the
       multiplier), and The CDTA and the bias block gives the VDD term. The
       multiplier's constant at both supply ends is read by its DR-5 run in
       that change (The multiplier, Review runs).

Review of the placement and tie-net rules
-----------------------------------------

The matching check gained the pitch, strip, well-outline and dummy-ring rules,
and the ``ties`` check was added (Primitive datasheet, Placement and tie
nets). One fresh reading, given only the specification, the plan and the
first wording of these rules with the README's layout conventions, worked
cases through them by hand. It read no source and ran no tool. It found that
every case it was given fails or passes as a designer would want: the
swapped supplies of the isolated pair, a unit moved 0.3 um, 5 nm and two
units by unequal amounts, a ring dummy of the cap array removed, a run moved
off its strip, a split well moved whole, swapped labels in a cell of three
groups and a well on an output labelled only on a Metal2 track. Its other
findings follow. Where it read an ambiguity that the code already settles,
the row says how.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - TR-1
     - A well on a net that is not a port (the multiplier's follower wells
       on the follower outputs) carries no label and would fail.
     - Fails a good layout
     - None needed now: the description refuses a tie net that is not a
       port, so every tie net carries a label.
     - Open for the block layouts, whose inner tie nets need another way to
       be named.
   * - TR-2
     - A ring labelled VSS twice could read as two labels.
     - Ambiguous
     - Labels are compared as a set of names.
     - Closed. ``test_ring_labelled_twice_with_one_name`` passes.
   * - TR-3
     - Read through the substrate, a plain NMOS group's ring whose Metal1
       tie to the substrate ring is cut still reads VSS.
     - Passes a bad layout
     - Taps are read through contacts and metal alone.
     - Closed. ``test_group_ring_tie_cut`` fails the cut ring.
   * - TR-4
     - The clause "holds no described unit" read on substrate taps would fail
       triode_pair.
     - Ambiguous
     - The clause applies to wells only, and every substrate tap takes the
       ring's net.
     - Closed. ``test_built_cell_passes[triode_pair]`` of the ties check.
   * - TR-5
     - One well whose units are described on two nets.
     - Ambiguous
     - The well fails with a line naming both nets.
     - The generator draws no such well; the branch has no test.
   * - TR-6
     - A label off its metal is dropped without a word, and a tie net's
       label on a signal's track passes while the ring keeps its own.
     - Passes a bad layout
     - A label on no metal of its layer fails, and so does a tie net's label
       on a net with no tap of that net.
     - Closed. ``test_label_off_metal`` and ``test_tie_label_on_a_signal_net``.
   * - TR-7
     - Parallel devices merged in extraction would make one device of a
       member's units.
     - Ambiguous
     - The extraction keeps each gate as a device, and the generator's unit
       is a one-finger PCell.
     - Closed. ``test_built_cell_passes`` of the matching check on the cells
       with two fingers a member.
   * - TR-8
     - The origin of the places, the median of an even count and the sign are
       not written. In a run of three devices a 5 nm move can name a
       neighbour.
     - Ambiguous
     - The pitch is pooled over the row, each run starts where most of its
       devices sit, and the sign is positive to the right. The naming of a
       neighbour in a three-device run stands, written down.
     - Closed by the datasheet's wording; the finding still fails the row.
   * - TR-9
     - In a row with strips, the end dummies might be left out of the pitch.
     - Ambiguous
     - The end dummies belong to the first and last runs.
     - Closed. ``test_tap_row_end_dummy_off_pitch``.
   * - TR-10
     - Midway, alike and on a column had no tolerance.
     - Ambiguous
     - Each fails at half the 5 nm grid or more, as the places do.
     - Closed. ``test_cap_ring_dummy_moved`` (2 nm passes, 3 nm fails).
   * - TR-11
     - Both end columns of the cap array moved out 0.1 um alike pass. The
       review read that the end units would then see more bare bottom plate
       than the inner units. In the generator the members' plate runs past
       the end units by a length set by the units alone, so that does not
       follow, but the end dummies' distance from the end units is unheld.
     - Passes a bad layout
     - Hold the end dummies at their drawn distance from the end units.
     - Open. ``test_cap_end_columns_moved_out_alike`` is a strict expected
       failure, listed in ``signoff/pending``.
   * - TR-12
     - The conventions did not say that the dummy rows cover the end columns.
     - Ambiguous
     - The README's conventions now say so.
     - Closed. ``test_built_cell_passes[cap_array]``.
   * - TR-13
     - "One line" at any angle admits a staircase row.
     - Passes a bad layout under one reading
     - Every gate centre of a row lies at one height, the four split wells
       included.
     - Closed. ``test_row_unit_off_line`` moves one unit 5 nm up.
   * - TR-14
     - A split well's n-well edge moved with no gate moved passes.
     - Passes a bad layout
     - Each well's n-well and n+ ring stand alike about its own gates in all
       four wells.
     - Closed. ``test_split_well_edge_moved``.
   * - TR-15
     - What a tap strip is, and the strip count of a row whose places are not
       whole runs.
     - Ambiguous
     - A strip is tap Activ across the whole height of the gates. The
       description refuses places that do not cut into equal runs.
     - Closed. ``test_tap_strip_removed``.
   * - TR-16
     - On a drawn layout the centroid limit's inside case now also carries a
       pitch finding.
     - Test gap
     - The inside cases expect no centroid finding and exactly the pitch
       finding; the cases just past expect the centroid finding.
     - Closed. ``test_centroid_limit``, ``test_interdigitated_limit``,
       ``test_tap_row_limit``.
   * - TR-17
     - A unit moved 2 nm passes both rules.
     - Passes a bad layout unless DRC fails it
     - The kit's DRC fails an off-grid shape (rule 3.1, Offgrid).
     - Closed. A ``signoff run --only drc`` of nmos_row and cap_array with
       the 2 nm moved unit and dummy of these tests failed both cells on the
       Offgrid rules.
   * - TR-18
     - A cap array's dummy frame cut from the ring.
     - Passes a bad layout unless a check holds the dummies' net
     - The matching check already takes a dummy only on a labelled body net.
     - Closed. ``test_cap_dummy_frame_cut_from_ring``.
   * - TR-19
     - The README's rows were narrower than the datasheet.
     - Minor
     - The rows now list the same conditions.
     - Closed.

Review of the speed budget and the redrawn CDTA
-----------------------------------------------

The plan's Speed budget section and its review (SR-1 to SR-6) came after the
first drawing of the multiplier missed bandwidth, THD and settling. The speed
budget is now code (Hand analysis of the multiplier, Speed budget), and the
redrawn CDTA's page (The CDTA and the bias block, Redrawn CDTA) was designed
with it. The SR rows say where each finding stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - SR-1
     - Z's pole needs gm that tracks K_N, and holding the full scale makes
       the CDU's current rise with K_N, so 20 MHz at ss_hot may not fit 400 µA
       at ff_cold.
     - Binding (supply, bandwidth)
     - A closed-form lower bound of the ff_cold supply in the budget, with and
       without trim.
     - Bound built: ``supply_bound`` and ``reach`` in ``titmouse.speed``,
       printed by ``make analysis``, tested by hand where the OTA gates
       vanish and just inside and past the supply row
       (``tests/test_speed_inputs.py``). It reads 1040 µA untrimmed and
       530 µA trimmed with the input floors, so the bandwidth row is out of
       reach by analysis. Checking the bound against a schematic's supply and
       bandwidth waits for the redrawn CDTA's drawing.
   * - SR-2
     - At the v1 bandwidth point every class-AB copy idles, and copies sized
       for matching reach 2 to 7 MHz there.
     - Binding (bandwidth)
     - Floors set by each node's budgeted pole, counted at ff_cold.
     - The budget's state v1 holds every node at its idle current; the
       drawing's v1 path is predicted at 2.2 MHz at ss_hot against 3.06 MHz
       measured. The redrawn page holds its floors on a K_P branch; its ac
       bench at three corners waits for the drawing.
   * - SR-3
     - The input step and the poles share the allowance, and P and N reach Z
       through different numbers of stages.
     - Binding (bandwidth, THD)
     - One allowance of 2.5 dB; paths matched in delay.
     - The budget prints each path's input step and the common-mode leak at
       2 MHz (55.5, 28.5 and 60.6% for the drawing). The page matches the
       delays (0.2 to 1.9% predicted); CR-2's strict expected failure and the
       thd bench cover it once drawn.
   * - SR-4
     - Trim at 27 C drifts: a copy at fixed current brings back about 20% of
       its term, and a trim current from a fixed branch moves VO as 1/gm.
     - Risk (offset)
     - Trim current from the K_N tail, two codes, the untrimmed term at 20%
       FS or less.
     - The page follows it, with the search order of RR-5. Open: the offset
       rows with the trim search over 40 samples at three corners, untrimmed
       figure beside them.
   * - SR-5
     - A follower at fixed current leaves 0.29 V at 3.0 V for a current
       source that needs 0.35 V or more.
     - Risk (nonlinearity, THD)
     - Followers on a K_P branch, current source at 0.2 V or less, its drain
       in the follower's pole.
     - The page's followers are 9u/5u on the K_P branch inside the VG window
       of RR-7. The follower's pole is held against a simulation
       (``test_follower_matches_its_pole``, within 5% at tt and ss_hot). The
       dc and thd benches at ss_hot and the ss cold crossing wait for the
       drawing.
   * - SR-6
     - An OTA load mirror inside the Z-to-XN loop near the Z pole leaves about
       25° of margin, and a floor that reaches the OTA sets gm too high for
       the memristor.
     - Minor (stability); stretch (pinch)
     - Inner mirror poles at two to three times the Z pole; floors in the
       IBF branches only.
     - The budget prints the OTA mirror and the Z loop's margin; the Z loop
       is held against a loop-gain simulation (60.1° against 60.3° at tt,
       ``test_z_loop_margin_matches``). The page's OTA mirror sits at three
       times the Z pole with 72° at ss_hot; its OTA takes IB alone.

One fresh reviewer was given only the specification, the plan and the first
version of the page, and worked cases by hand and with ngspice on cut-down
circuits (the triode pair with an R‖L model of the loops, 1:1 mirrors over
300 mismatch samples, the followers' V_SG, the input diodes at the ss cold
crossing). Its findings, and what the page does about them:

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - RR-1
     - The offset budget counts copy mismatch on each input's net current
       only. With each half's standing current through its own copies
       (sigma 0.47 to 0.92% for the 8u/8u NMOS mirror, 300 samples), the
       untrimmed offset is 11.1 to 13.5% FS and offset_v2 10.0 to 12.3%, not
       10.6%, and the standing term follows K_P, so about 14% of it returns
       after trim.
     - Risk (offset)
     - The page prints the review's figures and the trimmed ±3.4% at
       ss_hot. The budget's per-half standing term is not added yet, because
       the direct topology's offset terms belong with its drawing.
     - Open: the offset bench untrimmed and trimmed over 40 samples at
       ss_hot, and a copy-chain Monte Carlo in the match bench at v1 = 0.
   * - RR-2
     - On the v1 path the difference of g / (1 + g R_in) passes the share
       squared, 2.9 to 4.4 dB. With an R‖L model of the loops the v1
       bandwidth at ss_hot is 2.0 to 2.8 MHz.
     - Risk (bandwidth figure)
     - The budget solves each device's share on its own, so its bandwidth
       already carries the square; its printed step did not, and now prints
       the squared step for state v1 (2.4 to 3.9 dB). The page gives both
       the budget's 3.5 MHz and the review's 2.0 to 2.8 MHz.
     - The ac bench from v1 at ss_hot once drawn; the two predictions differ
       in the loop model.
   * - RR-3
     - The v1 THD left out the pair's own distortion (0.46 to 0.99% with an
       ideal CDU, 1.5% at ff_cold if VG falls to 1.20 V) and the second
       harmonic from the halves' shares swinging with v1 (0.4 to 0.85%).
     - Risk (thd at ff_cold)
     - The page predicts 0.8 to 1.7% at ff_cold and fixes VG per corner
       (RR-7).
     - Open: the thd bench with v1 carrying the sine at ff_cold and ss_hot.
   * - RR-4
     - The page said each cascode's pole sits at the flip's; its own table
       showed otherwise, and the first-order leak from it is about 1% at
       1 MHz.
     - Minor
     - Matching each half's poles at the floor reads 4.6 to 7.3% leak and
       2.2 dB of peaking at ss_hot in the budget, so the capacitors stay
       chosen for the least leak of the sum, and the page says so, with the
       leak's spread over ±17% of capacitance and the poles at the v1 point.
     - CR-2's test at 1 and 2 MHz, at v1 = 0 and ±100 mV, once drawn.
   * - RR-5
     - Searching the copy code first and the constant code after leaves the
       whole untrimmed offset_v2 (10 to 12% at 3 sigma) in the offset row.
     - Binding (offset)
     - Constant code first at v1 = 0, then the copy code with it held on both
       of P's flips alike, then the constant code again; copy range ±6%.
     - Page changed. Open: a unit test of the search with both offsets
       planted, and the trimmed offset bench.
   * - RR-6
     - At the corners of the input square the quiet half falls to 1.0 to
       2.3 µA, under the floor rule, and the settling argument may not hold
       there.
     - Risk (settling)
     - A minimum-current clamp or a higher floor in the drawing; the settle
       bench read at that point.
     - Open, written into the page.
   * - RR-7
     - The page gave no VG: 9u/2u followers leave the pair out of triode at
       ff_cold, and 9u/6.7u leave the current source 50 mV short at ss_hot.
     - Risk (nonlinearity, THD)
     - Followers 9u/5u, VG about 1.14 V at ss_hot and 1.27 V at ff_cold.
     - The kit table of the redrawn sizes prints VG at the K_N-tracking
       current; a dc operating-point check of every gate-drive device at the
       corners and crossings waits for the drawing.
   * - RR-8
     - At ss, −40 C and 3.0 V the 12u/4u input diode needs 1.43 V at 20 µA,
       and the NMOS follower keeps 0.07 V of V_DS at the peak.
     - Risk (crossing)
     - A lower-overdrive PMOS diode for the stack with a ratioed copy.
     - Open, written into the page; the crossing run of the dc and ac benches.
   * - RR-9
     - The constant at ss_hot leaves out the bias block's VDD term; the
       settling terms sum to 1.2 µs; the OTA mirror sat at 1.5 times the Z
       pole; the new K_P output and trim copies had no interface or
       power-down; CR-1 read 0.014 to 0.034 at 20 MHz by hand.
     - Minor
     - Page changed on each point; the OTA load is 16u/2.5u, which puts the
       mirror at three times the Z pole.
     - The budget prints the mirror against the Z pole; the CR-1 figure is
       the budget's (0.055 at ss_hot, 0.18 at tt) beside the review's.

The reviewer also checked and found sound: the full scale and k, the
floors' K_P ratios, the pair's mismatch term, the copy sigma at the floor,
the systematic copy gain of P's chains (0.13 to 0.15% between halves), the
supply count (conservative by about 60 µA at ff_cold), the v2 path's step
and the absence of peaking. It did not work through the follower, flip and
cascode poles, the loops' margins, slewing, the power-down supply, the model
and area rows, or any whole circuit, since the page has no netlist.

Review of the triode pair's well and the gate drive
---------------------------------------------------

At ss, −40 C the followers' copies left saturation, so the plan was changed:
the pair's well moves from VREF to its drains, and the followers widen from
9u/6.7u to 16u/6.7u (The multiplier, Circuit). One fresh reviewer was given
only the specification, the plan and the change, and worked cases with ngspice
on cut-down circuits with ideal sources, with the followers' current scaled by
the pair's K_N ratio because the bias block was not shown to it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - PW-0
     - At ss, −40 C the followers' copies left saturation: offset −7.6 and
       −6.0% FS at 3.0 and 3.3 V, nonlinearity 4.0% FS at 3.3 V.
     - Binding (crossing)
     - Well on the drains, 16u followers.
     - ``crossing.sh rows``: −4.81, −4.92 and 0.42% FS. Closed.
   * - PW-1
     - At the K_N-tracking current of 10.5 µA at ss, −40 C, 3.0 V the 16u
       follower sits at VG = 1.289 V, the copy keeps 0.124 V against the
       0.16 V it needs, and the residual with followers is 2.50% FS (1.21% at
       8.4 µA, 2% at about 9.8 µA).
     - Binding (nonlinearity at the crossing)
     - The reviewer proposed 256u/8u copies (1.50% FS). The drawn bias block
       gives 8.65 µA there, 19% under its 3.3 V figure, so the copies stay
       128u/8u. The kit now runs the bias block for the followers' current
       (``follower.tracks: bias``) and the analysis prints the copy's margin
       (``source_headroom``) at every corner and crossing.
     - ``source_headroom`` +9 mV at ss_cold_3v0; ``crossing.sh rows`` reads
       0.85 to 1.20% FS over 40 samples there; the point ``copies256`` of
       ``benches/review/study.sh`` (The multiplier, Gate drive study).
       Closed, with the thin margin written down.
   * - PW-2
     - On the memristor the well would sit on the inverting buffer's output,
       adding 0.42 pF, which takes about 2.4% of pinch at 1 MHz against 2%.
     - Stretch (pinch)
     - The change holds for the multiplier only. The memristor's pair keeps
       its well on VREF, and each block's sizes file names its well
       (``triode.well``).
     - Not built yet (``memristor:*``).
   * - PW-3
     - V1 now carries the well's junction to the n-well and nBuLay: 0.73 pF
       against 0.26 pF with the well on VREF, and 0.42 pF of it from VDD.
     - Minor
     - The benches add the well diode on V1, sized from the layout, when the
       multiplier is laid out.
     - Not built yet, with the layout (``fqam:spec:*``).
   * - PW-4
     - The triode-pair cell description keeps its VREF port, and a dummy with
       its gate on the well that shares P leaks 9.2 nA at ff, 125 C.
     - Minor (offset)
     - The multiplier's layout description names the well V1 and ties the
       dummies' gates to VSS. The primitives' test cell keeps VREF, because
       it is a cell of its own.
     - Not built yet, with the multiplier's layout.
   * - PW-5
     - At 125 C one device's source junction passes 20 nA at V1 = VREF +
       0.4 V and 0.35 µA at +0.5 V, so V1 outside its ±200 mV range draws
       power-down current.
     - Minor
     - V1's range is ±200 mV, over which the supply bench also sweeps with
       PD asserted.
     - ``supply_powerdown``, 0.0026 µA at ss_hot. V1's range is not yet
       stated beside the port.
   * - PW-6
     - The 16u follower's pole is 5.0 MHz at ss_hot against 75 MHz a node in
       the speed budget.
     - Binding (bandwidth), present before the change
     - The speed budget's own study.
     - ``fqam:spec:bandwidth/schematic``.

The reviewer also checked and found sound: the forward-biased source
junctions (58 pA a device at 125 C), the power-down paths from V1 (at most
0.08 µA to VREF and none to VDD at 125 C), the pair's residual with the well
on the drains (0.53 and 1.47% FS at ss, −40 C at 1.3 and 1.2 V), the offset
terms (the lower VG outweighs the body effect, 10 to 17% lower), the
common-mode second harmonic (halved), the triode margin at ff, 125 C, 3.0 V,
and a 2.14% FS miss of the earlier plan at ff_cold that the change removes. It
did not check layout or extraction, the bias block, mismatch, the parasitic
vertical NPN, the memristor's buffer, or THD and settling through the CDTA.
