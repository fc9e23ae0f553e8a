Triode pair alone, gates in antiphase, over the input square
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}

* the residual is a small difference of large currents, so Newton must settle far below the default
.options reltol=1e-6 abstol=1e-15

v1 v1 0 0
v2 v2 0 0
ed d 0 vol='{{vref}} + v(v1)'
egp gp 0 vol='{{vref}} + {{vg}} + 0.5 * v(v2)'
egn gn 0 vol='{{vref}} + {{vg}} - 0.5 * v(v2)'
vsp p 0 {{vref}}
vsn n 0 {{vref}}
vb b 0 {{vref}}
xmp d gp p {{well}} {{model}} w={{w}} l={{l}} ng=1
xmn d gn n {{well}} {{model}} w={{w}} l={{l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12
dc v1 {{v1_start}} {{v1_stop}} {{v1_step}} v2 {{v2_start}} {{v2_stop}} {{v2_step}}
let first = v(v1)
let difference = i(vsp) - i(vsn)

* print the grid one point a line, v1 inner
let point = 0
while point < length(first)
  let grid_v1 = first[point]
  let grid_current = difference[point]
  print grid_v1 grid_current
  let point = point + 1
end
echo kit-end
.endc
.end
