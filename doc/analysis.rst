Hand analysis of the multiplier
===============================

The multiplier is sized against a hand analysis that reads the kit's models at
each device's own operating point. ``python -m titmouse.kit`` runs the
single-device decks and writes ``design/kit_parameters.csv``, and
``python -m titmouse.analysis`` turns that table and the drawn sizes in
``design/fqam.yaml`` and ``design/memristor.yaml`` into the figures below. No
figure is read from a layout, so a planted layout fault cannot move the hand
value of the constant that the dc bench is judged against.

The figures on this page come from ``python -m titmouse.analysis`` on the
committed table with the first sizing, in the change that added the analysis.
Run ``make analysis`` to print them with the source of every parameter.

Sizing
------

The first sizing was a first cut, and the schematic study of the multiplier
moved it to the drawn sizes (The multiplier, Sizing study). The figures at
the corners below are those of the first sizing.

.. list-table::
   :header-rows: 1

   * - Part
     - First sizing, at tt
     - Drawn, at tt
     - Reason for the first sizing
   * - Triode pair MP, MN (isolated p-well, first on VREF, drawn on the drains)
     - 12u/5u each (60 um²)
     - 10u/8.5u each (85 um²)
     - the offset budget asks for about 60 um² of gate
   * - Gate followers (split wells)
     - 9u/5.5u, 8 uA each
     - 16u/6.7u, 8 uA each from 128u/8u PMOS copies
     - VG = V_SG is 1.26 V at tt
   * - OTA input pair, PMOS load
     - 40u/4u, 20u/8u, 36 uA tail
     - 112u/10u, 16u/10u, 36 uA tail
     - gm of 94 uS at ss_hot for 20 MHz into 0.5 pF and 0.2 pF on Z
   * - CDU servo pair, copy devices
     - 36u/8u, 40u/8u
     - 72u/8u, 56u/11u
     - sigma(V_P - V_N) under 0.6 mV, copy mismatch near 0.2 %
   * - CDU input resistance
     - 150 ohm (intended)
     - measured (Measured blocks)
     - the followers were not designed yet

Figures at the corners
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold_3v0
     - ff_hot_3v0
   * - gm, eq. (3) with slope factor (uS)
     - 161.4
     - 94.3
     - 244.2
     - 212.1
     - 106.9
   * - eq. (3) with the triode K_N, over gm
     - 1.51
     - 1.50
     - 1.60
     - 1.60
     - 1.49
   * - follower loss
     - 0.934
     - 0.963
     - 0.897
     - 0.909
     - 0.959
   * - k against the hand value 2.296 /V (%)
     - 0
     - +2.2
     - +1.8
     - +2.9
     - +1.2
   * - bandwidth, gm over 0.7 pF (MHz)
     - 36.7
     - 21.5
     - 55.5
     - 48.2
     - 24.3
   * - gate headroom, VDD - (VREF + VG + 0.1 V) (V)
     - 0.292
     - 0.266
     - 0.220
     - -0.014
     - 0.352
   * - offset, 3 sigma of all terms (% FS)
     - 4.92
     - 4.78
     - 4.89
     - 4.89
     - 4.78
   * - supply with the pair at its peak (uA)
     - 398
     - 227
     - 643
     - 559
     - 254
   * - lowest pinched frequency, eq. (25) (kHz)
     - 1.24
     - 0.91
     - 1.61
     - 1.58
     - 0.93

The offset terms at tt, each at 3 sigma in percent of full scale, are 1.92
for the pair's threshold (eq. (26)), 0.64 for its W/L (eq. (30)), 1.40 for the
gate followers, 2.54 for V_P - V_N, 2.62 for the OTA input offset and 2.20 for
the CDU copies. The total is their root sum of squares and leaves out any mean
offset, which only the schematic Monte Carlo can give.

The budget now has a further term, ``offset_follower_sources_3sigma``, for the
followers' PMOS copies. A current error of a copy moves the follower's V_SG
by that error divided by the follower's gm/I_D. The first sizing's figures
above were made without it.

