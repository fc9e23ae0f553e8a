v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Multiplier dc: PD released at 0.5 us, inputs held at 0 for 10 ms, then v1 (outer) and v2 (inner) stepped over -200 to +200 mV in 50 mV plateaus of 5 us; VO into 0.5 pF, IO held at VREF} -300 -420 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -200 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l1 lab=VDD}
C {devices/gnd.sym} -300 -170 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -200 -200 0 0 {name=VREF value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l3 lab=VREF}
C {devices/gnd.sym} -200 -170 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -100 -200 0 0 {name=VPD value=\"pwl(0 \{vdd\} 0.5u \{vdd\} 0.51u 0)\" savecurrent=false}
C {devices/lab_pin.sym} -100 -230 0 0 {name=l5 lab=PD}
C {devices/gnd.sym} -100 -170 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 0 -200 0 0 {name=VSIG1 value=\"pwl(0 0 10001000n 0 10001010n -0.2 10046090n -0.2 10046100n -0.15 10091180n -0.15 10091190n -0.1 10136270n -0.1 10136280n -0.05 10181360n -0.05 10181370n 0 10226450n 0 10226460n 0.05 10271540n 0.05 10271550n 0.1 10316630n 0.1 10316640n 0.15 10361720n 0.15 10361730n 0.2 10406810n 0.2)\" savecurrent=false}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l7 lab=V1}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l8 lab=VREF}
C {devices/vsource.sym} 100 -200 0 0 {name=VSIG2 value=\"pwl(0 0 10001000n 0 10001010n -0.2 10006010n -0.2 10006020n -0.15 10011020n -0.15 10011030n -0.1 10016030n -0.1 10016040n -0.05 10021040n -0.05 10021050n 0 10026050n 0 10026060n 0.05 10031060n 0.05 10031070n 0.1 10036070n 0.1 10036080n 0.15 10041080n 0.15 10041090n 0.2 10046090n 0.2 10046100n -0.2 10051100n -0.2 10051110n -0.15 10056110n -0.15 10056120n -0.1 10061120n -0.1 10061130n -0.05 10066130n -0.05 10066140n 0 10071140n 0 10071150n 0.05 10076150n 0.05 10076160n 0.1 10081160n 0.1 10081170n 0.15 10086170n 0.15 10086180n 0.2 10091180n 0.2 10091190n -0.2 10096190n -0.2 10096200n -0.15 10101200n -0.15 10101210n -0.1 10106210n -0.1 10106220n -0.05 10111220n -0.05 10111230n 0 10116230n 0 10116240n 0.05 10121240n 0.05 10121250n 0.1 10126250n 0.1 10126260n 0.15 10131260n 0.15 10131270n 0.2 10136270n 0.2 10136280n -0.2 10141280n -0.2 10141290n -0.15 10146290n -0.15 10146300n -0.1 10151300n -0.1 10151310n -0.05 10156310n -0.05 10156320n 0 10161320n 0 10161330n 0.05 10166330n 0.05 10166340n 0.1 10171340n 0.1 10171350n 0.15 10176350n 0.15 10176360n 0.2 10181360n 0.2 10181370n -0.2 10186370n -0.2 10186380n -0.15 10191380n -0.15 10191390n -0.1 10196390n -0.1 10196400n -0.05 10201400n -0.05 10201410n 0 10206410n 0 10206420n 0.05 10211420n 0.05 10211430n 0.1 10216430n 0.1 10216440n 0.15 10221440n 0.15 10221450n 0.2 10226450n 0.2 10226460n -0.2 10231460n -0.2 10231470n -0.15 10236470n -0.15 10236480n -0.1 10241480n -0.1 10241490n -0.05 10246490n -0.05 10246500n 0 10251500n 0 10251510n 0.05 10256510n 0.05 10256520n 0.1 10261520n 0.1 10261530n 0.15 10266530n 0.15 10266540n 0.2 10271540n 0.2 10271550n -0.2 10276550n -0.2 10276560n -0.15 10281560n -0.15 10281570n -0.1 10286570n -0.1 10286580n -0.05 10291580n -0.05 10291590n 0 10296590n 0 10296600n 0.05 10301600n 0.05 10301610n 0.1 10306610n 0.1 10306620n 0.15 10311620n 0.15 10311630n 0.2 10316630n 0.2 10316640n -0.2 10321640n -0.2 10321650n -0.15 10326650n -0.15 10326660n -0.1 10331660n -0.1 10331670n -0.05 10336670n -0.05 10336680n 0 10341680n 0 10341690n 0.05 10346690n 0.05 10346700n 0.1 10351700n 0.1 10351710n 0.15 10356710n 0.15 10356720n 0.2 10361720n 0.2 10361730n -0.2 10366730n -0.2 10366740n -0.15 10371740n -0.15 10371750n -0.1 10376750n -0.1 10376760n -0.05 10381760n -0.05 10381770n 0 10386770n 0 10386780n 0.05 10391780n 0.05 10391790n 0.1 10396790n 0.1 10396800n 0.15 10401800n 0.15 10401810n 0.2 10406810n 0.2)\" savecurrent=false}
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
* At the default reltol of 1e-3 the plateaus' ends scatter by 0.2 mV, a fifth of a percent of
* full scale, with the time points chosen.
.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each plateau ends on a PWL corner of the sources, so it is a time point
tran 1u 10406810n 0 2.5u
let vout = v(vo) - v(vref)
let vin1 = v(v1) - v(vref)
let vin2 = v(v2p) - v(v2n)
wrdata dc.txt pd vin1 vin2 vout
.endc
"}
