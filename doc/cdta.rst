The CDTA and the bias block
===========================

The multiplier is built on two active blocks: the bias block, whose output
current tracks the triode K_N of the pair, and the CDTA, which holds the
pair's sources at VREF, takes the difference of the pair's currents into Z and
turns it into a voltage with its OTA. Both are drawn from sg13_hv_nmos and
sg13_hv_pmos only. Their schematics are ``xschem/bias.sch`` and
``xschem/cdta.sch``, drawn by ``xschem/draw.py`` from the SPICE sources beside
them, and their testbenches are in ``benches/bias`` and ``benches/cdta``. A
device whose bulk is tied to its own source is an isolated NMOS (an nBuLay
well of its own) or a PMOS in an n-well of its own.

Bias block
----------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Use
   * - VDD, VSS
     - supply, 3.0 V to 3.3 V
   * - VREF
     - kept for the port list of the plan; the block does not use it
   * - PD
     - power-down, active high
   * - IOUT
     - output current, sourced from VDD into an NMOS diode (the CDTA's IB or
       IBF input): 10.2 µA at tt

Three PMOS diodes, each in a well on its own source, divide VDD by three. An
NMOS diode stands on that tap, fed with a small copy of the output, so the
replica's gate sits one threshold above VDD/3. The replica, a 1u/12u NMOS with
its source at VSS, therefore sees an overdrive of VDD/3 plus the diode's small
overdrive, with its threshold cancelled by the diode's. A cascode on the same
gate holds the replica's drain near half its overdrive, so the replica runs in
triode like the pair. A PMOS mirror copies the replica's current to IOUT. The
current is K_N times a voltage squared, so the OTA's gm, which grows as the
square root of K_N times its current, is K_N times a voltage. An inverter on
the replica's gate pulls the mirror's gate down while that gate is low, and
lets go once the loop runs. PD pulls the mirror's gate to VDD and the replica's
gate, the divider tap and the replica's drain to VSS, and opens the divider.

The plan asks for an overdrive taken from a diode-connected device and not
from a divider of VDD. A loop of MOS devices alone has no current scale of its
own, so some voltage has to set it, and without a resistor or a bipolar device
the choice is VDD, a threshold or kT/q. In a short study on the kit's
models, not kept in the repository, a version whose overdrive was a threshold
(two stacked diodes) put k at ss_hot 76% above its value at tt. In
this block the diode cancels the threshold and VDD/3 sets the scale, so k
scales about as 1/VDD. In the change that cascoded the NMOS copies the ratio
bench read 13.5 to 16.3% more k at 3.0 V than at 3.3 V. The output current is set so that the constant's error at the two
ends of the supply spreads about equally either side of the hand value over
the three corners.

CDTA
----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Use
   * - VDD, VSS, VREF
     - supply and the mid-rail reference
   * - PD
     - power-down, active high
   * - IBF
     - bias current into an NMOS diode, for the followers and amplifiers
   * - IB
     - bias current into an NMOS diode, for the OTA tails alone (4 × IB each)
   * - P, N
     - current inputs, held at VREF
   * - Z
     - output of the current difference, I_Z = I_P − I_N, and the OTA input
   * - XN, XP
     - OTA outputs, −gm (V_Z − VREF) and +gm (V_Z − VREF)

Each current follower is a class-AB pair, an isolated NMOS and a PMOS on its
own well with their sources on the input. Their gates sit on a battery of two
diodes whose middle is driven by a source follower from an amplifier output,
so the quiescent current is fixed at about 4.5 µA and either device can take
the pair's largest current. P's amplifier compares P with VREF. The servo, a
72u/8u pair, compares N with P, so a single offset sets V_P − V_N. Both drive
their followers through 1 pF of gate capacitance on their outputs, which keeps
the loops stable at every corner.

The currents of P's follower are copied into N, and those of N's follower into
Z. N's follower therefore carries only I_N − I_P, and Z receives I_P − I_N.
Copying both inputs into Z, one of them through a second mirror to turn its
sign, would draw each triode device's sourced current from VDD twice. Here P's
follower supplies MP's current and the copy into N supplies MN's, so each is
drawn once. The price is a path that P's current takes and N's does not,
which lets a common-mode current leak into Z once the copies lag (review case
CR-2, below).