What does not close
-------------------

These were the inputs of the multiplier's schematic study, and none of them is
a fault of the analysis. The drawn multiplier meets its supply, offset and
nonlinearity rows at the three corners in the signoff run of the change that
added the multiplier (The multiplier, Figures).

Supply at ff_cold
   643 uA against 400 uA, and 559 uA at the ss cold crossing. At tt the
   pair's signal current alone is 260 uA (two copies of both devices at their
   65 uA peak), so the pair's W/L or VG must come down, or the CDU must not
   draw the common-mode current from VDD twice. This is finding DR-7 of the
   review.

Offset
   4.92% at 3 sigma against 5%, before any mean. The OTA offset, V_P - V_N and
   the CDU copies are the largest terms, so the OTA and servo pairs need more
   area or the full scale must rise.

Gate headroom at the ss cold crossing
   VG is 1.41 V at ss, -40 C and 3.0 V, so the peak gate lies 14 mV above VDD.
   The followers' current tracks K_N, which rises there while the PMOS
   threshold rises too. The drawn multiplier closes this with the window of
   Gate drive below.

Follower input resistance
   The pair's source resistance is 29 times the intended 150 ohm at tt and 18
   times at ff_cold, under the ratio of 40 in the plan. The loss is carried in
   the hand value, so k stays within 3% of it over the corners, but the
   followers must reach about 67 ohm at ff_cold (110 ohm at tt) to meet the
   plan.

Linearity of the pair at ff_cold
   With the antiphase drive and ideal sources the 12u/5u pair leaves 2.15% of
   full scale at ff_cold (VG = 1.33 V), 1.45% at tt and 1.41% at ss_hot. The
   fixed-gate drive of the reference paper leaves 3.86%, 4.00% and 5.00%. The
   drawn 10u/8.5u pair at VG = 1.41 V leaves 1.46% at ff_cold in the test run
   of the change that added the multiplier, so the listed
   miss ``miss:drive:antiphase_ff_cold`` is removed.

Lowest pinched frequency
   A 10 nA tail gives 1.24 kHz at tt and 1.61 kHz at ff_cold, so the 1 kHz
   setting of the memristor needs about 6 nA.

Gate drive
----------

The followers set VG, and VG has to sit inside a window at every corner and
crossing. The peak gate, VREF + VG + v2/2, must leave the follower's PMOS copy
its saturation voltage under VDD, or the copy's current falls as the gate
rises and the gate drive compresses. VG must also stay above the lowest VG at
which the pair alone, with ideal sources and its well on its drains, leaves
1.5% FS of residual over the input square (``triode.residual_share`` in
``design/fqam.yaml``), because the rest of the nonlinearity row's 2% belongs
to the CDTA. ``python -m titmouse.kit`` measures both ends: the copy's PSP
saturation voltage with its drain at the peak gate (``source.cir``), the
current it loses between the lowest and the highest gate, the pair's residual
at VG and its floor by bisection to 5 mV (``pair.cir``). The followers'
current is a copy of the drawn bias block's output, which the kit also runs
(``bias.cir``), so VG at 3.0 V carries the block's own fall below K_N.

