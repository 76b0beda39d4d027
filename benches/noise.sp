goukev noise: ENC with 1 nA leakage from .noise at the shaper output, over the peak gain of 1,000 e-
* The leakage's shot noise comes from the sensor model's noisy resistor; the run without leakage
* shows that it is heard.
.include benches/defaults.spice
.include benches/fixture.spice
.options method=gear reltol=1e-5

.control
* no leakage
alterparam leak = 0
reset
op
noise v(xch.sh_out) vrefcsa dec 20 1 10g
setplot noise2
let total = onoise_total
echo "noise leak_na 0 noise_v $&total"
destroy all

* 1 nA
alterparam leak = 1n
reset
op
noise v(xch.sh_out) vrefcsa dec 20 1 10g
setplot noise2
let total = onoise_total
echo "noise leak_na 1 noise_v $&total"
destroy all

* peak gain at 1 nA
alterparam q1 = 1000
reset
save v(xch.sh_out)
tran 0.1n 300n 0 0.2n
meas tran base find v(xch.sh_out) at=45n
meas tran low min v(xch.sh_out) from=50n to=300n
let peak = base - low
echo "gain q_e 1000 peak_v $&peak"
.endc
.end
