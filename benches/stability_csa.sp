goukev stability_csa: return ratio of the charge-sensitive amplifier in the channel, and the overshoot of a charge step
* The loop closes inside the cell (Cf and the Krummenacher pair), so no series probe fits at its
* ports. AC currents are injected at IN and then at OUT; the return ratio comes from the
* admittance determinant, T = Y12 (Y12 - Y21) / (Y11 Y22 - Y12^2), which holds while the rest of
* the two-port is reciprocal (Cf, wiring, device capacitances). The channel loads OUT as in use.
* OUT's response to 500 e- arriving in 0.3 ns at IN is written for the step figure. Serves csa_pm,
* through goukev.stability, which adds Tian's probe in a copy of the cell.
.include benches/defaults.spice
.include benches/fixture.spice
.options method=gear reltol=1e-5
.param istep=0.267u
iin_ac 0 in dc 0 ac 1
iout_ac 0 xch.csa_out dc 0 ac 0
istep in 0 pulse(0 {istep} 100n 0.1n 0.1n 0.2n 1)

.control
set num_threads=1
* a transient op would leave the slow Krummenacher filter anywhere, so a failed op stops the run
optran 1 1 1 0 0 0
alterparam leak = 1n
reset
op
let pair_vgs = v(vref_csa) - v(xch.xfe.xcsa.tail)
let tail_vds = v(xch.xfe.xcsa.tail)
let m1_vds = v(in) - v(xch.xfe.xcsa.tail)
let out_dc = v(xch.csa_out)
let in_dc = v(in)
echo "pair_vgs_v = $&pair_vgs"
echo "tail_vds_v = $&tail_vds"
echo "m1_vds_v = $&m1_vds"
echo "out_dc_v = $&out_dc"
echo "in_dc_v = $&in_dc"

alter vrefcsa acmag = 0
ac dec 40 100 10g
alter iin_ac acmag = 0
alter iout_ac acmag = 1
ac dec 40 100 10g
let z11 = ac1.v(in)
let z21 = ac1.v(xch.csa_out)
let z12 = ac2.v(in)
let z22 = ac2.v(xch.csa_out)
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

save v(xch.csa_out)
tran 0.05n 300n 0 0.1n
wrdata step.txt v(xch.csa_out)
echo "step start_s 100e-9 charge_c 80e-18"
.endc
.end
