goukev stability_shaper: loop gain of the shaper in the channel by injection at VREF_SH, the OTA's DC gain, and a charge step at its summing node
* The loop closes inside the cell. The AC source drives VREF_SH, the OTA's non-inverting input,
* and T = v(SUM) / (v(VREF_SH) - v(SUM)). The channel loads the loop as in use: the csa drives IN,
* and the comparator idles with the DAC at 10000. OUT's response to 80 aC
* injected into the summing node is written for the step figure. goukev.stability adds Tian's
* probe in a copy of the cell, whose margin serves the shaper_pm row.
.include benches/defaults.spice
.include benches/fixture.spice
.options method=gear reltol=1e-5
.param istep=0.267u
istep 0 xch.xfe.xshaper.sum pulse(0 {istep} 100n 0.1n 0.1n 0.2n 1)

.control
set num_threads=1
* a transient op would leave the slow baseline holder anywhere, so a failed op stops the run
optran 1 1 1 0 0 0
reset
op
print v(xch.sh_out) v(xch.xfe.xshaper.sum) v(vthr) v(hit)

alter vrefcsa acmag = 0
alter vrefsh acmag = 1
ac dec 40 10 10g
let err = v(vref_sh) - v(xch.xfe.xshaper.sum)
let loop = v(xch.xfe.xshaper.sum) / err
let ota = v(xch.sh_out) / err
let ota_mag = db(ota)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=last
meas ac ph_ugf find loop_ph at=ugf
meas ac ota_db max ota_mag from=10 to=1k
let pm = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&ota_db"

save v(xch.sh_out)
tran 0.05n 300n 0 0.1n
wrdata step.txt v(xch.sh_out)
echo "step start_s 100e-9 charge_c 80e-18"
.endc
.end