Each NMOS copy stands under a 48u/2u cascode, and so does its diode, whose
gate is taken from the top of its cascode. All four cascodes share one gate,
about 0.6 V above a threshold, from a long NMOS diode on a copy of the IBF
branch. Each copy's drain then sits within 4 mV of its diode's at tt, where
without the cascodes it sat at VREF, 0.7 V above.

P's sinking diode and its copy into N (XPD2, XPC2) are 112u/14u, and N's
diode and its copy into Z (XND2, XNC2) are 56u/11u. That is twice the area of
the first drawing (80u/10u and 40u/8u), which lowers the sigma of the sinking
copy from 0.28 to 0.20% at ff_cold (``signoff sim`` of the match bench, 40
samples, in the change that added the multiplier).

While an input sinks, its follower's sourcing half carries only the class-AB
stage's least current, 0.3 to 0.5 µA, which alone would leave the PMOS mirror
on it (DNP for P, DNN for N), whose gates hold 5 pF, nearly off. The bleeds
XBP and XBN, 1u/80u NMOS devices with their gate on PDB, run from each
sourcing mirror's gate into the same stage's sinking diode (DPP, DPN). Both
mirrors of a stage then carry the bleed, 1.7 µA at tt, 0.9 µA at ss_hot and
2.3 µA at ff_cold while P sinks, and the difference of the two copies does not
change. Only the mirrors' mismatch acts on the bleed, which adds 0.6 to 0.8%
FS at 3 sigma, in quadrature, to the multiplier's offset (The multiplier, Rows
not met, Settling).

In power-down the bleeds are off, and each mirror gate rests a little below
VDD. After the release it must fall by most of a V_SG on the least current and
the bleed, which sets the multiplier's settling. The clamps XCP1 and XCN1,
10u/1u PMOS devices with their gate on FBP, their source on DNP or DNN and
their drain on VSS, pull the gate at once to FBP plus their own V_SG, and
carry under 1 nA at both bandwidth points. Before there was any clamp or bleed,
the floating gate rose 0.55 V above VDD on the mirror's own gate current, which
put the sinking copy mismatch at 1.18% at ss_hot with the devices matched; the
bleed now holds the gate 0.6 to 0.8 V below VDD while P sinks.

The OTA is two five-transistor OTAs with the same inputs, Z against VREF, each
with its own tail, one driving XN and one XP. Their input pairs (XON1, XON2,
XOP1, XOP2) are 112u/10u, four times the gate area of the first 56u/5u. The
multiplier's smaller triode pair halved the output full scale, and the larger
gates keep the OTA's term of the offset near 1% of full scale in sigma.

In power-down, IB and IBF open through series switches, the bias lines go to
their rails, the amplifier outputs, the batteries' middles, the class-AB
gates, P and N are held at VREF, so that no isolated well is left floating or
forward biased, and both OTA outputs open.
The output mirrors' cascode sources (DPQ, NQ, DNQ, ZQ) are held at VSS and
the OTA loads (LN, LP) at VDD as well, because at -40 C leakage alone left
them undefined and ngspice's operating point fell back to a transient. The
mirror gates stay free, since holding them moved the release, and Z stays
open for the memristor's state. In the bias block, XMS5 and XMS6 lift N1 while
gmin stepping loads it and carry only leakage once the block runs (README,
Block testbenches). These devices carry ``mm_ok=0``, so that the Monte Carlo
samples of every other device stay those of the seeds.

Figures
-------

