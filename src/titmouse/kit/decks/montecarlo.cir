Threshold mismatch of one NMOS and one PMOS by Monte Carlo
.lib {{models}}/cornerMOShv.lib {{section}}
.temp {{temp}}

in 0 dn dc {{nmos_current}}
ip dp 0 dc {{pmos_current}}
xn dn dn 0 0 sg13_hv_nmos w={{nmos_w}} l={{nmos_l}} ng=1
xp dp dp 0 0 sg13_hv_pmos w={{pmos_w}} l={{pmos_l}} ng=1

.control
pre_osdi {{osdi}}
set num_threads=1
set numdgt=12

* Reseed once and reset before every sample, because .option seed reseeds at every parse
* and would give the same sample each time.
setseed {{seed}}
let sample = 0
while sample < {{samples}}
  reset
  op
  let vgs_nmos = v(dn)
  let vgs_pmos = -v(dp)
  print vgs_nmos vgs_pmos
  let sample = sample + 1
end
echo kit-end
.endc
.end
