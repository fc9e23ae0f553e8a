v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias start-up from a 10 us VDD ramp, power-down current, and release to 1% of the final current} -300 -520 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -300 0 0 {name=VDD value="dc \{vdd\} pwl(0 0 10u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} -300 -270 0 0 {name=l2 lab=GND}
C {devices/vcvs.sym} -200 -300 0 0 {name=EREF value=0.5}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l3 lab=vref}
C {devices/gnd.sym} -200 -270 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} -240 -320 0 0 {name=l5 lab=vdd}
C {devices/gnd.sym} -240 -280 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -100 -300 0 0 {name=VPD value="dc 0 pwl(0 0 1 0)" savecurrent=false}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l7 lab=pd}
C {devices/gnd.sym} -100 -270 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 0 -300 0 0 {name=VMB value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l10 lab=vddb}
C {devices/vsource.sym} 100 -300 0 0 {name=VMI value=0 savecurrent=false}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l11 lab=iout}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l12 lab=ibd}
C {bias.sym} -100 0 0 0 {name=XB1}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l13 lab=vddb}
C {devices/gnd.sym} -100 60 0 0 {name=l14 lab=GND}
C {devices/lab_pin.sym} -200 -10 0 0 {name=l15 lab=vref}
C {devices/lab_pin.sym} -200 10 0 0 {name=l16 lab=pd}
C {devices/lab_pin.sym} 0 0 0 1 {name=l17 lab=iout}
C {devices/code_shown.sym} 300 -100 0 0 {name=load only_toplevel=false value="
* the CDTA's IB input diode as the load
XL ibd ibd 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1"}
C {devices/code_shown.sym} 300 100 0 0 {name=measure only_toplevel=false value="
.options reltol=1e-6 abstol=1e-14 rshunt=1e12
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
* bias current with everything settled
op
let iout_ua = 1e6 * i(vmi)
print iout_ua
* start-up from a VDD ramp of 10 us, PD low
tran 20n 40u uic
let iout = i(vmi)
wrdata startup.txt iout
* power-down for 20 us, then release
let high = v(vdd)[length(v(vdd)) - 1]
alter @vdd[pwl] = [ 0 $&high 1 $&high ]
alter @vpd[pwl] = [ 0 $&high 20u $&high 20.01u 0 ]
tran 5n 40u
let pd = v(pd)
let iout = i(vmi)
let idd = i(vmb)
wrdata release.txt pd iout idd
.endc"}
