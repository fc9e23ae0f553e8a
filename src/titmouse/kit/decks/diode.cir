Diode-connected device on a current source
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}

vs s 0 {{source}}
ibias 0 d dc {{current}}
xm d d s s {{model}} w={{w}} l={{l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12
op
let gm = @n.xm.n{{model}}[gm]
let ids = @n.xm.n{{model}}[ids]
print gm ids
echo kit-end
.endc
.end
