PMOS copy feeding a gate follower, its drain at both ends of the gate swing
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}

vdd vdd 0 {{vdd}}
ibias g 0 dc {{current}}
xd g g vdd vdd {{model}} w={{w}} l={{l}} ng=1
vd d 0 {{peak}}
xm d g vdd vdd {{model}} w={{w}} l={{l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12

* current and saturation voltage with the drain at the highest gate, then at the lowest
op
let i_peak = i(vd)
let vds_peak = @n.xm.n{{model}}[vds]
let vdss_peak = @n.xm.n{{model}}[vdss]
print i_peak vds_peak vdss_peak
alter vd dc = {{low}}
op
let i_low = i(vd)
print i_low
echo kit-end
.endc
.end
