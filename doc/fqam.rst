The multiplier
==============

The fqam is the four-quadrant multiplier of the reference paper, drawn at
transistor level on the bias block and the CDTA (The CDTA and the bias block).
Its schematic is ``xschem/fqam.sch``, drawn by ``xschem/draw.py`` from
``xschem/fqam.cir``, and its testbenches are in ``benches/fqam``. The symbol
``xschem/fqam.sym`` is older than the schematic, and the benches are wired to
its pins, so ``draw.py`` keeps it as it is. Nothing in the block is ideal.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Use
   * - VDD, VSS
     - supply, 3.0 V to 3.3 V
   * - VREF
     - mid-rail reference, VDD/2, on which the CDTA holds P and N
   * - PD
     - power-down, active high
   * - V1
     - first input, v1 = V1 − VREF, on the triode pair's drains and p-well.
       Its input resistance is that of the two triode channels, a few
       kilohms, so drive it from 50 Ω or less. With a 1 kΩ source the
       constant row fails at ff_cold.
   * - V2P, V2N
     - second input, v2 = V2P − V2N, each on a gate follower
   * - VO
     - voltage output, VO − VREF = k v1 v2 (Z of the CDTA, held by XN)
   * - IO
     - current output, gm (VO − VREF), from XP of the CDTA

Circuit
-------

MP and MN are 10u/8.5u isolated NMOS devices in one p-well, which is tied to
V1, their common drain. Their sources are the CDTA's inputs P and N, which the
CDTA holds at VREF. With the well on the drains the body effect never raises
the threshold: for v1 < 0 the V1 side is the source and the well sits on it,
and for v1 > 0 the well lies up to 200 mV above the sources, a forward bias
that passes about 60 pA a device at 125 °C. A well on VREF leaves the pair
alone a residual of 4 to 5% FS at −40 °C at the VG that the followers'
copies can carry at 3.0 V (``test_wells_on_vref_fail_at_the_cold_crossings``).

The gates come from two 16u/6.7u PMOS source followers, each in an n-well on
its own source, driven from V2P and V2N. VG is therefore the followers'
source-gate voltage, 1.16 V at tt, 0.97 V at ss_hot and 1.21 V at ff_cold
(1.24 V at ss, −40 °C, 3.0 V), and the gates move in antiphase by ±v2/2. The
CDTA takes the difference of the two drain currents into Z, and its OTA to
XN, tied to Z, turns it into VO.

One bias block feeds an NMOS diode. A copy of it sets a PMOS diode, whose
copies give the CDTA's IBF and IB (10.2 µA each at tt) and the followers'
currents (8.0 µA each). The followers' copies are 128u/8u, so that their
mismatch stays below the followers' own. Every current comes from the bias
block, which tracks K_N of the pair at 3.3 V and gives about 19% less at
3.0 V. PD stops the bias block, holds the two diode gates at their rails and
powers the CDTA down.

The followers' width comes from the gate-drive window of the hand analysis
(Hand analysis of the multiplier, Gate drive). VG must leave each copy its
saturation voltage under the peak gate VREF + VG + 0.1 V, and it must stay
above the lowest VG at which the pair alone leaves 1.5% FS. The first bound
is tightest at ss, −40 °C, 3.0 V and the second at ff, 125 °C, 3.0 V, and
together they put the width between 15.4u and 16.8u.

Figures
-------

Each row of the specification is judged on the schematics at the three
corners, the offset rows over 40 mismatch samples at each corner (mean ± 3
sigma, both ends given). The figures are those of ``signoff run
signoff/fqam.toml`` in the change that put the pair's well on its drains,
and the settling row that of the run in the change that took the settle
bench's final product from its DC point with PD released. The margin is the
distance to the limit at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Margin
   * - constant error (%)
     - ±25
     - −6.87
     - +8.00
     - +0.81
     - 17.0
   * - nonlinearity (% FS)
     - at most 2
     - 0.33
     - 1.05
     - 0.77
     - 0.95
   * - offset (% FS)
     - ±5
     - −4.12, +3.96
     - −3.24, +3.88
     - −4.29, +3.35
     - 0.71
   * - offset_v2 (% FS)
     - ±5
     - −3.66, +3.09
     - −2.80, +3.10
     - −3.70, +2.69
     - 1.30
   * - bandwidth (MHz)
     - at least 20
     - 1.78
     - 0.92
     - 2.56
     - missed by 19.1
   * - peaking, v1 and v2 paths (dB)
     - at most 1
     - 4.19, 0
     - 2.33, 0
     - 4.24, 0
     - missed by 3.24
   * - THD, v1 and v2 carrying the sine (%)
     - at most 2
     - 6.28, 1.30
     - 7.93, 1.20
     - 5.64, 1.17
     - missed by 5.93
   * - supply, largest over the input square (µA)
     - at most 400
     - 233.3
     - 107.4
     - 353.9
     - 46.1
   * - supply in power-down (µA)
     - at most 1
     - 0.00001
     - 0.0026
     - 0.00005
     - 0.997
   * - settling after release (µs)
     - at most 2
     - 6.79
     - 9.25
     - 6.87
     - missed by 7.25
   * - intermodulation (dB), stretch
     - at least 30
     - 59.3
     - 49.9
     - 50.7
     - 19.9
   * - area (µm²), stretch
     - at most 6000
     - not measured, no layout
     -
     -
     -

