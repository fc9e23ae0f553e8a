v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDTA mismatch: V_P - V_N with both inputs carrying the pair's largest current each way, copy mismatch into Z, OTA input offset and P offset} -300 -520 0 0 0.4 0.4 {}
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
* Each point is the second of a 1 nV step of VZ, so that Newton polishes the first point, which
* may come from ngspice's transient fallback and lie off the solution by tens of nA. reltol is
* 1e-6 because at 1e-5 the copies' currents into Z still moved by 50 nA between solutions.

* pair's largest currents, gate at VG + 100 mV and drain 200 mV either side
alter vgf dc = 0.1
dc vtd -0.2 0.2 0.4
let source = i(vtd)[0]
set sourcev = \"$&source\"
let sink = -i(vtd)[1]
set sinkv = \"$&sink\"
alter vgf dc = 0
alter vtd dc = 0

* P offset, and the OTA's offset and gm from Z 1 mV either side of VREF, with no pair current
dc vz -2m 1m 1m
let p_offset_mv = 1000 * (v(p)[2] - v(vref)[2])
print p_offset_mv
let slope = (i(vxn)[3] - i(vxn)[1]) / 2m
let ota_offset_mv = -1000 * i(vxn)[2] / slope
print ota_offset_mv

* both inputs sinking the pair's largest current, then both sourcing it
alter ip dc = $sinkv
alter in dc = $sinkv
dc vz 0 1n 1n
let vp_vn_sink_mv = 1000 * (v(p)[1] - v(n)[1])
print vp_vn_sink_mv
let copy_sink_pct = 100 * i(vz)[1] / $sinkv
print copy_sink_pct
alter ip dc = -$sourcev
alter in dc = -$sourcev
dc vz 0 1n 1n
let vp_vn_source_mv = 1000 * (v(p)[1] - v(n)[1])
print vp_vn_source_mv
let copy_source_pct = 100 * i(vz)[1] / $sourcev
print copy_source_pct
.endc"}
