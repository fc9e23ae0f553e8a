Bias block's output into the multiplier's NMOS diode
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}
.include {{netlist}}

vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vpd pd 0 0
xbias vdd 0 vref pd out bias
vout out d 0
xd d d 0 0 {{model}} w={{w}} l={{l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12
op
let iout = i(vout)
print iout
echo kit-end
.endc
.end