In power-down the followers' outputs float, so MP and MN still pass current
between VREF, on P and N, and V1 whenever v1 is negative. That current flows
from VREF into the V1 source, and the power-down figure, which is VDD
current, does not count it.

The model row needs the Verilog-A model and the extracted netlist, and is
not run. The pair's source resistance is 1257 to 1368 times the followers'
input resistance, so the follower loss in k is under 0.2%.

Sizing study
------------

The study moves one size at a time away from the chosen point and runs every
bench on the schematics at the three corners. Each point is a run of
``benches/review/study.sh POINT``, which edits the drawn netlists and the
sizes file in a copy of the tree, so that the hand constant is the point's
own. The table gives the worst corner of each figure (tt / ss_hot / ff_cold
where it helps). It was run in the change that drew the multiplier, when the
pair's well sat on VREF and the followers were 9u/6.7u. The script's points
are now edits of the present drawing, so a run of them today gives other
figures, and the gate drive study below starts from the present drawing.
The settling column was read again in the change that took the settle
bench's final product from its DC point with PD released: the present settle
deck and post step, at the three corners, on the drawing just before the
pair's well moved to its drains, which is the study's drawing with the
power-down switches and the start-up path added. The first point's run at
ss_hot still lies 0.10% from its DC product at 31 µs, so the bench refuses
it, and its figure is that of a run to 91 µs.

.. list-table::
   :header-rows: 1
   :widths: 20 30 10 14 12 12 12

   * - Point
     - What differs from the chosen point
     - constant (%)
     - nonlinearity (% FS)
     - supply at ff_cold (µA)
     - bandwidth (MHz)
     - settling (µs)
   * - first
     - the first sizing: pair 12u/5u, followers 9u/5.5u on 64u/4u copies,
       OTA inputs 56u/5u, PMOS diode on a quarter of the bias current
     - +17.8
     - 2.01 / 4.38 / 3.02
     - 455.5
     - 0.87
     - 2.67
   * - pair12x5
     - pair 12u/5u (W/L 2.4)
     - +16.6
     - 1.20 / 3.38 / 1.79
     - 489.5
     - 0.87
     - 1.91
   * - follower9x5.5
     - followers 9u/5.5u, VG 0.07 V lower
     - +8.5
     - 1.43 / 2.10 / 2.43
     - 399.0
     - 0.92
     - 9.38
   * - ota56x5
     - OTA inputs 56u/5u, a quarter of the gate area
     - +9.8
     - 0.71 / 1.32 / 1.86
     - 382.0
     - 0.93
     - 10.55
   * - quarter
     - PMOS diode of the bias copies on a quarter of the bias current
     - +12.3
     - 0.79 / 1.48 / 1.79
     - 382.6
     - 0.91
     - 13.38
   * - chosen
     - pair 10u/8.5u, followers 9u/6.7u on 128u/8u copies, OTA inputs
       112u/10u
     - +9.7
     - 0.67 / 1.32 / 1.86
     - 384.1
     - 0.93
     - 10.58

