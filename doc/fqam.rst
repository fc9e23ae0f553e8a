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
signoff/fqam.toml`` in the change that added the bleeds of the CDTA's
sourcing mirrors. The margin is the distance to the limit at the worst
corner.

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
     - +0.76
     - 17.0
   * - nonlinearity (% FS)
     - at most 2
     - 0.37
     - 1.04
     - 0.82
     - 0.96
   * - offset (% FS)
     - ±5
     - −4.14, +4.02
     - −3.35, +3.96
     - −4.45, +3.37
     - 0.55
   * - offset_v2 (% FS)
     - ±5
     - −3.83, +3.20
     - −2.99, +3.18
     - −3.84, +2.80
     - 1.16
   * - bandwidth (MHz)
     - at least 20
     - 2.00
     - 1.03
     - 2.85
     - missed by 19.0
   * - peaking, v1 and v2 paths (dB)
     - at most 1
     - 4.07, 0
     - 2.29, 0
     - 4.10, 0
     - missed by 3.10
   * - THD, v1 and v2 carrying the sine (%)
     - at most 2
     - 5.19, 1.14
     - 6.83, 1.20
     - 4.48, 0.98
     - missed by 4.83
   * - supply, largest over the input square (µA)
     - at most 400
     - 241.2
     - 111.8
     - 365.2
     - 34.8
   * - supply in power-down (µA)
     - at most 1
     - 0.00002
     - 0.0027
     - 0.00007
     - 0.997
   * - settling after release (µs)
     - at most 2
     - 1.83
     - 3.26
     - 1.41
     - missed by 1.26 at ss_hot
   * - intermodulation (dB), stretch
     - at least 30
     - 59.7
     - 50.1
     - 50.7
     - 20.1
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
not run. The pair's source resistance is 1255 to 1367 times the followers'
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
   largest VDD current. At ff_cold it is 365.2 µA, against 282.9 µA at the
   least point of the grid (signoff run of the change that added the bleeds
   of the CDTA's sourcing mirrors).

Bandwidth from both inputs (IS-6)
   The ac bench drives v1 with v2 at +200 mV, then the differential v2 with
   v1 at +200 mV, and prints the lower. The v2 path is the lower at every
   corner: 2.00, 1.03 and 2.85 MHz against 7.34, 3.03 and 10.4 MHz from v1
   (the same run).

Offset after an active hold (IS-3)
   The dc bench releases PD at 0.51 µs and holds the inputs at zero for 10 ms
   before it steps through the grid, and nothing in the block samples or
   holds a correction. In the nominal dc runs of the signoff run of the
   change that added the bleeds, the output at zero input moves by at most
   0.083 mV between 20 µs and 10 ms after the release, most of it within the
   first 100 µs at tt (−0.028, +0.166 and −0.193 mV at 10 ms at tt, ss_hot
   and ff_cold), under 0.19% FS.

Crossings
---------

Two runs of ``benches/review/crossing.sh`` hold the multiplier at the
crossings that the supply and temperature ranges allow, outside CI.
``crossing.sh rows`` judges the dc bench's rows of the specification
(constant, nonlinearity, and offset and offset_v2 over 40 mismatch samples)
at ss, −40 °C on both supplies, and exits 1 when one misses;
``crossing.sh rows ss_cold_3v0 ss_cold_3v3 ff_hot_3v0`` adds ff, 125 °C,
3.0 V. ``crossing.sh CROSSING`` runs every bench once without mismatch. The
figures are those of both runs in the change that added the bleeds of the
CDTA's sourcing mirrors.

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
     - 1.01
     - 0.42
     - 1.33
   * - offset, 40 samples (% FS)
     - ±5
     - −4.86, +2.43
     - −4.98, +2.86
     - −2.92, +4.44
   * - offset_v2, 40 samples (% FS)
     - ±5
     - −3.90, +2.06
     - −4.13, +2.43
     - −2.77, +3.53
   * - bandwidth (MHz)
     - at least 20
     - 2.28 (missed)
     - 2.57 (missed)
     - 1.14 (missed)
   * - peaking on the v1 path (dB)
     - at most 1
     - 3.35 (missed)
     - 4.19 (missed)
     - 2.28 (missed)
   * - THD, worse input carrying the sine (%)
     - at most 2
     - 6.25 (missed)
     - 5.03 (missed)
     - 6.48 (missed)
   * - supply (µA)
     - at most 400
     - 257.5
     - 313.8
     - 129.1
   * - supply in power-down (µA)
     - at most 1
     - 0.0000002
     - 0.0000003
     - 0.0064
   * - settling (µs)
     - at most 2
     - 2.87 (missed)
     - 2.08 (missed)
     - 2.30 (missed)
   * - follower input resistance ratio
     - at least 40
     - 1259
     - 1305
     - 1295
   * - bias constant error at 3.0 V and 3.3 V (%)
     - ±25
     - +12.0, −0.02
     - +12.0, −0.02
     - +6.1, −8.1

Every row of the dc bench holds at the three crossings, with the offset row's
margin of 0.02% FS at ss, −40 °C, 3.3 V inside the spread of a 40-sample
estimate. The offset there is the sum of a nominal −0.87% FS and a sigma of
1.31% FS. The nominal part is the CDTA's own V_P − V_N at −40 °C on ss silicon
(+0.26 mV at 3.3 V and +0.37 mV at 3.0 V, with v1 = v2 = 0) times the pair's
source conductance, and the largest random terms are the OTA's input offset
and the servo. Bandwidth, peaking and THD miss at the crossings as they do at
the corners, and settling misses at all three, by 0.08 to 0.87 µs.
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
   times the OTA's gate area on Z. The present drawing gives 2.0 / 1.03 /
   2.9 MHz; its bleeds keep P's sourcing mirror above the least current,
   which took it up from 1.8 / 0.92 / 2.6 MHz.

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

THD (4.5 to 6.8% with v1 carrying the sine, 1.0 to 1.2% with v2)
   With v1 carrying the sine the pair's common-mode current swings with it,
   and the CDTA lets common-mode current into Z above a few hundred
   kilohertz (review case CR-2, 54% at 1 MHz in the test run of the change
   that added the bleeds). With v2 carrying the sine the row is met at
   every corner. It moves with the bandwidth and the common-mode rejection of
   the CDTA, and no attempt aimed at it alone. The lower VG and the well on
   the drains shrink the common-mode current and its second harmonic, which
   took the v1 figure from 7.7 to 9.7% down to 5.6 to 7.9%, and the bleeds,
   which speed P's sourcing mirror, to 4.5 to 6.8%.

Settling (3.26 µs at ss_hot; met at tt and ff_cold)
   While an input sinks, its follower's sourcing half carries only the
   class-AB stage's least current, 0.3 to 0.5 µA, which alone would leave the
   PMOS mirror on it, whose gates hold 5 pF, nearly off. In power-down that
   gate rests near VDD, and after the release the copy lacks the mirror's
   final current until the gate has fallen by most of a V_SG. The CDTA now
   closes this with two parts (The CDTA and the bias block, CDTA): a bleed
   from each sourcing mirror's gate into the same stage's sinking diode, so
   that the gate falls on the least current and the bleed and the mirror
   settles at their sum, and clamps of 10u/1u that pull each gate at once from
   VDD to FBP plus their own V_SG. The settle bench reads 1.83 / 3.26 / 1.41
   µs at tt / ss_hot / ff_cold. With V1 driven through 50 Ω, V2P, V2N and PD
   through 1 kΩ each, ff_cold reads 1.50, 1.29 and 0.89 µs at (v1, v2) =
   (+200, +200), (+200, −200) and (−200, +200) mV, against 6.77, 2.35 and 1.42
   µs on the drawing before (the settle deck so edited, without mismatch). The
   settle bench takes the final product from its own DC point with PD
   released, and refuses a run whose last microsecond moves or lies off that
   product by more than a tenth of the band.

   The bleed sets both the speed and a cost. Its current passes through the
   mismatch of both mirrors of its stage, and N's mirrors at rest already
   carry the quiescent current, so it adds 0.6 to 0.8% FS at 3 sigma, in
   quadrature, to the offset (the same 40 samples with and without the
   bleeds, Hand analysis of the multiplier, Release after power-down). At
   ss, −40 °C, 3.3 V, where the offset row has the least margin, it reads
   −4.98% FS over 40 samples against −4.92% before (``crossing.sh rows``),
   and −4.97% FS over 1000 samples, with a sigma of 1.35% FS and a standard
   error of about 0.1% FS (``signoff sim`` of the dc bench at that crossing).
   The drawing before was not run over 1000 samples here; the report of this
   fault gives −4.92% FS for it.

   The release budget asks for 2.0 / 2.3 / 1.95 µA of bleed at the three
   corners, against the drawn 1.7 / 0.9 / 2.3 µA, so the 1u/80u bleed is
   sized for ff_cold, and the bench meets the row at tt as well.

   ss_hot misses, because there the bleed is 0.9 µA, the least current 0.28
   µA, and the cascode gate VC, through which the bleed reaches the sinking
   diode, comes up on its long diode only about 1.1 µs after the release.
   Twice the bleed (1u/40u) reads 2.94 µs at ss_hot and misses the offset row
   at ss, −40 °C, 3.3 V, and four times (1u/20u, with the 1u/2u clamps) still
   reads 2.29 µs. The multiplier therefore does not settle within 2 µs at
   ss_hot, and the row stays listed there with its best figure.

   The fault: the followers' widening from 9u to 16u (The multiplier, Gate
   drive study) lowered VG, which shrank the current the pair sinks and
   raised the least current on P's sourcing side at ff_cold from 0.20 to
   0.48 µA, so the tail that the walking gate left lay 1.9% off the product
   3 µs after the release, against 0.8% before, and ff_cold read 6.87 µs
   where it had read 0.80 µs.

   Attempts aimed at ff_cold, as settling at tt / ss_hot / ff_cold on the
   settle deck without mismatch, in the change that added the bleeds: an
   NMOS sink from each sourcing mirror gate and a matched one on its copy's
   output (N, Z), gated by FBN at 1 to 4 µA, 2.36 / 4.16 / 1.63 to 1.10 /
   2.13 / 0.79 µs, or by VC at 2.5 µA, 1.80 / 3.31 / 1.25 µs, not taken
   because the sinks' own mismatch adds about 1% FS at 3 sigma by hand on
   top of the mirrors'; bleeds into the sinking diodes in place of the 1u/2u
   clamps, 1u/40u 1.34 / 2.94 / 1.08 µs with the offset at ss, −40 °C,
   3.3 V at −5.06% FS over 40 samples (missed), and 1u/80u 2.00 / 3.96 /
   1.56 µs with −4.98% FS; the 1u/80u bleeds with 10u/1u clamps, the
   drawing, 1.83 / 3.26 / 1.41 µs, or 1.92 / 3.27 / 1.50 µs with the
   clamps' drains on the sinking diodes.

   Earlier attempts, by the present rule on the drawing with the well on
   VREF and 9u/6.7u followers: the 1u/2u clamps, 9.43 / 10.58 / 0.80 µs; no
   clamp, 12.30 / 13.46 / 0.80 µs; clamps of 20u/1u, 6.16 / 6.14 / 0.86 µs;
   the pair at 12u/5u (study point pair12x5), 1.14 / 1.91 / 0.82 µs, which
   misses the nonlinearity and supply rows. Widening the output PMOS and its
   battery four times raised the least current only from 118 to 273 nA at
   ss_hot.
