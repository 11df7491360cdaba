* csarray: the unit array alone, biased as in dac_core; line currents against the mean unary line
* 8 x 15.69 uA into the reference units, through a cascode sized as MRC in bias
.param vds=0.65 iref8=125.52u

Vsup sup 0 {vdd}
Vds vd 0 {vds}

* REFERENCE
* The cascode's gate comes from a replica at the same current whose source sits at the units'
* design V_DS (0.65 V), so REF sits there too.
Iref sup vbn {iref8}
XMRC vbn vcas ref 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
Irep sup vcas {iref8}
XMRR vcas vcas vd 0 sg13_hv_nmos w=10u l=1u ng=1 m=1

* ARRAY AND DRAIN AMMETERS
* each line's drain is held at 0.65 V, as the cell cascode holds it in dac_core
Xdut 0 vbn ref s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 sb3 sb2 sb1 sb0 csarray
VS14 vd s14 0
VS13 vd s13 0
VS12 vd s12 0
VS11 vd s11 0
VS10 vd s10 0
VS9 vd s9 0
VS8 vd s8 0
VS7 vd s7 0
VS6 vd s6 0
VS5 vd s5 0
VS4 vd s4 0
VS3 vd s3 0
VS2 vd s2 0
VS1 vd s1 0
VS0 vd s0 0
VSB3 vd sb3 0
VSB2 vd sb2 0
VSB1 vd sb1 0
VSB0 vd sb0 0

.control
op

* line currents
let line = vector(15)
let line[0] = i(vs0)
let line[1] = i(vs1)
let line[2] = i(vs2)
let line[3] = i(vs3)
let line[4] = i(vs4)
let line[5] = i(vs5)
let line[6] = i(vs6)
let line[7] = i(vs7)
let line[8] = i(vs8)
let line[9] = i(vs9)
let line[10] = i(vs10)
let line[11] = i(vs11)
let line[12] = i(vs12)
let line[13] = i(vs13)
let line[14] = i(vs14)

* LSB from the mean unary line
let lsb = mean(line) / 16
let err = abs(line - mean(line)) / lsb
let unary_err_lsb = vecmax(err)
let sb3_err_lsb = i(vsb3) / lsb - 8
let unit_ua = lsb * 1e6
let ref_v = v(ref)

echo "unary_err_lsb = $&unary_err_lsb"
echo "sb3_err_lsb = $&sb3_err_lsb"
echo "unit_ua = $&unit_ua"
echo "ref_v = $&ref_v"
.endc
.end