Each figure below is a row of ``signoff/fqam.toml``, judged on the schematics
at the three corners of the specification. The figures are those of the
``signoff run signoff/fqam.toml`` in the change that added the bleeds of the
sourcing mirrors, with 40 mismatch samples at each corner where a row says so
(mean ± 3 sigma, the worse end). The budget column gives the row's limit and
the figure of the hand analysis it comes from (Hand analysis of the
multiplier, Budgets of the blocks).

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 12 12 12

   * - Figure
     - Limit, and the budget figure it comes from
     - tt
     - ss_hot
     - ff_cold
     - Status
   * - pair's source resistance over the largest follower input resistance
     - at least 40, the plan's ratio
     - 1367
     - 1308
     - 1255
     - met
   * - largest input resistance at P or N (ohm), over the pair's current range
     - (printed)
     - 7.80
     - 16.9
     - 5.45
     -
   * - V_P − V_N, both inputs sinking, and both sourcing within 0.01 mV of
       it (mV)
     - ±1.75, budget_vp_vn_3sigma_mv
     - −1.23, +1.23
     - −1.38, +1.21
     - −1.16, +1.28
     - met
   * - copy mismatch into Z, sinking (% of the common-mode current)
     - ±0.95, budget_copy_3sigma_pct
     - −0.66, +0.79
     - −0.69, +0.82
     - −0.63, +0.75
     - met
   * - copy mismatch into Z, sourcing (%)
     - ±0.95, budget_copy_3sigma_pct
     - −0.60, +0.41
     - −0.64, +0.43
     - −0.56, +0.39
     - met
   * - OTA input offset (mV)
     - ±2.40, budget_ota_offset_3sigma_mv
     - −0.85, +0.94
     - −0.72, +1.11
     - −0.97, +0.80
     - met
   * - OTA gm to XN (µS), IB from a bias block
     - at least 88, budget_ota_gm_us
     - 180.3
     - 88.65
     - 264.2
     - met
   * - OTA linear range, 1% (mV)
     - at least 91.9, budget_linear_range_mv
     - 52
     - 44
     - 56
     - missed
   * - CDTA supply with the pair's largest current sunk, with none and
       with it sourced (µA)
     - at most 342, budget_cdta_supply_ua
     - 134.5, 124.4, 176.0
     - 60.5, 56.0, 81.9
     - 203.4, 187.7, 268.5
     - met
   * - CDTA power-down current, VDD and VREF (µA)
     - at most 0.5, half of the supply_powerdown row
     - 0.0005
     - 0.0022
     - 0.0006
     - met
   * - constant error from gm over K_N W/L, at 3.0 V and 3.3 V (%)
     - ±25, the constant row
     - +5.4, −7.3
     - +7.5, −6.9
     - +13.0, +0.5
     - met
   * - one bias block's supply (µA)
     - at most 32, budget_bias_supply_ua
     - 19.0
     - 9.3
     - 27.7
     - met
   * - start-up after a 10 µs VDD ramp
     - 1
     - 1
     - 1
     - 1
     - met
   * - bias power-down current (µA)
     - at most 0.5, half of the supply_powerdown row
     - 0.0002
     - 0.0005
     - 0.0002
     - met
   * - bias release to 1% (µs)
     - at most 1, half of the settling row
     - 0.30
     - 0.59
     - 0.21
     - met

The ratio bench also prints the change of k from 3.3 V to 3.0 V, gm over
K_N W/L and the bias output current at both ends of the supply.

The pair stand-in of the match, operating and ratio benches is one 10u/8.5u
triode device with its well on its drain and a 16u/6.7u gate follower, as
drawn in the multiplier (The multiplier, Circuit). Its currents and source
resistance follow the multiplier's pair.

What misses
-----------

One row is missed on the schematic and stands in ``signoff/pending`` with its
best figure.

OTA linear range
   A plain pair stays within 1% of its small-signal gm only to about 0.28 of
   its overdrive, so 44 to 56 mV here. The row keeps the 91.9 mV output full
   scale of the first sizing, because a limit is never eased. The multiplier's
   full scale is now 44.4 mV, and its own nonlinearity row is met (The
   multiplier, Figures), but this row still misses. Twice the range takes
   twice the OTA current at the same gm.

The CDTA supply row missed at 386 µA at ff_cold with the 12u/5u stand-in, in
the change that cascoded the NMOS copies. With the present stand-in it reads
268.5 µA against 342 µA, and its pending row is dropped.