``make analysis`` prints the window at each corner as ``gate_headroom``,
``source_headroom`` (the gate headroom less the copy's saturation voltage),
``gate_droop`` (the copy's lost current over the follower's gm/I_D) and
``gate_floor_margin``, and then the range of follower widths that keeps VG
inside the window everywhere, scaling VG − V_t as 1/√W at each corner's
current. The figures below are those of ``make analysis`` in the change that
put the pair's well on its drains.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold_3v0
     - ss_cold_3v3
     - ff_hot_3v0
   * - followers' current (uA)
     - 8.00
     - 3.54
     - 12.18
     - 8.65
     - 10.68
     - 3.99
   * - VG (V)
     - 1.156
     - 0.974
     - 1.205
     - 1.243
     - 1.296
     - 0.886
   * - gate headroom (V)
     - 0.394
     - 0.426
     - 0.345
     - 0.157
     - 0.254
     - 0.514
   * - copy's saturation voltage (V)
     - 0.170
     - 0.176
     - 0.163
     - 0.148
     - 0.159
     - 0.178
   * - source headroom (V)
     - +0.224
     - +0.251
     - +0.182
     - +0.009
     - +0.096
     - +0.336
   * - gate droop over the swing (mV)
     - 0.29
     - 0.21
     - 0.36
     - 1.70
     - 0.49
     - 0.18
   * - pair's residual at VG (% FS)
     - 0.48
     - 1.10
     - 0.93
     - 1.03
     - 0.56
     - 1.39
   * - VG floor for 1.5% FS (V)
     - 1.043
     - 0.939
     - 1.140
     - 1.199
     - 1.199
     - 0.877

The headroom bounds the width from below at ss, −40 C, 3.0 V (15.4u) and the
floor bounds it from above at ff, 125 C, 3.0 V (16.8u), so the followers are
16u/6.7u. Both ends are near the drawn width because the two crossings pull
VG in opposite directions: the cold one on slow silicon at 3.0 V has the
highest PMOS threshold and the least room, and the hot one on fast silicon has
the lowest threshold and the pair's floor close under it. With the well on
VREF the floor at −40 C lies above 1.43 V, over the ceiling at 3.0 V, so no
width would do.

Budgets of the blocks
---------------------

The bias block and the CDTA are signed off on their own rows. The limits of
those rows in ``signoff/fqam.toml`` are the budget figures below, at tt with
the first sizing, rounded as each row writes them. A limit is never eased, so
the rows keep these figures now that the sizes have moved. ``make analysis``
prints the budgets of the drawn sizes after the corner figures, each with its
sources, and the CDTA supply budget there also takes off the branch of the
multiplier's bias copies (30.6 uA at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at tt
     - Derivation
     - Rows
   * - ``budget_vp_vn_3sigma_mv``
     - 1.75 mV
     - the V_P - V_N offset term of 2.54% FS over 1.452% FS per mV
     - ``vp_vn_sink``, ``vp_vn_source`` (both bounds)
   * - ``budget_ota_offset_3sigma_mv``
     - 2.40 mV
     - the OTA offset term of 2.62% FS of the 91.86 mV full scale
     - ``ota_offset`` (both bounds)
   * - ``budget_copy_3sigma_pct``
     - 0.95%
     - 3 x sqrt(2) x 0.224%, the sigma of one CDU copy, for the copies to P
       and N together
     - ``copy_sink``, ``copy_source`` (both bounds)
   * - ``budget_ota_gm_us``
     - 88 uS
     - 2 pi x 20 MHz x (0.5 pF + 0.2 pF)
     - ``ota_gm`` (min)
   * - ``budget_linear_range_mv``
     - 91.86 mV
     - the output full scale, 2.296 /V x 200 mV x 200 mV
     - ``ota_linear_range`` (min)
   * - ``budget_cdta_supply_ua``
     - 342 uA
     - 400 uA less the bias branch (32.1 uA) and the gate followers
       (25.7 uA) at ff_cold
     - ``cdta_supply`` (max)
   * - ``budget_bias_supply_ua``
     - 32 uA
     - the bias branch's 20 uA at tt, scaled to ff_cold
     - ``bias_supply`` (max)

The supply budgets scale every branch that tracks K_N by the highest
kn_ratio of tt, ss_hot and ff_cold, which is 1.606 at ff_cold. Each branch
under ``supply`` in ``design/fqam.yaml`` names the block that draws it
(``bias``, ``fqam`` for the gate followers and the bias copies, or ``cdta``
for the OTA, the current followers and the servo), and the analysis refuses a
branch with no block or an unknown one.

A test of the analysis reads each own row and checks that its limit is the
first sizing's budget figure, written in the test and rounded as the row
writes it. The test prints the budget of the drawn sizes beside it.

Measured blocks
---------------

The bias block's and the CDTA's testbenches are run on their schematics in the
signoff run of ``signoff/fqam.toml``, with 40 mismatch samples at each of tt,
ss_hot and ff_cold. Their results are kept under ``measured`` in
``design/fqam.yaml``, now those of the change that added the bleeds of the
CDTA's sourcing mirrors, and the analysis puts them in place of the estimates
at those three corners. The corner crossings have no measurements. The table
and the notes below it are those of the change that cascoded the CDTA's NMOS
copies, with the first sizing and two bias blocks, and compare the figures
printed by ``make analysis`` in that change.

.. list-table::
   :header-rows: 1

   * - Figure, estimated / measured
     - tt
     - ss_hot
     - ff_cold
   * - OTA gm (uS)
     - 161.4 / 180.9
     - 94.3 / 89.1
     - 244.2 / 264.7
   * - follower input resistance (ohm)
     - 150 / 7.74
     - 150 / 16.1
     - 150 / 5.42
   * - follower loss
     - 0.934 / 0.996
     - 0.963 / 0.996
     - 0.897 / 0.996
   * - k against the hand value 2.296 /V (%)
     - 0 / -4.9
     - +2.2 / +11.9
     - +1.8 / +4.3
   * - offset, 3 sigma of all terms (% FS)
     - 4.92 / 4.40
     - 4.78 / 4.27
     - 4.89 / 4.40
   * - supply with the pair at its peak (uA)
     - 398 / 302
     - 227 / 147
     - 643 / 467

The measured offset keeps the estimated terms of the pair's threshold and W/L
and of the gate followers. The blocks' terms are taken from their largest
figures over the three corners: 1.38 mV of V_P - V_N, 2.09 mV of OTA offset
referred to the full scale, and 0.87% for the CDU copies, which already covers
both copies and so is divided by sqrt(2) before the per-copy factor is
applied. These figures are mean +- 3 sigma, so the total is an upper
estimate. The measured constant error uses the measured input resistance and
gm against the unchanged hand value. The measured supply adds the CDTA's
current with the pair's largest current sourced at both inputs, the bias
blocks and the gate followers' branch. As the multiplier is drawn, it now
counts one bias block and the branch of its copies.

Supply at ff_cold
   467 uA against 400 uA, so the measured supply still misses its limit.
   The CDTA draws 386 uA against its 342 uA budget, and the two bias blocks
   draw 55 uA. The budget counted a single bias branch, so with both blocks
   the CDTA's share at ff_cold is 319 uA.

Offset
   The total stays under 5% at every measured corner, by 0.60% at tt and
   ff_cold and 0.73% at ss_hot, before the multiplier's own mean. Each of the
   blocks' terms is under its budget at tt: the copies give 2.02% FS against
   2.20% (0.87% against 0.95%), V_P - V_N 2.00% against 2.54% (1.38 mV
   against 1.75 mV) and the OTA offset 2.28% against 2.62% (2.09 mV against
   2.40 mV).

Constant
   k stays within 25% of the hand value, but it now spreads from -4.9% to
   +11.9% over the corners because the measured gm is 12% above the
   estimate at tt and 6% below it at ss_hot. The measured followers hold the pair's source resistance
   at about 490 times their input resistance or more, far above the ratio of
   40 in the plan.

Speed budget
------------

The speed budget (``titmouse.speed``, printed by ``make analysis`` after the
offset and supply budgets) builds the multiplier's signal path from its nodes.
``python -m titmouse.kit`` runs each device listed under ``speed.devices`` in
``design/fqam.yaml`` as a diode on its current (or at fixed voltages, for the
triode pair and the gate capacitors) in the two states of the ac bench, and
writes its V_GS, gm, gmb, gds and capacitances as
``speed.DEVICE.STATE.QUANTITY`` rows of the kit table at tt, ss_hot and
ff_cold. State v1 is v1 = 0 with v2 at +200 mV, where the pair carries no
current and every class-AB stage idles. State v2 is v1 = +200 mV with v2 = 0,
where both inputs sink the pair's current. The class-AB stages are
translinear, so their currents in each state are given in the YAML file, read
from the operating point of the drawn multiplier.

Each node is a conductance over a capacitance. A mirror node is the diode's gm
over both gates and the drains on it. An input node is the class-AB devices'
gm over their sources, the pair's source and the amplifier gates on it, and
the pair's source conductance (gm + gmb + gds of the triode device) shares
the input current with it. The loops multiply the input admittance by one
plus the gain of their amplifier, mirror, compensated output and battery, so
the share of the pair's current that the follower takes falls from nearly 1
below the loop's crossover to the open-loop ratio above it. Z is the OTA's gm,
with its own mirror in one half, over the load, the OTA gates and the drains
on Z; broken between XN and Z, that loop also carries the right-half-plane
zero of the OTA input's gate-to-drain transcapacitance. A gate follower's
node counts its own source, because its well sits on it. The paths are solved as complex transfers from 10 kHz to 3 GHz, so the
budget gives each path's -3 dB frequency and peaking, each loop's unity gain
and phase margin, the step of the input share, and the share of a current fed
alike into P and N that reaches Z at 2 MHz.

Against the drawing
~~~~~~~~~~~~~~~~~~~

The budget applied to today's drawing, beside the ac bench of the same
drawing (``signoff sim signoff/fqam.toml ac`` at each corner, on the
schematic, without mismatch, in the change that added the budget):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - v2 path bandwidth, budget and bench (MHz)
     - 1.54, 1.88
     - 0.80, 0.93
     - 2.18, 2.75
   * - v1 path bandwidth (MHz)
     - 5.11, 7.70
     - 2.22, 3.06
     - 7.04, 11.07
   * - v1 path peaking (dB)
     - 4.4, 6.3
     - 3.6, 4.1
     - 4.6, 6.4
   * - P loop, unity gain (MHz) and margin, state v1
     - 2.24, 65°
     - 1.01, 69°
     - 3.10, 65°
   * - N servo loop
     - 2.93, 61°
     - 1.30, 65°
     - 4.13, 61°
   * - Z-to-XN loop
     - 5.67, 60°
     - 3.06, 62°
     - 7.84, 59°
   * - common-mode leak at 2 MHz (%)
     - 55.5
     - 28.5
     - 60.6
   * - input step above the loops, state v2, P and N (dB)
     - -4.6, -4.9
     - -5.0, -6.0
     - -5.0, -5.1

The budget reads the bandwidth 14 to 36% low and the peaking 0.5 to 1.9 dB low,
so it explains the drawing: the loops of P and N cross at 1 to 4 MHz, above
them the followers at 5 µA hold R_s/R_in near 1.2, and the copies into Z at 5
µA have their poles at 1.3 to 3.5 MHz. The peaking of the v1 path is the
common-mode current of the pair leaking into Z, which that path carries at 3.3
times its difference.

Supply bound
~~~~~~~~~~~~

The CDU's signal current is K_N (W/L) times a voltage, and the pair's W/L is
set by the full scale against the OTA's gm, so the ff_cold supply rises with
the ss_hot bandwidth whatever branch biases the CDU (review case SR-1).
``supply_bound`` gives Z the whole allowance of 2.5 dB less the input step,
counts the OTA's gm into the load and its own gates (their area is the least
that holds the OTA's offset term), scales gm from ss_hot to ff_cold as K_N,
adds the pair's peak current twice for each device and the bias and follower
branches, and takes the full scale that costs least. With floors, the four
class-AB stacks of the drawing also idle at the current that holds R_s/R_in at
its chosen ratio above the loops, at the drawing's gm/I_D at rest.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Bound for 20 MHz at ss_hot
     - untrimmed
     - trimmed (SR-4)
   * - OTA, pair and fixed branches (µA at ff_cold)
     - 1040
     - 282
   * - with the input stages' floors
     - 2844
     - 530
   * - highest ss_hot bandwidth within 400 µA, with floors (MHz)
     - 2.45
     - 14.5

Both bounds leave out the mirror nodes' own floors, the servo and the bias
copies, so they are lower bounds. The bandwidth row is out of reach by
analysis, with or without trim (The multiplier, Rows not met).

Each kind of node and loop is held against a small-signal simulation of that
part alone at tt (``tests/test_speed_budget.py``, decks in
``tests/speed_decks.py``), within 25% on a pole and 10° on a margin. In the
test run of the change that added the budget: N's sinking and sourcing
mirrors 2.61 and 1.87 MHz against 3.25 and 2.30 MHz simulated, the open input
at P 34.3 against 28.4 MHz, Z closed by the OTA 10.4 against 11.0 MHz, the Z
loop 5.67 MHz and 60.1° against 5.07 MHz and 60.3°, P's loop in the whole
multiplier 2.24 MHz and 65.2° against 2.26 MHz and 61.1°, and the follower
6.87 and 3.89 MHz against 7.17 and 4.11 MHz at tt and ss_hot. In the first
run the follower read 9.32 MHz and the Z loop's margin 71.8°, outside the
tolerances, until the follower's own source and the transcapacitance's zero
were added to the budget. With every node's capacitance or conductance doubled, 9 and
7 of these tests fail.

Release after power-down
------------------------

``titmouse.speed`` also prints the release budget of P's sourcing mirror, at
the settle bench's point, where P sinks the pair's current and its class-AB
stage's sourcing half carries only its least current. In power-down the
mirror's gate rests near VDD, and until it has fallen to VDD − V_SG the copy
into N lacks the mirror's final current. The budget adds three times:

* the bias block's release, as its own bench measured it
  (``measured.bias_release`` in ``design/fqam.yaml``);
* the walk C (V_SG − V_start) / I, with C the gates of XPD1 and its copy,
  V_SG and I the diode's at the least current and the bleed XBP, and V_start
  the depth below VDD to which the clamp XCP1 pulls the gate at once, V_SG of
  XMF3 (FBP) less the clamp's own;
* the tail C / gm ln(I / I_band), until the current the copy still lacks is
  1% of the full-scale current at Z.

It also gives the least bleed whose total is the settling row's 2 µs, with
C, V_SG, V_start and gm/I_D held, and the 3-sigma offset that the bleeds add at
the offset point: each bleed raises the current of a sourcing and a sinking
mirror from I_0 to I_0 + I_bleed, and each mirror's copy error adds the
variance epsilon² ((I_0 + I_bleed)² − I_0²), with epsilon from the kit's
Pelgrom terms at the diode's gm/I_D. Both stages are taken with P's bleed.
Printed by ``make analysis`` in the change that added the bleeds:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - walk, tail (µs)
     - 1.40, 0.56
     - 1.94, 0.96
     - 1.18, 0.40
   * - total, budget and settle bench (µs)
     - 2.26, 1.83
     - 3.48, 3.26
     - 1.79, 1.41
   * - least bleed for 2 µs, and drawn (µA)
     - 2.01, 1.66
     - 2.34, 0.90
     - 1.95, 2.30
   * - offset the bleeds add, 3 sigma (% FS), budget and paired samples
     - 1.02, 0.59
     - 0.94, 0.82
     - 0.93, 0.84

The budget reads 7 to 27% above the bench, because the mirror starts to
conduct before the walk ends. The paired samples are the dc bench's 40
mismatch samples with the same seeds in the signoff runs of the drawing
before the bleeds and of the drawing with them, taken as
3 sqrt(sigma² with − sigma² without). Only ff_cold meets the row by hand,
where the drawn bleed carries 18% more than the budget asks; tt meets it on
the bench. A longer bleed adds less offset and a shorter one more (The
multiplier, Rows not met, Settling).
``tests/test_speed_budget.py`` holds the totals within 1 to 1.5 times the
bench and the ff_cold offset within 30% of the paired samples, and
``tests/test_speed_inputs.py`` works the budget by hand.

Checks against second simulations
---------------------------------

Each kind of figure was compared at tt with a circuit in ngspice that the
analysis does not use (``tests/test_analysis.py``). The figures below are
those of the test run in the change that added them, and the last six rows
those of the change that put the pair's well on its drains. The supply budget, the
bandwidth, the headroom and eq. (25) are checked against hand calculations in
the same file.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Second simulation
     - Tolerance
   * - gm of the OTA, a differential pair on its tail
     - 161.38 uS
     - 161.38 uS
     - 5%
   * - K_N W/L of the pair, fit over the 9 x 9 grid with ideal sources
     - 396.7 uA/V²
     - 391.8 uA/V²
     - 5%
   * - loss behind 2 kohm at each source
     - 0.4686
     - 0.4664
     - 5%
   * - offset per mV of V_P - V_N at v1 = +200 mV
     - 1.452% FS
     - 1.454% FS
     - 10%
   * - offset per mV at MP's gate, eq. (26)
     - 0.500% FS
     - 0.491% FS
     - 10%
   * - offset per 1% of MP's width, eq. (30)
     - 2.322% FS
     - 2.299% FS
     - 10%
   * - sigma(dI/I) of one CDU copy mirror at 65 uA, 100-sample Monte Carlo
     - 0.224%
     - 0.234%
     - 25%
   * - the pair's residual at VG, at every corner and crossing
     - 0.478% FS at tt (kit)
     - 0.478% FS (``tests/kit_decks.py``)
     - 2%
   * - the pair's residual 10 mV either side of the VG floor
     - 1.5% FS
     - 1.61 and 1.38% FS at tt
     - the share between them
   * - gate droop, the follower on its copy against an ideal source
     - 1.70 and 0.36 mV
     - 1.55 and 0.35 mV (ss_cold_3v0, ff_cold)
     - 30%
   * - VG at each end of the follower widths
     - 1.252 and 0.877 V
     - 1.252 and 0.875 V (15.39u at ss_cold_3v0, 16.84u at ff_hot_3v0)
     - a quarter of the distance from the drawn VG
   * - the copy's saturation voltage, as the current the copy has lost there
     - 0.148 V at ss_cold_3v0
     - 1.12% lost there and 22.6% at half of it
     - 0.3 to 3% there, 10% or more at half
   * - the followers' current, from the kit's run of the bias block
     - 8.65 uA at ss_cold_3v0
     - 8.56 uA in the multiplier's operating point
     - 3%

The gm agreement is close because ``ota_ksat`` is defined from the same
device's gm at the same bias. The check still catches a wrong tail share,
W/L or slope factor. The loss check found that a source resistance lowers
both V_DS and V_GS of a triode device, so the product term loses the divider
R_s / (R_s + R_in) twice. The first version of the analysis used it once and
read 0.685 against a simulated 0.466. The width check found that eq. (30)
drops the V_DS²/2 term of eq. (4), which at v1 = 200 mV lowers the
coefficient from (V_G - V_t) to (V_G - V_t - v1/2). The first version read
2.82% against a simulated 2.30% for 1% of width.

With the well on V1, the offset point v1 = +200 mV puts the well 200 mV above
the sources, which lowers the threshold and raises the source conductance
there. The coefficients of V_P − V_N, of the pair's W/L and of the CDU copies
therefore read ``triode_gsource_offset`` and ``triode_vt_offset``, both
measured at that point. Read at v1 = 0 they were 14% and 18% low against the
pair (1.219 against 1.419% FS per mV, 1.82 against 2.20% FS per 1% of width).
In the test run of the change that put the well on the drains they read 1.409
against 1.419% FS per mV and 2.168 against 2.204% FS per 1% of width.

The gm of eq. (3) read with the triode K_N is 1.5 to 1.6 times the gm of the
OTA device's own saturation parameter and slope factor, as finding DR-6 of the
review expects. The kit's mismatch coefficients are read from its mismatch
library, and a 100-sample Monte Carlo of one device gives A_vt 6% higher for
the NMOS and 3% higher for the PMOS.
