Small-signal parameters of one device at its current, gate and drain tied
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}

vb b 0 {{bulk}}
vs s 0 {{source}}
ibias 0 d dc {{current}}
xm d d s b {{model}} w={{w}} l={{l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12
op
let ids = @n.xm.n{{model}}[ids]
let vgs = v(d) - v(s)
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
