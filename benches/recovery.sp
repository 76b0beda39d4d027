goukev recovery: return after a 36,000 e- pulse and a 2,000 e- pulse 3 us behind it, read from the idle baseline
* At 0 and 2 nA: the 2,000 e- pulse alone; the 36,000 e- pulse alone (residual from 3 to 6 us);
* the two together. Serves recovery_residual and recovery_reading.
.include benches/defaults.spice
.include benches/fixture.spice
.options method=gear reltol=1e-5

.control
save v(xch.sh_out)
foreach leak_na 0 2
  let leak_a = $leak_na * 1e-9
  alterparam leak = $&leak_a

  * small pulse alone
  alterparam q1 = 2000
  alterparam q2 = 0
  reset
  tran 0.1n 300n 0 0.2n
  meas tran base find v(xch.sh_out) at=45n
  meas tran low min v(xch.sh_out) from=50n to=300n
  let peak = base - low
  echo "alone leak_na $leak_na peak_v $&peak"
  destroy all

  * full scale alone
  alterparam q1 = 36000
  reset
  tran 0.5n 6.1u 0 2n
  meas tran base find v(xch.sh_out) at=45n
  meas tran low min v(xch.sh_out) from=50n to=300n
  meas tran late_max max v(xch.sh_out) from=3.05u to=6.05u
  meas tran late_min min v(xch.sh_out) from=3.05u to=6.05u
  let full = base - low
  let above = late_max - base
  let below = base - late_min
  let residual = above
  if below gt above
    let residual = below
  end
  echo "full leak_na $leak_na fs_v $&full residual_v $&residual"
  destroy all

  * full scale, then the small pulse 3 us later
  alterparam q2 = 2000
  alterparam tq2 = 3.05u
  reset
  tran 0.5n 3.4u 0 1n
  meas tran base find v(xch.sh_out) at=45n
  meas tran low min v(xch.sh_out) from=3.05u to=3.35u
  let reading = base - low
  echo "pair leak_na $leak_na reading_v $&reading"
  destroy all
  alterparam q2 = 0
end
.endc
.end
