Saturated device with its source on a current sink
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}

vg g 0 {{gate}}
vd d 0 {{drain}}
isink s 0 dc {{current}}
xm d g s 0 {{model}} w={{w}} l={{l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12
op
let vsb = v(s)
let gm = @n.xm.n{{model}}[gm]
let gmb = @n.xm.n{{model}}[gmb]
let vth = @n.xm.n{{model}}[vth]
let vds = @n.xm.n{{model}}[vds]
let vdss = @n.xm.n{{model}}[vdss]
print vsb gm gmb vth vds vdss
echo kit-end
.endc
.end
