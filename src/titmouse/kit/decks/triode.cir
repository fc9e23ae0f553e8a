Triode device on an isolated p-well, on its drain or on VREF
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}

vg g 0 {{gate}}
vd d 0 {{vref}}
vs s 0 {{vref}}
vb b 0 {{vref}}
xm d g s {{well}} {{model}} w={{w}} l={{l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12

* drain current at the corners of the gate and drain square
alter vg dc = {{gate_high}}
alter vd dc = {{drain_high}}
op
let id_hh = -i(vd)
print id_hh
alter vd dc = {{drain_low}}
op
let id_hl = -i(vd)
print id_hl
alter vg dc = {{gate_low}}
op
let id_ll = -i(vd)
print id_ll
alter vd dc = {{drain_high}}
op
let id_lh = -i(vd)
print id_lh

* source current either side of VREF
alter vg dc = {{gate}}
alter vd dc = {{vref}}
alter vs dc = {{source_high}}
op
let is_high = -i(vs)
print is_high
alter vs dc = {{source_low}}
op
let is_low = -i(vs)
print is_low

* the same with the drain at the offset point, v1 = +full scale
alter vd dc = {{peak_drain_high}}
alter vs dc = {{source_high}}
op
let is_offset_high = -i(vs)
print is_offset_high
alter vs dc = {{source_low}}
op
let is_offset_low = -i(vs)
print is_offset_low

* current at both ends of the input square
alter vs dc = {{vref}}
alter vg dc = {{peak_gate}}
alter vd dc = {{peak_drain_high}}
op
let ipeak_high = -i(vd)
let vds_high = @n.xm.n{{model}}[vds]
let vdss_high = @n.xm.n{{model}}[vdss]
print ipeak_high vds_high vdss_high
alter vd dc = {{peak_drain_low}}
op
let ipeak_low = -i(vd)
let vds_low = @n.xm.n{{model}}[vds]
let vdss_low = @n.xm.n{{model}}[vdss]
print ipeak_low vds_low vdss_low
echo kit-end
.endc
.end
