Gate sweep for the steepest-tangent threshold
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}

vg g 0 {{source}}
vd d 0 {{drain}}
vs s 0 {{source}}
vb b 0 {{bulk}}
xm d g s b {{model}} w={{w}} l={{l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12
dc vg {{gate_start}} {{gate_stop}} {{gate_step}}
let gate = v(g)
let drain = -i(vd)

* print the sweep one point a line
let point = 0
while point < length(gate)
  let sweep_gate = gate[point]
  let sweep_drain = drain[point]
  print sweep_gate sweep_drain
  let point = point + 1
end
echo kit-end
.endc
.end
