IS-1 memristor buffer power-down
.lib cornerMOShv.lib mos_tt
.temp 27
.param supply=3.3 reference=1.65 pd_state=0

* drive and bias
vpdn pdn 0 {supply*(1-pd_state)}
vpd pd 0 {supply*pd_state}
vin in 0 {reference}
vgate gate 0 {reference+1.2}

* present buffer
vdd vdd 0 {supply}
xload vdd pdn out out sg13_hv_nmos w=10u l=1u
xdrive out in 0 0 sg13_hv_nmos w=10u l=1u
xmp out gate p well sg13_hv_nmos w=10u l=6u ng=2
xmn out gate n well sg13_hv_nmos w=10u l=6u ng=2
vwell well 0 {reference}
vp p 0 {reference}
vn n 0 {reference}

* fixed buffer
vddf vddf 0 {supply}
xloadf vddf pdn outf outf sg13_hv_nmos w=10u l=1u
xdrivef outf in tailf tailf sg13_hv_nmos w=10u l=1u
xcutf tailf pdn 0 0 sg13_hv_nmos w=10u l=1u
xholdf outf pd holdf holdf sg13_hv_nmos w=10u l=1u
xmpf outf gate pf wellf sg13_hv_nmos w=10u l=6u ng=2
xmnf outf gate nf wellf sg13_hv_nmos w=10u l=6u ng=2
vwellf wellf 0 {reference}
vholdf holdf 0 {reference}
vpf pf 0 {reference}
vnf nf 0 {reference}

.control
set num_threads=1
foreach state 0 1
  if $state = 0
    set mode = active
  else
    set mode = powerdown
  end
  echo "running $mode"
  alterparam pd_state=$state
  reset
  op

  * collect currents supplied by each source
  let v_out = v(out)
  let i_vdd = -i(vdd)
  let i_vref_well = -i(vwell)
  let i_p = -i(vp)
  let i_n = -i(vn)
  let v_out_fix = v(outf)
  let i_vdd_fix = -i(vddf)
  let i_vref_well_fix = -i(vwellf)
  let i_vref_hold_fix = -i(vholdf)
  let i_p_fix = -i(vpf)
  let i_n_fix = -i(vnf)

  * report
  foreach name v_out i_vdd i_vref_well i_p i_n v_out_fix i_vdd_fix i_vref_well_fix i_vref_hold_fix i_p_fix i_n_fix
    let value = $name
    echo "{$mode}_$name = $&value"
  end
end
.endc
.end