The copy mismatch while sinking was missed before the NMOS copies were
cascoded. Each copy's drain sat at VREF, 0.7 V above its diode's, and the
difference in channel-length modulation left a mean of +0.30 to +0.38%, so
the sinking half reached 1.23% at ss_hot with a sigma near 0.25%. The copies
were 40u/8u first (1.0 to 1.3% in 24-sample runs), then 80u/10u, and the
copies into Z went from 20u/4u to 40u/8u, which brought the sigma down but
not the mean. With the cascodes the mean at tt falls from +0.355% to +0.060%
(``signoff sim`` of the match bench without mismatch) and the row is met at
every corner. The cascodes' shared gate branch adds 2.3 µA at tt. A
solver tolerance of 1e-5 also moved this figure by up to 0.4% between runs;
the benches use 1e-6.

The review of these changes (Design review, Review of the CDTA and bias block)
found two faults that no row of these blocks shows: the difference reaches Z
with only 0.06 of its low-frequency value at 20 MHz, and a common-mode current
leaks into Z at 54% at 1 MHz (in the test run of the change that added the
bleeds), because P's current passes through the copies
into N and N's follower before it reaches Z. Both are kept as failing tests.

The ss, −40 C crossings
-----------------------

``benches/review/crossing.sh ss_cold_3v0`` and ``crossing.sh ss_cold_3v3`` ran
the operating, ratio and start-up benches once at ss and −40 C, together with
every bench of the multiplier, without mismatch and outside CI, in the change
that added the bleeds of the sourcing mirrors.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, −40 C, 3.0 V
     - ss, −40 C, 3.3 V
   * - follower input resistance ratio
     - 1259
     - 1305
   * - OTA gm (µS)
     - 202.1
     - 230.6
   * - OTA linear range (mV)
     - 50
     - 56
   * - CDTA supply, quiescent to largest (µA)
     - 129.2 to 193.3
     - 161.4 to 231.6
   * - constant error at 3.0 V and 3.3 V (%)
     - +12.0, −0.02
     - +12.0, −0.02

With the replica's overdrive from a divider of VDD the plan's review found k
32 to 58% high at this crossing (finding DR-5). The diode that cancels the
threshold leaves +12.0% here at 3.0 V, and the multiplier's own constant reads
+12.2% there (The multiplier, Crossings).

Second readings
---------------

Each kind of figure was read a second way at tt in
``tests/test_block_benches.py``. The figures below are those of earlier
changes, made with the first sizing's pair stand-in (12u/5u) and OTA inputs
(56u/5u).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second reading
     - Tolerance
   * - input resistance at P, no pair current
     - 7.20 Ω (AC at 1 kHz)
     - 7.05 Ω from a ±5 µA step in a transient
     - 10%
   * - OTA gm
     - 180.88 µS (AC at 1 kHz)
     - 180.87 µS, slope of the DC sweep over ±4 mV
     - 1%
   * - copy mismatch, sinking
     - 0.0595% (current into Z)
     - 0.0667%, the two branch currents into Z read with 0 V meters in the
       bench's own deck
     - 0.02 points

