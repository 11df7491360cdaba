* vlostep: VLO's answer to a 10 uA step in a DC sink that holds the boost on
.include ../build/netlist/bias.spice
.include ../build/netlist/csarray.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefsup refsup 0 {vdd}
Iref refsup iref 100u
Vpd pd 0 0

* BIAS AND ARRAY
* array drains at the switches' common-source level, so the units run saturated as in operation
Vsw sw 0 1.8
Xbias avdd 0 dvdd 0 pd iref ref vbn vcas vlo bias
Xarr 0 vbn ref sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw sw csarray
XwVLO vlo 0 cparasitic c=50f
XwVBN vbn 0 cparasitic c=80f
XwVCAS vcas 0 cparasitic c=50f
XwREF ref 0 cparasitic c=20f

* SINK STEP
* 10 uA more at 0.2 us, with a 1 ns edge
.param isink=150u
Isink vlo 0 PWL(0 {isink} 0.2u {isink} 0.201u {isink + 10u})

.control
set num_threads=1
save v(vlo)
foreach sink 120 150 300 800
  alterparam isink = {$sink * 1e-6}
  reset
  op
  tran 0.5n 1.2u 0 2n

  * The drop is the step's DC answer, and the ringing is what is left after 0.5 us.
  let vlo_v = v(vlo)
  meas tran v_before avg vlo_v from=0.1u to=0.2u
  meas tran v_end avg vlo_v from=1.0u to=1.2u
  meas tran v_min min vlo_v from=0.2u to=1.2u
  meas tran v_late_max max vlo_v from=0.7u to=1.2u
  meas tran v_late_min min vlo_v from=0.7u to=1.2u
  let drop_mv = (v_before - v_end)*1000
  let dip_mv = (v_before - v_min)*1000
  let ring_mv = (v_late_max - v_late_min)*1000
  echo "step_{$sink}ua_drop_mv = $&drop_mv"
  echo "step_{$sink}ua_dip_mv = $&dip_mv"
  echo "step_{$sink}ua_ring_mv = $&ring_mv"
  destroy all
end
rusage totcputime
.endc
.end
