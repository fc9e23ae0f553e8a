v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Multiplier settle: v1 and v2 at +200 mV, PD released at 1 us with a 10 ns edge and a run to 31 us, then the DC point with PD released; VO into 0.5 pF, IO held at VREF} -300 -420 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -200 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -300 -170 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -200 -200 0 0 {name=VREF value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l3 lab=VREF}
C {devices/gnd.sym} -200 -170 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -100 -200 0 0 {name=VPD value=\"pwl(0 \{vdd\} 1u \{vdd\} 1.01u 0)\" savecurrent=false}
C {devices/lab_pin.sym} -100 -230 0 0 {name=l5 lab=PD}
C {devices/gnd.sym} -100 -170 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 0 -200 0 0 {name=VSIG1 value=0.2 savecurrent=false}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l7 lab=V1}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l8 lab=VREF}
C {devices/vsource.sym} 100 -200 0 0 {name=VSIG2 value=0.2 savecurrent=false}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l9 lab=V2D}
C {devices/gnd.sym} 100 -170 0 0 {name=l10 lab=GND}
C {devices/vcvs.sym} 240 -200 0 0 {name=E2P value=0.5}
C {devices/lab_pin.sym} 240 -230 0 0 {name=l11 lab=V2P}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l12 lab=VREF}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l13 lab=V2D}
C {devices/gnd.sym} 200 -180 0 0 {name=l14 lab=GND}
C {devices/vcvs.sym} 360 -200 0 0 {name=E2N value=-0.5}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l15 lab=V2N}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l16 lab=VREF}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l17 lab=V2D}
C {devices/gnd.sym} 320 -180 0 0 {name=l18 lab=GND}
C {fqam.sym} 560 -200 0 0 {name=XDUT}
C {devices/lab_pin.sym} 560 -290 0 0 {name=l19 lab=VDD}
C {devices/gnd.sym} 560 -110 0 0 {name=l20 lab=GND}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l21 lab=V1}
C {devices/lab_pin.sym} 460 -220 0 0 {name=l22 lab=V2P}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l23 lab=V2N}
C {devices/lab_pin.sym} 460 -180 0 0 {name=l24 lab=VREF}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l25 lab=PD}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l26 lab=VO}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l27 lab=IO}
C {devices/capa.sym} 760 -150 0 0 {name=CL value=0.5p m=1}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l28 lab=VO}
C {devices/gnd.sym} 760 -120 0 0 {name=l29 lab=GND}
C {devices/vsource.sym} 860 -150 0 0 {name=VIO value=0 savecurrent=false}
C {devices/lab_pin.sym} 860 -180 0 0 {name=l30 lab=IO}
C {devices/lab_pin.sym} 860 -120 0 0 {name=l31 lab=VREF}
C {devices/code_shown.sym} -300 50 0 0 {name=measure only_toplevel=false value="
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 31u 0 5n
let vout = v(vo) - v(vref)
wrdata settle.txt pd vout
* the final product: the DC point with PD released
dc vpd 0 0 1
let vout = v(vo) - v(vref)
wrdata settle_final.txt vout
.endc
"}