The offset needs a Monte Carlo, which the study runs only at the ends. The
first drawing of the multiplier (the first sizing, with two bias blocks for
IB and IBF and without the clamps of the CDTA's sourcing mirrors) gave an
offset of ±5.06, ±4.43 and ±5.17% FS and an offset_v2 of ±3.72, ±3.29 and
±3.78% FS (``signoff sim`` of the dc bench, 40 samples at each corner). That
study's chosen point gave ±4.38, ±4.19 and ±4.73% FS.

The pair's W/L sets the output full scale against the OTA's gm, and so three
rows at once. At W/L 2.4 the full scale is 92 mV, twice what a plain OTA pair
at 1 to 3 µA per square carries within 1%, so the OTA's compression dominates
the nonlinearity at ss_hot (4.4% FS), and the pair's largest current, drawn
twice from VDD, puts ff_cold at 455 to 490 µA. At W/L 1.18 both close, but the
OTA's offset is twice as large a part of the full scale. The OTA's input pair
therefore has four times the gate area (112u/10u), which brings its term back
to about 1% FS sigma, and the followers' PMOS copies have four times theirs,
since a current error of the copy moves V_SG by dI/gm of the follower, 2.5
times the copy's own threshold error. With the well on VREF, VG was raised by
0.07 V (followers 9u/6.7u), because the antiphase drive's residual at ff_cold
fell with VG (1.46% FS for the pair alone at 1.41 V) while ss_hot hardly
moved, and the peak gate then sat 0.16 V under VDD at ss_hot. That left no
room at −40 °C on slow silicon, which the gate drive study below closes.

The larger OTA gates move neither bandwidth nor settling much (the ota56x5
point). Bandwidth closes at no point of the study, and settling only at
pair12x5, which misses the nonlinearity and supply rows, so that study's
chosen point kept the rows that do close: constant, nonlinearity, offset,
offset_v2, supply and power-down, with margins of 15.3%, 0.14% FS, 0.27% FS,
0.96% FS, 15.9 µA and 1 µA.

Gate drive study
~~~~~~~~~~~~~~~~

The gate drive study starts from the present drawing and changes only the
pair's well, the followers' width or the followers' copies. Each point is a
pair of runs of ``benches/review/study.sh POINT --benches dc``, one without
mismatch at the three corners and the three crossings (``--corners "tt ss_hot
ff_cold ss_cold_3v0 ss_cold_3v3 ff_hot_3v0"``), and one over 40 samples at
ss, −40 °C on both supplies (``--corners "ss_cold_3v0 ss_cold_3v3" --samples
40``), in the change that put the pair's well on its drains. The offsets are
the worse end of mean ± 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 14 26 18 18 12 12

   * - Point
     - What differs from the drawing
     - nonlinearity tt / ss_hot / ff_cold (% FS)
     - nonlinearity ss −40 °C 3.0 V / 3.3 V, ff 125 °C 3.0 V (% FS)
     - offset ss −40 °C 3.0 V / 3.3 V (% FS)
     - offset_v2 ss −40 °C 3.0 V / 3.3 V (% FS)
   * - wells_vref
     - the earlier drawing: well on VREF, 9u/6.7u followers
     - 0.67 / 1.32 / 1.86
     - 2.99 / 4.04 / 1.51, constant −26.2% at 3.0 V
     - −7.49 / −6.06
     - −6.68 / −5.29
   * - follower9
     - 9u/6.7u followers
     - 0.82 / 0.58 / 0.66
     - 1.42 / 3.23 / 0.58, constant −25.5% at 3.0 V
     - −8.06 / −6.23
     - −6.62 / −5.25
   * - follower12
     - 12u/6.7u followers
     - 0.41 / 0.60 / 0.31
     - 2.73 / 0.45 / 0.95
     - −5.43 / −5.18
     - −4.35 / −4.20
   * - follower14
     - 14u/6.7u followers
     - 0.22 / 0.83 / 0.59
     - 1.44 / 0.15 / 1.14
     - −5.01 / −5.02
     - −3.97 / −4.08
   * - chosen
     - the drawing: well on the drains, 16u/6.7u followers on 128u/8u copies
     - 0.33 / 1.05 / 0.77
     - 0.96 / 0.42 / 1.33
     - −4.81 / −4.92
     - −3.82 / −4.03
   * - follower18
     - 18u/6.7u followers
     - 0.62 / 1.25 / 1.01
     - 1.23 / 0.64 / 1.53
     - −4.71 / −4.85
     - −3.78 / −3.98
   * - copies256
     - the followers' copies at 256u/8u, with the PMOS diode and the CDTA's
       bias copies at 160u/4u so that every current stays
     - 0.32 / 1.05 / 0.80
     - 1.00 / 0.44 / 1.33
     - −4.80 / −4.90
     - −3.80 / −4.04

The well on VREF misses the nonlinearity row at −40 °C whatever VG the
followers give: at 9u/6.7u the copies leave saturation, and at a lower VG the
pair's own residual rises (``test_wells_on_vref_fail_at_the_cold_crossings``).
With the well on the drains, widening the followers lowers VG. At 9u and 12u
the copies still leave saturation at 3.0 V, at 14u the offset rows miss by a
hair, and from 16u every row holds at the crossings. Wider followers move the
offset only a little further, because its nominal part and the OTA's term do
not depend on VG, while the nonlinearity at ss_hot and ff, 125 °C rises
toward the pair's floor. Copies of
twice the area add margin against a higher bias current at ss, −40 °C, 3.0 V
(finding PW-1 of Design review) but move no row, so the drawing keeps the
128u/8u copies.

Offset, term by term
--------------------

``python -m titmouse.offset_terms`` runs the offset points of the dc bench
(v1 = +200 mV with v2 = 0, and v1 = 0 with v2 = +200 mV, after a 20 µs hold)
in a short transient, with the kit's mismatch switched off (``mm_ok=0``) on
every device outside one group. The seeds are signoff's, so the run with every
device mismatched draws the same samples as the dc bench. Its first sample at
tt reads +1.37 and +0.66% FS against the dc bench's +1.47 and +0.62% FS in
the change that put the pair's well on its drains. The two differ in their
hold (20 µs against 10 ms) and in the full scale (four points against the fit
over the grid).

The table gives sigma and mean ± 3 sigma of the offset row over 40 samples
at each corner, beside the 3-sigma term of the offset budget of
``titmouse.analysis`` for the same group (Hand analysis of the multiplier).
The ratio is the simulated 3 sigma over the budget's. The figures are those
of the run in the change that put the pair's well on its drains.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 14 12 10 20

   * - Group mismatched
     - Corner
     - sigma (% FS)
     - mean ± 3 sigma
     - budget 3 sigma
     - ratio
     - offset_v2 sigma (% FS)
   * - pair MP, MN
     - tt
     - 0.59
     - 2.01
     - 1.69
     - 1.05
     - 0.00
   * -
     - ss_hot
     - 0.57
     - 2.33
     - 1.66
     - 1.02
     - 0.00
   * -
     - ff_cold
     - 0.58
     - 1.91
     - 1.68
     - 1.05
     - 0.00
   * - followers and their copies
     - tt
     - 0.46
     - 1.50
     - 1.17
     - 1.18
     - 0.00
   * -
     - ss_hot
     - 0.44
     - 1.84
     - 1.12
     - 1.17
     - 0.00
   * -
     - ff_cold
     - 0.47
     - 1.66
     - 1.19
     - 1.17
     - 0.00
   * - servo
     - tt
     - 0.67
     - 2.14
     - 1.74
     - 1.16
     - 0.47
   * -
     - ss_hot
     - 0.62
     - 2.17
     - 1.53
     - 1.21
     - 0.39
   * -
     - ff_cold
     - 0.65
     - 2.45
     - 1.70
     - 1.15
     - 0.45
   * - OTA to XN and its tail
     - tt
     - 1.00
     - 3.10
     - 2.17
     - 1.39
     - 1.00
   * -
     - ss_hot
     - 0.87
     - 3.11
     - 2.19
     - 1.19
     - 0.87
   * -
     - ff_cold
     - 0.93
     - 3.07
     - 2.08
     - 1.33
     - 0.93
   * - CDTA copies
     - tt
     - 0.57
     - 1.74
     - 2.20
     - 0.78
     - 0.39
   * -
     - ss_hot
     - 0.49
     - 1.93
     - 1.94
     - 0.76
     - 0.32
   * -
     - ff_cold
     - 0.53
     - 1.94
     - 2.01
     - 0.80
     - 0.37
   * - P amplifier
     - tt
     - 0.00
     - 0.05
     - (none)
     -
     - 0.33
   * - every device
     - tt
     - 1.33
     - 4.11
     - 4.10
     - 0.97
     - 1.12
   * -
     - ss_hot
     - 1.19
     - 3.86
     - 3.86
     - 0.92
     - 0.98
   * -
     - ff_cold
     - 1.27
     - 4.31
     - 3.94
     - 0.97
     - 1.06

The offset row's margin is within the spread of a 40-sample estimate. In the
change that made the bench decks converge without the transient fallback, a
first version added three devices to the bias block with the kit's mismatch
on. That moved every later device's draw, and with the same seeds the offset
row read +5.17% FS at tt (mean + 3 sigma) against +4.36% before, with the
nominal figures unchanged to five digits (``signoff run
signoff/fqam.toml`` on 2 cores in that change). The added start-up and
power-down devices now carry ``mm_ok=0``, so the samples stay those of the
seeds; they are off or carry only leakage while the block runs, so their own
mismatch moves no judged figure.

Every group is within a factor of 1.5 of its budget. The followers' budget
has two terms, the followers' own threshold and beta and their PMOS copies'
current error divided by the follower's gm/I_D. On the first drawing, with
64u/4u copies, the second term was as large as the first, and the budget held
only the first, which read 1.7 times low (3 sigma of 2.40 against 1.40% FS at
tt, in a run of the same script on that drawing). The OTA's group reads
highest, 1.39 times its budget at tt. Its budget counts the threshold and beta
mismatch of the input pair and the load, and the difference was not traced
further. The P amplifier moves P and N together, so it shows only in
offset_v2 (1.0 to 1.4% FS at 3 sigma), and the budget has no term for it.
Each group's mean holds the nominal offset of its corner (+0.3 to +0.6% FS at
ss_hot), which the budget leaves out.

Review runs
-----------

The plan's review asked for four runs on the multiplier (Design review).

Constant at both ends of the supply (DR-5)
   ``signoff sim signoff/fqam.toml dc --schematic --samples 0 --at
   vdd=3.0,3.3`` at each corner, in the change that put the pair's well on
   its drains. The constant error is +5.9 and −6.9% at tt, +8.0 and −6.6% at
   ss_hot and +13.4 and +0.8% at ff_cold (3.0 V, then 3.3 V). The bias block
   scales k about as 1/VDD, 13 to 15% over the range. The nonlinearity at
   3.0 V is 0.87% FS at tt and 1.44% FS at ff_cold, outside the row's
   corners, where the earlier drawing read 1.99 and 4.8% FS because its
   followers' copies left saturation.

Supply over the input square (DR-7, IS-5)
   The supply bench sweeps the 9 × 9 grid with PD released and prints the
   largest VDD current. At ff_cold it is 353.9 µA, against 273.6 µA at the
   least point of the grid (signoff run of the change that put the pair's
   well on its drains).

Bandwidth from both inputs (IS-6)
   The ac bench drives v1 with v2 at +200 mV, then the differential v2 with
   v1 at +200 mV, and prints the lower. The v2 path is the lower at every
   corner: 1.78, 0.92 and 2.56 MHz against 6.79 MHz and more from v1 at tt.

Offset after an active hold (IS-3)
   The dc bench releases PD at 0.51 µs and holds the inputs at zero for 10 ms
   before it steps through the grid, and nothing in the block samples or
   holds a correction. In the signoff run's nominal dc runs the output at
   zero input moves by at most 0.037 mV between 20 µs and 10 ms after the
   release (−0.026, +0.169 and −0.191 mV at 10 ms at tt, ss_hot and
   ff_cold), under 0.09% FS.

Crossings
---------

Two runs of ``benches/review/crossing.sh`` hold the multiplier at the
crossings that the supply and temperature ranges allow, outside CI.
``crossing.sh rows`` judges the dc bench's rows of the specification
(constant, nonlinearity, and offset and offset_v2 over 40 mismatch samples)
at ss, −40 °C on both supplies, and exits 1 when one misses;
``crossing.sh rows ss_cold_3v0 ss_cold_3v3 ff_hot_3v0`` adds ff, 125 °C,
3.0 V. ``crossing.sh CROSSING`` runs every bench once without mismatch. The
figures are those of both runs in the change that put the pair's well on its
drains, and the settling row that of ``crossing.sh CROSSING settle`` in the
change that took the settle bench's final product from its DC point.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Figure
     - Limit
     - ss, −40 °C, 3.0 V
     - ss, −40 °C, 3.3 V
     - ff, 125 °C, 3.0 V
   * - constant error (%)
     - ±25
     - +12.2
     - +0.4
     - +6.3
   * - nonlinearity (% FS)
     - at most 2
     - 0.96
     - 0.42
     - 1.33
   * - offset, 40 samples (% FS)
     - ±5
     - −4.81, +2.32
     - −4.92, +2.82
     - −2.80, +4.30
   * - offset_v2, 40 samples (% FS)
     - ±5
     - −3.82, +2.00
     - −4.03, +2.38
     - −2.55, +3.37
   * - bandwidth (MHz)
     - at least 20
     - 2.18 (missed)
     - 2.40 (missed)
     - 0.97 (missed)
   * - peaking on the v1 path (dB)
     - at most 1
     - 3.45 (missed)
     - 4.29 (missed)
     - 2.28 (missed)
   * - THD, worse input carrying the sine (%)
     - at most 2
     - 7.09 (missed)
     - 5.96 (missed)
     - 7.95 (missed)
   * - supply (µA)
     - at most 400
     - 252.3
     - 306.3
     - 123.0
   * - supply in power-down (µA)
     - at most 1
     - 0.0000002
     - 0.0000003
     - 0.0060
   * - settling (µs)
     - at most 2
     - 12.76 (missed)
     - 9.18 (missed)
     - 6.34 (missed)
   * - follower input resistance ratio
     - at least 40
     - 1260
     - 1307
     - 1297
   * - bias constant error at 3.0 V and 3.3 V (%)
     - ±25
     - +12.0, −0.02
     - +12.0, −0.02
     - +6.1, −8.1

Every row of the dc bench holds at the three crossings, with the offset row's
margin of 0.08% FS at ss, −40 °C, 3.3 V inside the spread of a 40-sample
estimate. The offset there is the sum of a nominal −0.89% FS and a sigma of
1.29% FS. The nominal part is the CDTA's own V_P − V_N at −40 °C on ss silicon (+0.26 mV
at 3.3 V and +0.37 mV at 3.0 V, with v1 = v2 = 0) times the pair's source
conductance, and the largest random terms are the OTA's input offset and the
servo. Bandwidth,
peaking, THD and settling miss at the crossings as they do at the corners.
The sf, fs and capacitor crossings were not run.