The first two second readings run the built blocks at tt in their own decks,
and their figures are those of the test run in the change that added the
blocks. The copy mismatch is read again in the match bench's own deck with a
meter on the drain of the PMOS copy and of the NMOS cascode into Z; the two
meters alone move the solved current into Z by 3 nA, 0.007 points. Its
figures are those of the test run in the change that cascoded the copies.
The kit's models give the large devices a gate current of a few nA at these
biases (4.6 nA into each 48u/2u cascode's gate at tt, and about 10 nA out of
each 120u/8u PMOS gate of P's sourcing mirror while P sinks), which is why
the copies' and diodes' own drain currents do not add up to the current into
Z. While P sinks the pair's largest current, that mirror now carries the
follower NMOS's least current and the bleed XBP (CDTA).

Redrawn CDTA
------------

This is the design of the CDTA and gate drive that replaces the first drawing.
Its sizes and currents are ``design/redrawn.yaml``, and every budget figure
below is printed by ``make analysis`` (``python -m titmouse.speed --sizes
design/redrawn.yaml --table design/kit_redrawn.csv``) from the kit table of
those sizes. Nothing here is simulated as a whole circuit yet. The page was
given to one fresh reviewer and changed after its findings (Design review,
Review of the speed budget and the redrawn CDTA).

The speed budget of the first drawing (Hand analysis of the multiplier, Speed
budget) shows three faults. P's current reaches Z through two more stages than
N's, so a common-mode current at the inputs leaks into Z (55% at 2 MHz at tt),
which is the THD with v1 carrying the sine and the 6.3 dB peaking of the v1
path. The class-AB stages idle at 0.2 µA on their quiet side, which is the
slow settling. The regulation loops cross at 1 to 3 MHz with the input devices
at 5 µA, so above them R_s/R_in falls to about 1.2 and the input share drops
by 4 to 6 dB, which is the bandwidth.

The SR-1 bound of the same budget gives the least ff_cold supply for 20 MHz
at ss_hot as 1040 µA without trim, before the input stages' floors are
counted, and 530 µA with trim once they are, and the highest ss_hot bandwidth
whose bound stays within 400 µA as 2.45 MHz without trim and 14.5 MHz with
it. The bandwidth row is therefore out of reach by analysis, and this design
aims at settling, THD, the peaking row and the bandwidth that fits the
supply, with static trim.

Topology
~~~~~~~~

Each input is a class-AB translinear follower as before: an isolated NMOS
(40u/1u) and a PMOS in its own well (60u/1u), sources on the input, gates on
a battery. Each half's current is copied by one mirror (NMOS 8u/8u, PMOS
12u/4u). N's two copies go into Z through a cascode each. P's two copies go
into Z through a flip stage each (an NMOS diode and copy for the sourcing
half, a PMOS pair for the sinking half), which turns their sign. Each of N's
cascodes carries a gate capacitor on its source (XKM1 16u/24u, XKM2 16u/17u),
chosen with the budget for the least common-mode leak over the three corners.
The poles do not match half by half: the sum of both halves' paths from P
matches the sum from N where both halves carry the floor, which is the state
of the THD test. With the capacitors 17% shorter or longer, or 12% on XKM2,
the leak at 2 MHz stays under 3.6% and the peaking under 0.1 dB.

Two loops act on both batteries: a common-mode amplifier holds (V_P + V_N)/2
at VREF, and the difference servo holds V_P − V_N at zero. Each input sees
the same loops, so its share of a common-mode current is the other's. They
cross at 2.0 to 4.7 MHz. This departs from the plan's rule that the servo act
at low frequency only, with R_s/R_in of 12 or more above it: within 400 µA the
follower devices hold R_s/R_in at 3.6 to 5.5 above the loops, and moving the
crossover down would move the input step down with it.

The floors of the class-AB stages, the batteries, the amplifiers and the gate
followers come from a replica branch that tracks K_P (a PMOS triode replica,
a new output of the bias block that feeds IBF inside the multiplier), so that
they do not rise with K_N. The OTA's tail alone comes from IB and tracks K_N.
Z, IB and IBF stay ports of the CDTA, so the memristor can still use Z as an
input and tune the OTA by IB. Power-down switches hold the replica's gate and
open the trim copies as they do the other bias lines.

The pair is 5u/8.5u, half the width of the drawing, with the OTA's gm kept
(the ota_gm row holds it at 88 µS or more at ss_hot), so k and the full scale
halve to 0.555 1/V and 22.2 mV. The pair's peak current, which the direct
copies draw from VDD twice as often as the chain of the first drawing did,
halves with it. The gate followers are 9u/5u on the K_P branch at 8 µA at tt:
VG is 1.23, 1.11 and 1.30 V from the kit at the K_N-tracking current, and
about 1.14 V at ss_hot and 1.27 V at ff_cold on the K_P branch. That keeps the
pair in triode (VG − v2/2 − V_t ≥ v1 needs 0.88 V at ss_hot and 1.05 V at
ff_cold) and the followers' 128u/8u current sources at 0.2 V of saturation
voltage (VG ≤ VDD/2 − 0.3 V, 1.20 V at ss_hot).

Branch currents
~~~~~~~~~~~~~~~

