PMOS gate follower on its own split well
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}

vg g 0 {{gate}}
ibias 0 s dc {{current}}
xm 0 g s s {{model}} w={{w}} l={{l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12
op
let vsg = v(s) - v(g)
let vds = @n.xm.n{{model}}[vds]
let vdss = @n.xm.n{{model}}[vdss]
print vsg vds vdss
echo kit-end
.endc
.end
