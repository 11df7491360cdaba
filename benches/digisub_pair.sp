* digisub_pair: OUT's levels and the current between the two grounds, with DVSS lifted 0.1 V above AVSS
.param dvdd=1.2
.param lift=0.1

* SUPPLIES
* AVSS is the bench's ground. DVDD and IN's source stand on DVSS, so the DVSS source carries only
* what crosses from the digital side to the analog one.
Vavdd avdd 0 {vdd}
Vdvss dvss 0 {lift}
Vdvdd dvdd dvss {dvdd}

* INPUT
* a standard cell's output resistance and 100 ps edges; low until 20 ns (OUT low), then high
Vin ins dvss PULSE(0 {dvdd} 20n 100p 100p 100n 200n)
Rin ins in 2k

Xdut dvdd dvss avdd 0 in out digisub_pair

* LOAD
* the next stage's hv gate and a short wire
XL out 0 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
Xwout out 0 cparasitic c=5f

* TRANSIENT
* each state is read 1 ns before its end, long after its edge has settled
.tran 20p 40n 0 50p
.control
run
meas tran out_low find v(out) at=19n
meas tran i_low find i(vdvss) at=19n
meas tran out_high find v(out) at=39n
meas tran i_high find i(vdvss) at=39n
let ground_current_na = max(abs(i_low), abs(i_high)) * 1e9
let avdd_v = mean(v(avdd))
let out_high_drop_v = avdd_v - out_high
echo "out_low_v = $&out_low"
echo "out_high_drop_v = $&out_high_drop_v"
echo "ground_current_na = $&ground_current_na"
.endc
.end