Each current is per branch, at the bandwidth points of the ac bench; the
class-AB stages' quiet side while P sinks the pair's current follows from the
square-law translinear relation of the battery.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Branch (µA)
     - tt
     - ss_hot
     - ff_cold
     - tracks
   * - class-AB floor, each input, copy, flip and cascode stack (6)
     - 8.0
     - 5.39
     - 10.8
     - K_P
   * - quiet half while P sinks the pair's current (v2 point)
     - 3.83
     - 3.36
     - 4.42
     - translinear
   * - P's sinking half then
     - 13.7
     - 7.91
     - 20.0
     - K_N and K_P
   * - each gate follower (2)
     - 8.0
     - 5.39
     - 10.8
     - K_P
   * - each battery and its follower (4)
     - 4.0
     - 2.70
     - 5.39
     - K_P
   * - each input device of the two amplifiers (4)
     - 2.5
     - 1.7
     - 3.4
     - K_P
   * - each OTA input device (4)
     - 18.0
     - 7.98
     - 27.3
     - K_N (IB)
   * - bias block, K_P replica, bias diodes
     - 29
     - 15.6
     - 41.9
     -
   * - supply, the pair's peak drawn four times
     - 250.8
     - 142.0
     - 369.3
     - limit 400

At the corners of the input square (v1 = −200 mV, v2 = ±200 mV) one device
carries its peak current, and the quiet half of that input falls to 1.0 to
2.3 µA. The floor rule holds at the bandwidth points but not there, so the
drawing must add a minimum-current clamp to each class-AB stage or raise its
floor, and the settle bench must be read at that point as well.

Poles and loops
~~~~~~~~~~~~~~~

Every node of both paths, in MHz, from each node's conductance and
capacitance at its own current: at the v2 bandwidth point (v1 = +200 mV), and
where it differs, at the v1 point (v1 = 0, every stage at its floor) after
the slash.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Node
     - tt
     - ss_hot
     - ff_cold
   * - gate followers on the triode gates
     - 13.1
     - 9.00
     - 17.2
   * - P and N, open loop
     - 29.3, 30.9 / 31.0
     - 19.1, 19.8 / 19.9
     - 39.0, 41.1 / 41.3
   * - battery
     - 18.2
     - 13.0
     - 22.5
   * - P's mirrors (sourcing, sinking)
     - 11.3, 19.9 / 16.4, 14.7
     - 8.77, 12.1 / 11.2, 9.86
     - 13.9, 28.0 / 21.6, 19.6
   * - N's mirrors
     - 16.4, 14.7
     - 11.2, 9.86
     - 21.6, 19.6
   * - P's flips
     - 10.3, 22.6 / 15.6, 17.4
     - 8.13, 14.5 / 10.5, 11.9
     - 12.2, 30.6 / 20.6, 22.8
   * - N's matching cascodes
     - 10.6, 16.7
     - 7.30, 11.4
     - 13.7, 21.5
   * - OTA mirror
     - 41.9
     - 23.1
     - 58.5
   * - Z with 0.5 pF
     - 14.7
     - 7.71
     - 20.6

The common-mode loop crosses at 2.0 MHz at ss_hot with 58° of phase margin
(3.0 and 3.9 MHz at tt and ff_cold), the difference servo at 2.3 MHz with
55°, and the Z-to-XN loop at 7.5 MHz with 72°; the OTA mirror sits at three
times the Z pole. R_s/R_in is over 2000 below the loops and 3.6 to 5.5 above
them. The v2 path takes that step once (1.5 to 1.7 dB). The v1 path carries
the difference of the two devices' drain conductances, which passes the share
squared (2.4 to 3.9 dB).

Trim
~~~~

The mirrors run on 64 µm² (NMOS 8u/8u, 0.32 V of overdrive at 8 µA) and 48
µm² (PMOS 12u/4u), so each copy's ratio has a sigma of 0.34 to 0.6% at the
floor and up to 0.9% on the quiet side. That buys their poles, and the offset
turns to static trim, as the plan allows. The budget's terms give an
untrimmed offset of 10.4 to 10.9% FS at 3 sigma (the OTA 8.9 to 9.5, the
copies 4.2, the pair 2.3, the servo 1.7). They count mismatch only on each
input's net current, and the review worked the two halves' standing currents
through their own copies: with those, the untrimmed offset is about 11 to
13.5% FS and offset_v2 about 10 to 12.3% FS. Both stay under the 20% at which
drift would undo the trim (SR-4).

