goukev startup: supply ramp to settled baselines, bias and comparator, for the startup row
* VDD, IREF and the reference DACs ramp in 10 us; RST is high for 50 us. Settled means the shaper
* output within 1/2 LSB (0.36 mV) of its operating point, the supply current within 2 % and HIT low.
.include spice/sensor.spice
.include spice/channel.spice
.param vref_csa=0.40 vref_sh=0.75 vthr=0.702
* up = 0: the transient's ramps; up = 1: everything at its final value, for the operating point
.param up=1 ramp=10u rst_end=50u

vdd vdd 0 pwl(0 {vdd*up} {ramp} {vdd})
iref vdd iref pwl(0 {1u*up} {ramp} 1u)
vrefcsa ref_csa_src 0 pwl(0 {vref_csa*up} {ramp} {vref_csa})
rrefcsa ref_csa_src vref_csa 10k
crefcsa vref_csa 0 1p
vrefsh ref_sh_src 0 pwl(0 {vref_sh*up} {ramp} {vref_sh})
rrefsh ref_sh_src vref_sh 10k
crefsh vref_sh 0 1p
vthr thr_src 0 pwl(0 {vthr*up} {ramp} {vthr})
rthr thr_src vthr 10k
cthr vthr 0 1p
vrst rst_src 0 pwl(0 0 {ramp} {vdd*(1-up)} {rst_end} {vdd*(1-up)} {rst_end+2n} 0)
rrst rst_src rst 1k
vt4 t4_src 0 pwl(0 {vdd*up} {ramp} {vdd})
rt4 t4_src t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xsensor in 0 sensor
xch vdd 0 in iref vref_csa vref_sh vthr rst t4 t3 t2 t1 t0 hit channel
chit hit 0 10f
.options method=gear reltol=1e-5
* 200 Newton iterations a gmin or source step, as in the fixture
.options itl2=200

.control
op
let sh = v(xch.sh_out)
let supply = i(vdd)
let vsup = v(vdd)
set sh_v = "$&sh"
set supply_a = "$&supply"
set vdd_v = "$&vsup"
destroy all

alterparam up = 0
reset
save v(xch.sh_out) i(vdd) v(hit)
tran 10n 2.1m 0 1u
wrdata startup.txt v(xch.sh_out) i(vdd) v(hit)
echo "final sh_out_v $sh_v supply_a $supply_a vdd_v $vdd_v end_s 2e-3"
.endc
.end