Rows not met
------------

Three rows of the specification miss on the schematic, and each stands in
``signoff/pending`` with its best figure.

Bandwidth (best 2.28 MHz at ss_hot, against 20 MHz)
   The v2 path is the slower. A study of the first drawing on probe decks
   broke each loop and read the currents along the chain. P's and N's
   regulation loops have a DC gain near 430 and a dominant pole at the
   amplifier outputs (25 MΩ on 1.1 pF of XKA or XKB), so their unity gain is
   2.1 MHz at tt and 1.1 MHz at ss_hot with 61 to 67° of margin. Above a few
   hundred kilohertz the followers' input impedance rises like an inductance
   of about 160 µH and reaches the pair's source resistance near the unity
   gain, and the copy of N's current into Z, an 80u/8u PMOS mirror at the
   follower's quiescent 4.9 µA, has its own pole near 1.8 MHz. At 3.16 MHz and
   tt the output was 0.51 of its DC value: 0.67 from the current share at N,
   0.69 from the copy into Z and 1.12 from the OTA. The chosen point adds four
   times the OTA's gate area on Z. The present drawing, with the pair's well
   on its drains and 16u/6.7u followers, gives 1.8 / 0.92 / 2.6 MHz.

   Attempts, as v2 bandwidth at tt / ss_hot / ff_cold on the first drawing:
   the first drawing, 2.3 / 1.0 / 3.5 MHz; without XKA and XKB, unstable;
   XKA and XKB at half length and the amplifiers' loads at 8u/4u, 3.1 / 1.4 /
   4.8 MHz (v1 5.1 / 2.2 / 7.3 MHz); the same with N's battery current
   doubled, 6.4 / 2.3 / 11.5 MHz (v1 5.4 / 2.5 / 7.6 MHz), with settling of
   0.98 / 1.93 / 0.74 µs by the settle bench's earlier rule (not read
   again, as no commit draws it) and 480 µA at ff_cold. The chosen point
   gives 1.9 / 0.9 / 2.7 MHz. Reaching 20 MHz at ss_hot needs each loop's unity gain and
   each copy's pole at 40 MHz or more, which is twenty times what the copies'
   matched area carries at these currents within the supply row. The last
   attempt's loads would also leave the servo's V_P − V_N with no margin
   (about 1.72 mV at 3 sigma, by hand), and it draws 480 µA at ff_cold, so it
   was not taken.

   The speed budget (Hand analysis of the multiplier, Speed budget) now
   explains this drawing within 13 to 34% at every corner, and its SR-1
   bound shows the row out of reach by analysis: 20 MHz at ss_hot needs at
   least 1040 µA at ff_cold without trim, before the input stages' floors,
   and 530 µA with trim once they are counted, against 400 µA. The highest
   ss_hot bandwidth whose bound fits 400 µA is 2.45 MHz without trim and
   14.5 MHz with it. The redrawn CDTA (The CDTA and the bias block, Redrawn
   CDTA) therefore aims at settling, THD and peaking, and its budget
   predicts 3.5 MHz at ss_hot.

