DR-2 gate follower gain at the multiplier's size
.lib cornerMOShv.lib mos_tt
.temp 27
.param supply=3.3 current=8u

* follower: 9u/5.5u PMOS on its own well, fed from VDD, driving the triode device's gate
vdd vdd 0 {supply}
vin in 0 dc {supply/2} ac 1
ifeed vdd out {current}
xfollow 0 in out out sg13_hv_pmos w=9u l=5.5u ng=1 m=1
xtriode vref out vref vref sg13_hv_nmos w=12u l=5u ng=1 m=1
vref vref 0 {supply/2}

* the same follower with its well on VDD, for comparison
ifeed2 vdd out2 {current}
xfollow2 0 in out2 vdd sg13_hv_pmos w=9u l=5.5u ng=1 m=1

.control
set num_threads=1
ac lin 1 1k 1k
let gain = abs(v(out))
let gain_well_on_vdd = abs(v(out2))
echo gain = $&gain
echo gain_well_on_vdd = $&gain_well_on_vdd
.endc
.end
