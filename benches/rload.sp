* rload: each load's resistance at the mid-scale current, and the match of the two

* SUPPLY AND DEVICE UNDER TEST
VAVDD avdd 0 {vdd}
Xdut avdd outp outn rload

* SIDE CURRENTS
* Each side sinks 2 mA (mid-scale) through a 0 V ammeter into a current source with 100 k in
* parallel; the ammeter reads what really flows through the load.
VMP outp sp 0
VMN outn sn 0
ISP sp 0 pwl(0 0 0.5n 0 1.5n 2m)
ISN sn 0 pwl(0 0 0.5n 0 1.5n 2m)
RSP sp 0 100k
RSN sn 0 100k

.save v(avdd) v(outp) v(outn) i(vmp) i(vmn)

.control
tran 10p 4n 0 50p

meas tran x_vdd find v(avdd) at=3.5n
meas tran x_vp find v(outp) at=3.5n
meas tran x_vn find v(outn) at=3.5n
meas tran x_ip find i(vmp) at=3.5n
meas tran x_in find i(vmn) at=3.5n
let rp_ohm = (x_vdd - x_vp) / x_ip
let rn_ohm = (x_vdd - x_vn) / x_in
let mismatch_pct = 200 * abs(rp_ohm - rn_ohm) / (rp_ohm + rn_ohm)
let ip_ma = x_ip * 1e3
let in_ma = x_in * 1e3
print rp_ohm rn_ohm mismatch_pct ip_ma in_ma
.endc
.end
