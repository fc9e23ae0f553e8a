IS-6 gate follower bandwidth
.lib cornerMOShv.lib mos_tt
.temp 27
.param ibias=3.1u

vdd vdd 0 3.3
vin in 0 dc 1.0 ac 1
ibias vdd out {ibias}
xfollow 0 in out out sg13_hv_pmos w=4u l=1u
cload out 0 0.4p

.control
set num_threads=1
foreach scale 1 2 0.5
  if $scale = 1
    set label = nominal
  end
  if $scale = 2
    set label = double
  end
  if $scale = 0.5
    set label = half
  end
  let current = 3.1u*$scale
  set ibias = "$&current"
  echo "running $label current, ibias = $ibias"
  alterparam ibias=$ibias
  reset

  * keep the bias point figures across the ac plot
  op
  let gm = @n.xfollow.nsg13_hv_pmos[gm]
  let gds = @n.xfollow.nsg13_hv_pmos[gds]
  let v_out_dc = v(out)
  set gm = "$&gm"
  set gds = "$&gds"
  set v_out_dc = "$&v_out_dc"

  * find the -3 dB point against the low-frequency gain
  ac dec 100 1k 1g
  let gain = db(v(out)/v(in))
  let target = gain[0] - 3
  meas ac f_3db when gain=$&target fall=1
  let ibias = $ibias
  let gm = $gm
  let gds = $gds
  let v_out_dc = $v_out_dc
  let gain_dc = gain[0]
  let f_gm = gm/(2*pi*0.4p)
  let ratio = f_3db/f_gm

  * report
  foreach name ibias gm gds v_out_dc gain_dc f_3db f_gm ratio
    let value = $name
    echo "{$label}_$name = $&value"
  end
end
.endc
.end