Two six-bit codes are searched for each mismatch sample at 27 C inside the
offset bench and held at the corner's temperature. The constant-offset code
is searched first, at v1 = 0 and v2 = +200 mV, as a current into Z from the
OTA's tail (±20% FS). The copy-ratio code is searched next, at v1 = +200 mV
and v2 = 0 with the constant code held, as binary-weighted copies beside both
of P's flips by the same fraction (±6% of the copy), and the constant code is
searched once more with it held. The match bench of the CDTA runs the same
copy-ratio search. The standing currents follow K_P, not K_N, so about 14% of
their term returns over temperature, beside 20% of the copies' term.

Predicted figures
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 14 36 20

   * - Row
     - Limit
     - Predicted (tt / ss_hot / ff_cold)
     - From
   * - constant error (%)
     - ±25
     - 0 / 0 / +5.0 from eq. (7), and the bias block's VDD term on top, which
       gave +9.7% at ss_hot (3.0 V) in the drawing
     - eq. (7) at the new sizes
   * - nonlinearity (% FS)
     - 2
     - about 0.7 / 1.3 / 1.9, the drawing's figures for the pair's length; at
       risk at ff_cold, where VG falls from 1.41 V to about 1.27 V
     - the drawing's figures
   * - offset, offset_v2 (% FS)
     - ±5
     - trimmed, about ±3.4 at ss_hot and ±2.5 elsewhere; untrimmed 11 to 13.5
       and 10 to 12.3
     - offset budget, review
   * - bandwidth (MHz)
     - 20
     - 5.5 / 3.5 / 6.9, the v1 path the lower at ss_hot and ff_cold; the
       review's cut-down model of the loops reads 2.0 to 2.8 at ss_hot
     - speed budget
   * - peaking (dB)
     - 1
     - under 0.04 on both paths
     - speed budget
   * - THD (%)
     - 2
     - v1: the pair's own 0.5 to 1.0, and 0.4 to 0.85 of second harmonic as
       the halves' shares swing, about 0.8 to 1.7 at ff_cold (at risk); the
       static leak of 0.19, 1.92 and 0.19% at 2 MHz adds under 0.25; v2: about
       1.2, as the drawing
     - review, speed budget
   * - supply (µA)
     - 400
     - 251 / 142 / 369, the pair's peak counted four times
     - branch currents
   * - supply in power-down (µA)
     - 1
     - under 0.01, with the new switches
     - the drawing's figures
   * - settling (µs)
     - 2
     - about 1.2 at ss_hot: the bias block's 0.6, the loops' capacitors slewed
       on the amplifiers' tails (0.2), the loops to 1% at 2 MHz (0.4); the K_P
       replica's own release is not counted
     - by hand
   * - model, intermodulation, area
     -
     - model not built; intermodulation as today's 46 dB or more, because
       it is set below 30 kHz; area not estimated
     -

Of the own rows, follower_rin_ratio (over 2000 at low frequency) and vp_vn
(the servo is the drawing's 72u/8u pair) stay as they are, ota_offset reads
1.8 mV at 3 sigma against 2.40 mV (66u/6u inputs), and ota_gm 97 µS at
ss_hot against 88. copy_sink and copy_source are read trimmed: untrimmed they
reach about 3% at 3 sigma, and 20% of that returns over temperature. The
review cases CR-1 and CR-2 are predicted at 0.18 of the difference at 20 MHz
at tt (0.055 at ss_hot) and a common-mode leak of 0.06 to 0.25% at 1 MHz,
where the review's first-order reading from the pole table is about 1%, so
CR-1 stays a miss.

At ss, −40 C and 3.0 V the 12u/4u PMOS input diodes need 1.43 V at 20 µA, and
the NMOS follower's drain then sits 0.07 V above its source at the peak. The
drawing must give the stack's PMOS diode a lower overdrive (a wider diode
with a ratioed copy) before that crossing is run.
