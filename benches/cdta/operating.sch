v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDTA operating point: follower input resistance over the pair's current range, OTA gm and transfer, supply and power-down current, with IB and IBF from bias blocks and a pair stand-in of the multiplier's sizes} -300 -520 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -300 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} -300 -270 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -200 -300 0 0 {name=VREF value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l3 lab=vref}
C {devices/gnd.sym} -200 -270 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -100 -300 0 0 {name=VPD value=0 savecurrent=false}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l5 lab=pd}
C {devices/gnd.sym} -100 -270 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 0 -300 0 0 {name=VMC value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l8 lab=vddc}
C {devices/vsource.sym} 100 -300 0 0 {name=VMR value=0 savecurrent=false}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l9 lab=vref}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l10 lab=vrefc}
C {devices/vsource.sym} 200 -300 0 0 {name=VMB1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l12 lab=vddb1}
C {devices/vsource.sym} 300 -300 0 0 {name=VMI value=0 savecurrent=false}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l13 lab=ibm}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l14 lab=ib}
C {bias.sym} -250 -80 0 0 {name=XB1}
C {devices/lab_pin.sym} -250 -140 0 0 {name=l15 lab=vddb1}
C {devices/gnd.sym} -250 -20 0 0 {name=l16 lab=GND}
C {devices/lab_pin.sym} -350 -90 0 0 {name=l17 lab=vref}
C {devices/lab_pin.sym} -350 -70 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} -150 -80 0 1 {name=l19 lab=ibm}
C {bias.sym} -250 100 0 0 {name=XB2}
C {devices/lab_pin.sym} -250 40 0 0 {name=l20 lab=vdd}
C {devices/gnd.sym} -250 160 0 0 {name=l21 lab=GND}
C {devices/lab_pin.sym} -350 90 0 0 {name=l22 lab=vref}
C {devices/lab_pin.sym} -350 110 0 0 {name=l23 lab=pd}
C {devices/lab_pin.sym} -150 100 0 1 {name=l24 lab=ibf}
C {bias.sym} -250 280 0 0 {name=XB3}
C {devices/lab_pin.sym} -250 220 0 0 {name=l25 lab=vdd}
C {devices/gnd.sym} -250 340 0 0 {name=l26 lab=GND}
C {devices/lab_pin.sym} -350 270 0 0 {name=l27 lab=vref}
C {devices/lab_pin.sym} -350 290 0 0 {name=l28 lab=pd}
C {devices/lab_pin.sym} -150 280 0 1 {name=l29 lab=gfi}
C {cdta.sym} 100 0 0 0 {name=XDUT}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l30 lab=vddc}
C {devices/gnd.sym} 100 90 0 0 {name=l31 lab=GND}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l32 lab=vrefc}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l33 lab=pd}
C {devices/lab_pin.sym} 0 10 0 0 {name=l34 lab=ibf}
C {devices/lab_pin.sym} 0 30 0 0 {name=l35 lab=ib}
C {devices/lab_pin.sym} 200 -40 0 1 {name=l36 lab=p}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l37 lab=n}
C {devices/lab_pin.sym} 200 0 0 1 {name=l38 lab=z}
C {devices/lab_pin.sym} 200 20 0 1 {name=l39 lab=xp}
C {devices/lab_pin.sym} 200 40 0 1 {name=l40 lab=xn}
C {devices/vsource.sym} 400 -100 0 0 {name=VZ value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l41 lab=z}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l42 lab=vref}
C {devices/vsource.sym} 500 -100 0 0 {name=VXN value=0 savecurrent=false}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l43 lab=xn}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l44 lab=vref}
C {devices/vsource.sym} 600 -100 0 0 {name=VXP value=0 savecurrent=false}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l45 lab=xp}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l46 lab=vref}
C {devices/isource.sym} 400 100 0 0 {name=IP value="dc 0 ac 0"}
C {devices/lab_pin.sym} 400 70 0 0 {name=l47 lab=vref}
C {devices/lab_pin.sym} 400 130 0 0 {name=l48 lab=p}
C {devices/isource.sym} 500 100 0 0 {name=IN value="dc 0 ac 0"}
C {devices/lab_pin.sym} 500 70 0 0 {name=l49 lab=vref}
C {devices/lab_pin.sym} 500 130 0 0 {name=l50 lab=n}
C {devices/code_shown.sym} 700 -300 0 0 {name=standin only_toplevel=false value="
* pair stand-in: a gate follower on its own well carrying 0.8 of a bias output, and one triode device on
* a well on its drain
VMG gfi gfd 0
XGD gfd gfd 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
FGF vdd gf VMG 0.8
VGF gfg vref 0
XGF 0 gfg gf gf sg13_hv_pmos w=16u l=6.7u ng=1 m=1
VGT tg gf 0
VTS ts vref 0
VTD td vref 0
XTR td tg ts td sg13_hv_nmos w=10u l=8.5u ng=1 m=1"}
C {devices/code_shown.sym} 700 100 0 0 {name=measure only_toplevel=false value="
.options reltol=1e-6 abstol=1e-14 rshunt=1e12
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
* Each DC point is the second of a 1 nV step of VZ, so that Newton polishes the first point, which
* may come from ngspice's transient fallback and lie off the solution by tens of nA. reltol is
* 1e-6 because at 1e-5 the copies' currents into Z still moved by 50 nA between solutions.

* pair's largest currents, gate at VG + 100 mV and drain 200 mV either side
alter vgf dc = 0.1
dc vtd -0.2 0.2 0.4
let source = i(vtd)[0]
set sourcev = \"$&source\"
let sink = -i(vtd)[1]
set sinkv = \"$&sink\"
let pair_sink_ua = 1e6 * $sinkv
print pair_sink_ua
let pair_source_ua = 1e6 * $sourcev
print pair_source_ua

* pair's source resistance at VG with no drain voltage
alter vgf dc = 0
alter vtd dc = 0
alter vts dc = 1m
dc vz 0 1n 1n
let ia = i(vts)[1]
set iav = \"$&ia\"
alter vts dc = -1m
dc vz 0 1n 1n
let pair_rs_ohm = 2m / (i(vts)[1] - $iav)
print pair_rs_ohm
set rsv = \"$&pair_rs_ohm\"
alter vts dc = 0

* input resistance at P and at N over the pair's range, at 1 kHz
set worstv = 0
foreach step -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1
  if $step < 0
    let cm = $step * $sourcev
  else
    let cm = $step * $sinkv
  end
  set cmv = \"$&cm\"
  alter ip dc = $cmv
  alter in dc = $cmv
  alter ip ac = 1
  alter in ac = 0
  ac lin 1 1k 1k
  let rin_p_ohm = abs(v(p))
  print rin_p_ohm
  set rpv = \"$&rin_p_ohm\"
  alter ip ac = 0
  alter in ac = 1
  ac lin 1 1k 1k
  let rin_n_ohm = abs(v(n))
  print rin_n_ohm
  set rnv = \"$&rin_n_ohm\"
  alter in ac = 0
  if $rpv > $worstv
    set worstv = $rpv
  end
  if $rnv > $worstv
    set worstv = $rnv
  end
end
let rin_ratio = $rsv / $worstv
print rin_ratio

* CDTA supply with no pair current and with the largest either way
alter ip dc = 0
alter in dc = 0
dc vz 0 1n 1n
let idd_cdta_ua = 1e6 * i(vmc)[1]
print idd_cdta_ua
alter ip dc = $sinkv
alter in dc = $sinkv
dc vz 0 1n 1n
let idd_cdta_ua = 1e6 * i(vmc)[1]
print idd_cdta_ua
alter ip dc = -$sourcev
alter in dc = -$sourcev
dc vz 0 1n 1n
let idd_cdta_ua = 1e6 * i(vmc)[1]
print idd_cdta_ua
alter ip dc = 0
alter in dc = 0

* OTA gm at Z = VREF, small-signal at 1 kHz
alter vz ac = 1
ac lin 1 1k 1k
let gm_us = 1e6 * abs(i(vxn))
print gm_us
let gm_xp_us = 1e6 * abs(i(vxp))
print gm_xp_us
alter vz ac = 0

* both OTA outputs over Z from -200 to +200 mV, for the linear range
dc vz -0.202 0.2 2m
let ixn = -i(vxn)
let ixp = i(vxp)
wrdata ota.txt ixn ixp

* power-down: VDD and VREF current of the CDTA
let high = v(vdd)[1]
set highv = \"$&high\"
alter vpd dc = $highv
dc vz 0 1n 1n
let idd_pd_ua = 1e6 * (abs(i(vmc)[1]) + abs(i(vmr)[1]))
print idd_pd_ua
.endc"}
