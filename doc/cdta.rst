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
scales about as 1/VDD: the ratio bench reads 13.5 to 16.3% more k at 3.0 V than
at 3.3 V. The output current is set so that the constant's error at the two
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

The OTA is two five-transistor OTAs with the same inputs, Z against VREF, each
with its own tail, one driving XN and one XP. In power-down, IB and IBF open
through series switches, the bias lines go to their rails, the amplifier
outputs, the batteries' middles, the class-AB gates, P and N are held at VREF,
so that no isolated well is left floating or forward biased, and both OTA
outputs open.

Figures
-------

Each figure below is a row of ``signoff/fqam.toml``, judged on the schematics
at the three corners of the specification. The figures are those of the
``signoff run signoff/fqam.toml`` in the change that cascoded the NMOS copies, with 40
mismatch samples at each corner where a row says so (mean ± 3 sigma, the
worse end). The budget column gives the row's limit and the figure of the hand
analysis it comes from (Hand analysis of the multiplier, Budgets of the blocks).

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
     - 555
     - 555
     - 502
     - met
   * - largest input resistance at P or N (ohm), over the pair's current range
     - (printed)
     - 7.7
     - 16.1
     - 5.4
     -
   * - V_P − V_N, both inputs sinking (mV)
     - ±1.75, budget_vp_vn_3sigma_mv
     - −1.24, +1.23
     - −1.38, +1.21
     - −1.16, +1.28
     - met
   * - V_P − V_N, both inputs sourcing (mV)
     - ±1.75, budget_vp_vn_3sigma_mv
     - −1.24, +1.23
     - −1.38, +1.21
     - −1.16, +1.28
     - met
   * - copy mismatch into Z, sinking (% of the common-mode current)
     - ±0.95, budget_copy_3sigma_pct
     - −0.61, +0.73
     - −0.63, +0.87
     - −0.62, +0.68
     - met
   * - copy mismatch into Z, sourcing (%)
     - ±0.95, budget_copy_3sigma_pct
     - −0.47, +0.21
     - −0.45, +0.25
     - −0.41, +0.24
     - met
   * - OTA input offset (mV)
     - ±2.40, budget_ota_offset_3sigma_mv
     - −1.87, +1.52
     - −1.61, +1.81
     - −2.09, +1.29
     - met
   * - OTA gm to XN (µS), IB from a bias block
     - at least 88, budget_ota_gm_us
     - 180.9
     - 89.1
     - 264.7
     - met
   * - OTA linear range, 1% (mV)
     - at least 91.9, budget_linear_range_mv
     - 52
     - 44
     - 56
     - missed
   * - CDTA supply, largest of no pair current and the pair's largest (µA)
     - at most 342, budget_cdta_supply_ua
     - 248.1
     - 119.1
     - 385.7
     - missed
   * - CDTA supply with no pair current (µA)
     - (printed)
     - 117.2
     - 52.1
     - 177.9
     -
   * - CDTA power-down current, VDD and VREF (µA)
     - at most 0.5, half of the supply_powerdown row
     - 0.0005
     - 0.0021
     - 0.0010
     - met
   * - constant error from gm over K_N W/L, at 3.0 V and 3.3 V (%)
     - ±25, the constant row
     - +2.3, −10.8
     - +4.4, −10.2
     - +11.0, −2.3
     - met
   * - change of k from 3.3 V to 3.0 V (%), review case DR-5
     - (printed)
     - +14.6
     - +16.3
     - +13.5
     -
   * - gm over K_N W/L at 3.0 V and 3.3 V (V), hand value 0.407
     - (printed)
     - 0.398, 0.456
     - 0.390, 0.453
     - 0.367, 0.416
     -
   * - bias output current at 3.0 V and 3.3 V (µA)
     - (printed)
     - 8.15, 10.19
     - 4.50, 5.71
     - 12.41, 15.52
     -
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
     - 0.0001
     - 0.0004
     - 0.0001
     - met
   * - bias release to 1% (µs)
     - at most 1, half of the settling row
     - 0.30
     - 0.60
     - 0.21
     - met

The pair stand-in of the benches gave a largest current of 43.5 and 65.5 µA
(sunk and sourced) at tt, 20.5 and 33.5 µA at ss_hot and 68.6 and 103.9 µA at
ff_cold, and a source resistance of 4.30, 8.95 and 2.72 kΩ.

What misses
-----------

Two rows are missed on the schematic and stand in ``signoff/pending`` with
their best figures.

OTA linear range
   A plain pair stays within 1% of its small-signal gm only to about 0.28 of
   its overdrive, so 44 to 56 mV here against the 91.9 mV output full scale.
   Twice the range takes twice the OTA current at the same gm. The full scale
   and the pair's sizes belong to the multiplier's study.

CDTA supply
   At ff_cold the pair's largest current takes 208 µA at the inputs and the two
   OTA tails take 124 µA, so the CDTA draws 386 µA against 342 µA. The supply
   budget does not close with the first sizing (Hand analysis of the
   multiplier, What does not close).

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
with only 0.07 of its low-frequency value at 20 MHz, and a common-mode current
leaks into Z at 48% at 1 MHz, because P's current passes through the copies
into N and N's follower before it reaches Z. Both are kept as failing tests.

The ss, -40 C, 3.0 V crossing
-----------------------------

``benches/review/crossing.sh`` ran the operating, ratio and start-up benches
once at ss, -40 C and 3.0 V, outside CI, in the change that cascoded the NMOS
copies.
The pair stand-in's largest current there is 53.0 µA sunk and 83.9 µA
sourced, and every follower still holds it.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 3.0 V
   * - follower input resistance ratio
     - 516
   * - OTA gm (µS)
     - 202.7
   * - OTA linear range (mV)
     - 50
   * - CDTA supply, quiescent to largest (µA)
     - 125.0 to 292.8
   * - constant error at 3.0 V and 3.3 V (%)
     - +9.7, −3.1
   * - bias output current (µA)
     - 11.02
   * - start-up, release to 1% (µs)
     - 1, 0.21

With the replica's overdrive from a divider of VDD the plan's review found k
32 to 58% high at this crossing (finding DR-5). The diode that cancels the
threshold leaves +9.7% here.

Second readings
---------------

Each kind of figure was read a second way at tt in ``tests/test_block_benches.py``.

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
Z. While P sinks the pair's largest current, that mirror's gate node carries
only these gate currents and the 11 to 13 nA left in the follower's NMOS, and it
settles 0.55 V above VDD, held by the mirror's drain junctions; the match
bench's deck at tt, without mismatch, reads it at 3.85 V.
