Blocks
======

The first release holds four blocks built from the primitives. The fqam is
the four-quadrant multiplier of the reference paper, built on the cdta and
the bias block. The memristor is its flux-controlled memristor emulator,
built on the cdta alone. The bias block, the cdta and the fqam are drawn at
transistor level (The CDTA and the bias block, The multiplier), and only the
memristor is not built yet. This page gives the rules that their design and
benches must follow. Every block runs from one supply of
3.0 V to 3.3 V. Signals are referenced to VREF, a mid-rail input at VDD/2,
and PD (active high) gates every bias current.

.. list-table::
   :header-rows: 1
   :widths: 12 53 35

   * - Block
     - Contents
     - Ports
   * - bias
     - Reference current generator whose output tracks K_N, with start-up
       and power-down
     - VDD, VSS, VREF, PD, IOUT
   * - cdta
     - Current differencing unit (two class-AB regulated current followers
       and one differential servo holding P and N together at VREF),
       dual-output OTA, bias mirrors and power-down switches
     - VDD, VSS, VREF, PD, IBF, IB, P, N, Z, XP, XN
   * - fqam
     - bias, cdta, isolated triode pair MP and MN, matched gate followers
     - VDD, VSS, VREF, PD, V1, V2P, V2N, VO, IO
   * - memristor
     - cdta, isolated triode pair, inverting two-NMOS buffer, mode switch,
       one grounded cap_cmim
     - VDD, VSS, VREF, PD, IBF, IB, MODE, IN

The cdta takes two bias currents. IBF is fixed and biases the current
followers and the servo. IB sets the OTA tail current alone, so it sets gm.
Inside the fqam both are taken from the output of the bias block. The
memristor brings out both, so you can tune IB while IBF stays fixed.

Operating principle
-------------------

In the fqam, MP and MN are triode devices in one isolated p-well tied to
VREF. Their drains share V1 and their sources sit on P and N, which the cdta
holds at VREF. The gates are driven in antiphase, MP at VREF + VG + v2/2 and
MN at VREF + VG - v2/2, where v2 = V2P - V2N. The difference of the drain
currents is then K_N (W/L) v1 v2, free of the threshold voltage to first
order. Z is tied to XN, so VO settles at I_Z / gm, and XP gives the current
output IO = gm VO.

The gate voltages come from two matched PMOS source followers driven from
V2P and V2N. VG is therefore a PMOS source-gate voltage that tracks the NMOS
threshold over the corners. Each follower sits in an n-well of its own tied
to its output. The peak gate, VREF + VG + 0.1 V, must stay a saturation
voltage below VDD at 3.0 V. The triode pair is sized so that its source
resistance is at least 40 times the input resistance of the current
followers at every corner.

The multiplication constant k = VO / (v1 v2) is held at every corner to one
hand value, computed from the typical parameters at 27 C and 3.3 V. K_N moves
over the corners, so gm must track it. The bias block sets the OTA tail
current from a replica triode device whose threshold is cancelled by a
diode-connected device of the same type. The overdrive itself needs a voltage
scale, which a loop of MOS devices alone does not have, so the bias block takes
it from VDD/3 and k scales about as 1/VDD (The CDTA and the bias block).

In the memristor, IN is the Z terminal, so the OTA integrates gm v_in onto
the capacitor at XP or XN as MODE selects. The inverting buffer senses IN on
a gate and drives the drains of MP and MN at VREF - v_in. MP's gate is at
VREF + VG and MN's gate is the capacitor node, so the input current is
K_N (W/L)(VG - V_C) v_in, a memductance set by the stored flux. IB sets gm
for the frequency in use and the loop stays open as eq. (22) of the reference
paper requires.

The buffer's output must sit at VREF at zero input with a gain near -1, or
current flows at zero input and the loop is not pinched. Both buffer NMOS
therefore sit in isolated p-wells tied to their own sources. The integrator
has no DC path, so an OTA offset drifts the state towards a rail. The state
is preset before each measurement and the drift per period is printed.

Rules for the benches
---------------------

The figure idd_active_ua is the largest current drawn from VDD over the whole
input range, not the current at zero input. For the fqam the bench covers the
±200 mV input square, at least at the corners and the centre of the 9 × 9
grid. For the memristor it covers the ±50 mV input range.

The fqam ac bench measures bandwidth twice. One run drives v1 with v2 at
+200 mV, and the other drives the differential v2 with v1 at +200 mV. The
figure bandwidth_mhz is the lower of the two, so the gate followers' pole is
always inside the measured path.

The offset rows are read in a transient, not in a .dc sweep, right after
power-down release and again after a long active hold, so a correction that
droops shows up as a failing row. Without refresh the hold is at least
10 ms. With refresh the offset is read just before a refresh, over at least
two refresh periods.

The memristor loop bench tunes the frequency with IB alone and holds IBF at
its fixed value over the whole range of 1 kHz to 1 MHz.

The memristor benches feed IB and IBF from VDD through PMOS mirror outputs,
so the bias currents are counted in the supply figures and a pin that opens
in power-down still has an operating point. The supply bench sets IB to its
1 MHz value, fixes MODE and holds the state node while it sweeps IN, because
the integrator would otherwise carry the state to a rail.

The corner crossings (ss at -40 C at 3.0 V and at 3.3 V, ff at 125 C and
3.0 V, sf and fs at 27 C, ss with the bcs capacitors and ff with the wcs
capacitors) run
every bench that holds a binding row, and the memristor loop and retention
benches as well. A row that the specification limits to named corners (the
model rows) is left out of these runs. They stay outside CI.

Rules for power-down
--------------------

With PD asserted, every bias current stops, IB and IBF included. The OTA
outputs open, so the memristor keeps its state through power-down.

The memristor's inverting buffer has no bias current of its own, so PD
switches it off directly. PD drives the gate of the load device to VSS,
opens the driver's drain path and holds the buffer output at VREF. The cut
is a switch between the buffer output and the driver's drain. A switch under
the driver's source would move the active output millivolts off VREF. No drain of MP
or MN may be pulled below the p-well at VREF in power-down, because that
junction would then be forward-biased.

For the CDTA's own row and for the memristor, the figure idd_pd_ua is the
magnitude of the current drawn from VDD plus the magnitude of the current
drawn from VREF. A signed sum would let well leakage returned through VREF
cancel VDD current. The CDTA's operating bench prints the sum alone; the
memristor's supply bench, not built yet, is to print both parts. The
multiplier's supply figures, idd_active_ua and idd_pd_ua, are the current
drawn from VDD alone (The multiplier, Figures), as is the bias block's
idd_pd_ua.

An offset must not be cancelled once at power-down release and then held on
a capacitor, because leakage makes the held value droop during operation.
Where sizing cannot close the offset budget, use a correction that does not
droop (static trim bits) or one that is refreshed while the block is active.
Static trim needs trim ports in the port table and a trim procedure for each
Monte Carlo sample before it can be chosen.
