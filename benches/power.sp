goukev power: supply power of the channel at rest after RST, bench current included, for the power row
.include benches/defaults.spice
.include benches/fixture.spice
.param rst_at=0.1u rst_len=1u
.options method=gear reltol=1e-5

.control
save v(vdd) i(vdd)
tran 10n 21u 0 50n
meas tran supply_a avg i(vdd) from=11u to=21u
meas tran supply_v avg v(vdd) from=11u to=21u
let power = -supply_a * supply_v * 1e6
echo "power_uw = $&power"
.endc
.end
