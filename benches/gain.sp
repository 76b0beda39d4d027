goukev gain: slope of the shaper peak from 5,000 to 30,000 e-, for the gain spread row (mismatch)
* One transient: 5,000 e- at 0.5 us and 30,000 e- at 5.5 us, each read from the baseline before it.
.include benches/defaults.spice
.include benches/fixture.spice
.param q1=5000 tq1=0.5u q2=30000 tq2=5.5u
.options method=gear reltol=1e-5

.control
* VTHR 5 mV under the baseline, as in the linearity deck's first train
op
let near = v(xch.sh_out) - 5e-3
alterparam vthr = $&near
reset
save v(xch.sh_out)
tran 0.2n 5.9u 0 20n
meas tran base1 find v(xch.sh_out) at=0.45u
meas tran low1 min v(xch.sh_out) from=0.5u to=0.9u
meas tran base2 find v(xch.sh_out) at=5.45u
meas tran low2 min v(xch.sh_out) from=5.5u to=5.9u
let peak1 = base1 - low1
let peak2 = base2 - low2
echo "point q_e 5000 peak_v $&peak1"
echo "point q_e 30000 peak_v $&peak2"
.endc
.end
