v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cap array: the shared bottom plate driven with 1 V of AC, each member's top held at 0 V through an ammeter; VDD feeds nothing here} -40 -420 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -200 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} -300 -170 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l2 lab=VDD}
C {cap_array.sym} 0 -200 0 0 {name=XC}
C {devices/lab_pin.sym} 90 -240 0 1 {name=l5 lab=TA}
C {devices/lab_pin.sym} 90 -220 0 1 {name=l6 lab=TB}
C {devices/lab_pin.sym} 90 -200 0 1 {name=l7 lab=TC}
C {devices/lab_pin.sym} 90 -180 0 1 {name=l8 lab=BOT}
C {devices/gnd.sym} 90 -160 1 0 {name=l9 lab=GND}
C {devices/vsource.sym} 200 -100 0 0 {name=VBOT value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l10 lab=BOT}
C {devices/gnd.sym} 200 -70 0 0 {name=l11 lab=GND}
C {devices/ammeter.sym} 300 -200 0 0 {name=VTA savecurrent=false}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l12 lab=TA}
C {devices/gnd.sym} 300 -170 0 0 {name=l13 lab=GND}
C {devices/ammeter.sym} 380 -200 0 0 {name=VTB savecurrent=false}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l14 lab=TB}
C {devices/gnd.sym} 380 -170 0 0 {name=l15 lab=GND}
C {devices/ammeter.sym} 460 -200 0 0 {name=VTC savecurrent=false}
C {devices/lab_pin.sym} 460 -230 0 0 {name=l16 lab=TC}
C {devices/gnd.sym} 460 -170 0 0 {name=l17 lab=GND}
C {devices/code_shown.sym} -300 50 0 0 {name=measure only_toplevel=false value="
.control
set num_threads=1
ac lin 1 1meg 1meg
* capacitance of each member from its top plate current, units 1, 2 and 4
let cap_a = abs(imag(i(vta))) / (2 * pi * 1meg)
let cap_b = abs(imag(i(vtb))) / (2 * pi * 1meg)
let cap_c = abs(imag(i(vtc))) / (2 * pi * 1meg)
let error_b = (cap_b / (2 * cap_a) - 1) * 100
let error_c = (cap_c / (4 * cap_a) - 1) * 100
let unit_ff = cap_a * 1e15
echo unit_cap_ff = $&unit_ff
echo ratio_error_pct = $&error_b
echo ratio_error_pct = $&error_c
.endc
"}
