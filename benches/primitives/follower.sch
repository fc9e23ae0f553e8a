v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Split-well followers: each source loaded by 10 uA from VDD, both gates at 1 V with 1 V of AC on each in turn} -40 -420 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -200 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} -300 -170 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l2 lab=VDD}
C {split_well_pair.sym} 0 -200 0 0 {name=XF}
C {devices/gnd.sym} 90 -230 1 0 {name=l3 lab=GND}
C {devices/lab_pin.sym} -90 -230 0 0 {name=l4 lab=GA}
C {devices/lab_pin.sym} -90 -210 0 0 {name=l5 lab=GB}
C {devices/lab_pin.sym} 90 -210 0 1 {name=l6 lab=SA}
C {devices/lab_pin.sym} 90 -190 0 1 {name=l7 lab=SB}
C {devices/gnd.sym} 90 -170 1 0 {name=l8 lab=GND}
C {devices/vsource.sym} 200 -100 0 0 {name=VGA value="dc 1 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l9 lab=GA}
C {devices/gnd.sym} 200 -70 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} 280 -100 0 0 {name=VGB value="dc 1 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l11 lab=GB}
C {devices/gnd.sym} 280 -70 0 0 {name=l12 lab=GND}
C {devices/isource.sym} 380 -200 0 0 {name=ISA value=10u}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l14 lab=SA}
C {devices/isource.sym} 460 -200 0 0 {name=ISB value=10u}
C {devices/lab_pin.sym} 460 -230 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l16 lab=SB}
C {devices/code_shown.sym} -300 50 0 0 {name=measure only_toplevel=false value="
.control
set num_threads=1
op
echo source_a_v = $&v(sa)
echo source_b_v = $&v(sb)
ac lin 1 1k 1k
let gain_a = abs(v(sa))
echo gain = $&gain_a
alter vga ac = 0
alter vgb ac = 1
ac lin 1 1k 1k
let gain_b = abs(v(sb))
echo gain = $&gain_b
.endc
"}
