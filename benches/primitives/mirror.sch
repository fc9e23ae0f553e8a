v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ratioed mirrors: a fixed input current into each diode, every output held at the input's drain voltage} -40 -420 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -200 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -300 -170 0 0 {name=l2 lab=GND}
C {nmos_mirror.sym} 0 -200 0 0 {name=XN}
C {devices/lab_pin.sym} 90 -230 0 1 {name=l3 lab=GN}
C {devices/lab_pin.sym} 90 -210 0 1 {name=l4 lab=OAN}
C {devices/lab_pin.sym} 90 -190 0 1 {name=l5 lab=OBN}
C {devices/gnd.sym} 90 -170 1 0 {name=l6 lab=GND}
C {devices/isource.sym} 200 -300 0 0 {name=IN value=20u}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l8 lab=GN}
C {devices/vcvs.sym} 300 -200 0 0 {name=EN value=1}
C {devices/lab_pin.sym} 260 -220 0 0 {name=l9 lab=GN}
C {devices/gnd.sym} 260 -180 0 0 {name=l10 lab=GND}
C {devices/gnd.sym} 300 -170 0 0 {name=l11 lab=GND}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l12 lab=HN}
C {devices/ammeter.sym} 400 -200 0 0 {name=VOAN savecurrent=false}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l13 lab=HN}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l14 lab=OAN}
C {devices/ammeter.sym} 480 -200 0 0 {name=VOBN savecurrent=false}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l15 lab=HN}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l16 lab=OBN}
C {pmos_mirror.sym} 0 100 0 0 {name=XP}
C {devices/lab_pin.sym} 90 60 0 1 {name=l17 lab=GP}
C {devices/lab_pin.sym} 90 80 0 1 {name=l18 lab=OAP}
C {devices/lab_pin.sym} 90 100 0 1 {name=l19 lab=OBP}
C {devices/lab_pin.sym} 90 120 0 1 {name=l20 lab=VDD}
C {devices/gnd.sym} 90 140 1 0 {name=l21 lab=GND}
C {devices/isource.sym} 200 0 0 0 {name=IP value=20u}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l22 lab=GP}
C {devices/gnd.sym} 200 30 0 0 {name=l23 lab=GND}
C {devices/vcvs.sym} 300 100 0 0 {name=EP value=1}
C {devices/lab_pin.sym} 260 80 0 0 {name=l24 lab=GP}
C {devices/gnd.sym} 260 120 0 0 {name=l25 lab=GND}
C {devices/gnd.sym} 300 130 0 0 {name=l26 lab=GND}
C {devices/lab_pin.sym} 300 70 0 0 {name=l27 lab=HP}
C {devices/ammeter.sym} 400 100 0 0 {name=VOAP savecurrent=false}
C {devices/lab_pin.sym} 400 70 0 0 {name=l28 lab=OAP}
C {devices/lab_pin.sym} 400 130 0 0 {name=l29 lab=HP}
C {devices/ammeter.sym} 480 100 0 0 {name=VOBP savecurrent=false}
C {devices/lab_pin.sym} 480 70 0 0 {name=l30 lab=OBP}
C {devices/lab_pin.sym} 480 130 0 0 {name=l31 lab=HP}
C {devices/code_shown.sym} -300 250 0 0 {name=measure only_toplevel=false value="
.control
set num_threads=1
op
* input 2 units against outputs of 4 and 8 (NMOS), 6 and 6 (PMOS)
let unit_n = 20u / 2
let unit_p = 20u / 2
let error_oan = (i(voan) / (4 * unit_n) - 1) * 100
let error_obn = (i(vobn) / (8 * unit_n) - 1) * 100
let error_oap = (i(voap) / (6 * unit_p) - 1) * 100
let error_obp = (i(vobp) / (6 * unit_p) - 1) * 100
echo gate_nmos_v = $&v(gn)
echo gate_pmos_v = $&v(gp)
echo ratio_error_pct = $&error_oan
echo ratio_error_pct = $&error_obn
echo ratio_error_pct = $&error_oap
echo ratio_error_pct = $&error_obp
.endc
"}
