* stability_csa: loop gain of the charge-sensitive amplifier by current injection

* The feedback loop closes inside the cell (Cf and the Krummenacher pair), so no series
* probe fits at its ports. We inject an AC current at IN and then at OUT, invert the
* two-port impedance matrix and take the return ratio of the amplifier from the
* admittance determinant, T = Y12 (Y12 - Y21) / (Y11 Y22 - Y12^2), which holds while the
* rest of the two-port is reciprocal (Cf, wiring, device capacitances).

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 10k
Cref vref 0 1p
Vrst rst 0 0

* BIAS from the bias cell, IREF 1 uA from a bench source at VDD
Iref vdd iref 1u
Xbias vdd 0 iref vbp vcp vbn vcn vbk vbd bias

* SENSOR AND LOADS
Csensor in 0 100f
Ileak in 0 1n
Cshapers out 0 30f

* INJECTION
Iin 0 in dc 0 ac 1
Iout 0 out dc 0 ac 0

Xcsa vdd 0 in out vref rst vbp vcp vbn vcn vbk csa

* The threshold benches run at reltol 1e-5 with gear integration; this deck uses the same
* tolerances with the default vntol and abstol, so its operating point is the channel's
.option method=gear reltol=1e-5

.control
set num_threads=1
* A transient op would leave the slow Krummenacher filter anywhere, so a failed op must stop the run
optran 1 1 1 0 0 0
op
let pair_vgs = v(vref) - v(xcsa.tail)
let tail_vds = v(xcsa.tail)
let m1_vds = v(in) - v(xcsa.tail)
let out_dc = v(out)
let in_dc = v(in)
let ikrum = @n.xcsa.xmkt4.nsg13_lv_nmos[ids]*1e9
let icsa = (@n.xcsa.xmps.nsg13_lv_pmos[ids] + ikrum*1e-9)*1e6
echo "pair_vgs_v = $&pair_vgs"
echo "tail_vds_v = $&tail_vds"
echo "m1_vds_v = $&m1_vds"
echo "out_dc_v = $&out_dc"
echo "in_dc_v = $&in_dc"
echo "ikrum_na = $&ikrum"
echo "csa_current_ua = $&icsa"

ac dec 40 100 10g
alter iin ac = 0
alter iout ac = 1
ac dec 40 100 10g

let z11 = ac1.v(in)
let z21 = ac1.v(out)
let z12 = ac2.v(in)
let z22 = ac2.v(out)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y22 = z11/det
let y12 = -z12/det
let y21 = -z21/det
let t = y12*(y12 - y21)/(y11*y22 - y12*y12)
let tmag = abs(t)
let tph = cph(t)*180/pi
let gain = abs(z21/z11)
meas ac fc when tmag=1 fall=last
meas ac phc find tph at=fc
meas ac a_low find gain at=100
let pm = 180 + phc
let dcgain = 20*log10(a_low)
let fcm = fc/1e6

echo "pm_deg = $&pm"
echo "crossover_mhz = $&fcm"
echo "dc_gain_db = $&dcgain"
.endc
.end
