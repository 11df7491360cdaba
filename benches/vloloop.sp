* vloloop: loop gain of VLO's recharge loop, broken at the boost's gate (MB), double injection
.include header.spice
.include cells_probe.spice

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

* DC sink on VLO, which holds the boost on above the pull-up's current
.param isink=0
Isink vlo 0 {isink}

* PROBE AT MB'S GATE
* gb is the sense mirror's side, gb_mb the boost's own gate
Vinj xbias.gb_mb xbias.gb dc 0 ac 0
Iinj 0 xbias.gb dc 0 ac 0

.control
set num_threads=1
let worst = 1000
let active = 0
foreach sink 90 100 110 120 135 150 200 300 400 500 650 800 900 1000 1100 1200 1400
  alterparam isink = {$sink * 1e-6}
  reset
  op

  * Middlebrook, voltage then current injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1k 1g
  set vplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1k 1g
  let tv = -{$vplot}.v(xbias.gb)/{$vplot}.v(xbias.gb_mb)
  let il = -i(vinj)
  let ti = (1 - il)/il
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let f = real(frequency)
  let gain_db = 20*log10(tm[0])
  echo "loopgain_{$sink}ua_db = $&gain_db"

  * crossings of unity from above (none if the gain stays under one)
  let n = length(f)
  let k = 1
  let pm = 1000
  let fc = 0
  while k < n
    if tm[k-1] >= 1
      if tm[k] < 1
        let x = (tm[k-1] - 1)/(tm[k-1] - tm[k])
        let m = 180 + tp[k-1] + (tp[k] - tp[k-1])*x
        if m < pm
          let pm = m
          let fc = f[k-1] + (f[k] - f[k-1])*x
        end
      end
    end
    let k = k + 1
  end
  if pm < 1000
    if abs(tp[0]) > 90
      echo "error: loop gain not positive at 1 kHz with a $sink uA sink"
      quit 1
    end
    let active = active + 1
    let fc_mhz = fc/1e6
    echo "pm_{$sink}ua_deg = $&pm"
    echo "fc_{$sink}ua_mhz = $&fc_mhz"
    if pm < worst
      let worst = pm
    end
  end
  destroy all
end

* The active range must hold several sink values, or the figure says nothing.
echo "active_sinks = $&active"
if active < 4
  echo "error: only $&active sink values hold the boost on"
  quit 1
end
echo "phase_margin_deg = $&worst"
rusage totcputime
.endc
.end