THD (5.6 to 7.9% with v1 carrying the sine, 1.2 to 1.3% with v2)
   With v1 carrying the sine the pair's common-mode current swings with it,
   and the CDTA lets common-mode current into Z above a few hundred
   kilohertz (review case CR-2, 59% at 1 MHz in the test run of the change
   that added the multiplier). With v2 carrying the sine the row is met at
   every corner. It moves with the bandwidth and the common-mode rejection of
   the CDTA, and no attempt aimed at it alone. The lower VG and the well on
   the drains of the present drawing shrink the common-mode current and its
   second harmonic, which took the v1 figure from 7.7 to 9.7% down to 5.6 to
   7.9%.

Settling (best 1.91 µs, with a pair that misses the nonlinearity and supply rows)
   While an input sinks, its follower's sourcing mirror carries only the
   class-AB stage's least current, about 0.1 µA, on 5 pF of gate. In
   power-down that gate rises 0.55 V above VDD on the mirror's own gate
   current, and left there after the release it keeps feeding that current,
   126 nA at ss_hot, through the follower's NMOS into the copy, which puts
   the copy mismatch while sinking at 2.25% (an own row, met before the pair
   was made smaller). The clamps XCP1 and XCN1 pull each gate below VDD after
   the release, and the gate then walks the last 0.2 V on that 0.1 µA, which
   is the slow tail of the release.

   The settle bench takes the final product from its own DC point with PD
   released, and refuses a run whose last microsecond moves or lies off that
   product by more than a tenth of the band. Its earlier rule took the final
   value from the last microsecond of a run to 11 µs, while VO could still lie
   a few percent above the product, and so read the settling too short.

   Attempts, as settling at tt / ss_hot / ff_cold by the present rule, on the
   drawing just before the pair's well moved to its drains (well on VREF,
   9u/6.7u followers, with the power-down switches and the start-up path),
   in the change that took the final product from the DC point: the clamps
   (1u/2u) of that drawing, 9.43 / 10.58 / 0.80 µs; no clamp, 12.30 / 13.46 /
   0.80 µs, with VO still 1.9 and 2.6% above the product at 11 µs at tt and
   ss_hot, which the earlier rule had read as 1.09 / 1.81 / 0.77 µs on the
   drawing before the switches, with the copy row missed at ss_hot; clamps
   of 20u/1u, 6.16 / 6.14 / 0.86 µs; the pair at 12u/5u (study point
   pair12x5), 1.14 / 1.91 / 0.82 µs, which misses the nonlinearity and
   supply rows. The clamps with a
   bleed of 0.4 to 1 µA on each mirror gate and a matched one on the copy's
   output were read only by the earlier rule, 3.24 / 5.39 µs (ff_cold not
   run), and not again, as no commit draws them. A class-AB stage whose least
   current is a few microamperes, or smaller sourcing mirrors with their
   matching bought elsewhere, is the way left; widening the output PMOS and
   its battery four times raised the least current only from 118 to 273 nA
   at ss_hot.

   The present drawing reads 6.79 / 9.25 / 6.87 µs. Its lower VG shrinks the
   current that the pair sinks, so the class-AB stage's least current on P's
   sourcing side rises (at v1 = +200 mV and v2 = 0 from 0.26 to 0.45 µA at
   tt and from 0.20 to 0.48 µA at ff_cold, the operating points under
   ``speed`` in ``design/fqam.yaml``), and the error that the walking gate
   leaves grows with it. At ff_cold the tail lies 1.9% off the final product
   3 µs after the release, against 0.8% on the earlier drawing, so ff_cold no
   longer settles within the 1% band. The pair at 12u/5u on the present
   drawing reads 1.12 / 1.91 / 0.80 µs, with the nonlinearity at 3.08% FS at
   ss_hot and the supply at 428 µA at ff_cold (``study.sh pair12x5`` with
   the settle, dc and supply benches, in the change that took the final
   product from the DC point).
