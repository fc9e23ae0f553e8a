Small-signal parameters of one device at fixed terminal voltages
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}

vd d 0 {{drain}}
vg g 0 {{gate}}
vs s 0 {{source}}
vb b 0 {{bulk}}
xm d g s b {{model}} w={{w}} l={{l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12
op
let ids = @n.xm.n{{model}}[ids]
let vgs = v(g) - v(s)
let gm = @n.xm.n{{model}}[gm]
let gmb = @n.xm.n{{model}}[gmb]
let gds = @n.xm.n{{model}}[gds]
let cgg = @n.xm.n{{model}}[cgg]
let cgs = @n.xm.n{{model}}[cgs]
let css = @n.xm.n{{model}}[css]
let cdg = @n.xm.n{{model}}[cdg]
let cjd = @n.xm.n{{model}}[cjd]
let cjs = @n.xm.n{{model}}[cjs]
let cgov = @n.xm.n{{model}}[lp_cgovd]
print ids vgs gm gmb gds cgg cgs css cdg cjd cjs cgov
echo kit-end
.endc
.end
