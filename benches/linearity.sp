goukev linearity: shaper peak for 20 charges from 500 to 36,000 e-, for the inl row
* The charges arrive 5 us apart, each a 10 ns pulse, and each peak is read from the baseline just
* before it. The train runs three times, with VTHR at three thresholds, because the peaks move with
* the comparator's state and so with where VTHR sits.
.include benches/defaults.spice
.include benches/fixture.spice
.options method=gear reltol=1e-5
* charge pulses of q electrons over 10 ns, 0.5 ns edges, at 0.5 us + k x 5 us
.param qe=1.602176634e-19
ilin in 0 pwl(0 0
+ 0.5u 0 0.5005u {500*qe/10n} 0.51u {500*qe/10n} 0.5105u 0
+ 5.5u 0 5.5005u {626*qe/10n} 5.51u {626*qe/10n} 5.5105u 0
+ 10.5u 0 10.5005u {784*qe/10n} 10.51u {784*qe/10n} 10.5105u 0
+ 15.5u 0 15.5005u {982*qe/10n} 15.51u {982*qe/10n} 15.5105u 0
+ 20.5u 0 20.5005u {1230*qe/10n} 20.51u {1230*qe/10n} 20.5105u 0
+ 25.5u 0 25.5005u {1541*qe/10n} 25.51u {1541*qe/10n} 25.5105u 0
+ 30.5u 0 30.5005u {1930*qe/10n} 30.51u {1930*qe/10n} 30.5105u 0
+ 35.5u 0 35.5005u {2417*qe/10n} 35.51u {2417*qe/10n} 35.5105u 0
+ 40.5u 0 40.5005u {3027*qe/10n} 40.51u {3027*qe/10n} 40.5105u 0
+ 45.5u 0 45.5005u {3791*qe/10n} 45.51u {3791*qe/10n} 45.5105u 0
+ 50.5u 0 50.5005u {4748*qe/10n} 50.51u {4748*qe/10n} 50.5105u 0
+ 55.5u 0 55.5005u {5947*qe/10n} 55.51u {5947*qe/10n} 55.5105u 0
+ 60.5u 0 60.5005u {7448*qe/10n} 60.51u {7448*qe/10n} 60.5105u 0
+ 65.5u 0 65.5005u {9328*qe/10n} 65.51u {9328*qe/10n} 65.5105u 0
+ 70.5u 0 70.5005u {11682*qe/10n} 70.51u {11682*qe/10n} 70.5105u 0
+ 75.5u 0 75.5005u {14631*qe/10n} 75.51u {14631*qe/10n} 75.5105u 0
+ 80.5u 0 80.5005u {18325*qe/10n} 80.51u {18325*qe/10n} 80.5105u 0
+ 85.5u 0 85.5005u {22951*qe/10n} 85.51u {22951*qe/10n} 85.5105u 0
+ 90.5u 0 90.5005u {28744*qe/10n} 90.51u {28744*qe/10n} 90.5105u 0
+ 95.5u 0 95.5005u {36000*qe/10n} 95.51u {36000*qe/10n} 95.5105u 0)

.control
save v(xch.sh_out)

* THRESHOLD LEVELS
* the count bench's thresholds, from this corner's 4,000 and 30,000 e- peaks
foreach q 4000 30000
  alterparam q1 = $q
  reset
  tran 0.1n 300n 0 0.2n
  meas tran low min v(xch.sh_out) from=50n to=300n
  let level = low
  set vthr_$q = "$&level"
  destroy all
end
alterparam q1 = 0

* the lowest threshold: VTHR 5 mV under the baseline lies inside the comparator's hysteresis, so
* HIT rises on the first pulse and stays high
reset
op
let near = v(xch.sh_out) - 5e-3
set vthr_low = "$&near"
destroy all

* CHARGE TRAINS
set train = 1
foreach level $vthr_low $vthr_4000 $vthr_30000
  echo "threshold set $train vthr_v $level"
  alterparam vthr = $level
  reset
  tran 0.2n 100.4u 0 50n
  set start = 0.5
  foreach q 500 626 784 982 1230 1541 1930 2417 3027 3791 4748 5947 7448 9328 11682 14631 18325 22951 28744 36000
    let before = ($start - 0.05) * 1e-6
    let from = $start * 1e-6
    let to = ($start + 0.4) * 1e-6
    meas tran base find v(xch.sh_out) at=$&before
    meas tran low min v(xch.sh_out) from=$&from to=$&to
    let peak = base - low
    echo "point set $train q_e $q peak_v $&peak"
    let next = $start + 5
    set start = "$&next"
  end
  destroy all
  let after = $train + 1
  set train = "$&after"
end
.endc
.end
