goukev count: HIT edges for pulse trains above and below two thresholds, whole channel on transistors
* Train 1: threshold at 4,000 e- from this corner's baseline and gain; 1,000, 8,000, 2,000, 36,000 and
* 12,000 e-. Train 2: threshold near 30,000 e- (VTHR about 0.44 V); 24,000 and 36,000 e-. Serves count.
.include benches/defaults.spice
.include benches/fixture.spice
.options method=gear reltol=1e-5

.control
save v(xch.sh_out) v(hit) v(vdd)
* threshold levels from this corner's peaks
foreach q 4000 30000
  alterparam q1 = $q
  reset
  tran 0.1n 300n 0 0.2n
  meas tran low min v(xch.sh_out) from=50n to=300n
  meas tran vsup find v(vdd) at=40n
  let level = low
  set vthr_$q = "$&level"
  set vdd_v = "$&vsup"
  destroy all
end

echo "supply vdd_v $vdd_v"

* train 1
alterparam vthr = $vthr_4000
alterparam q1 = 1000
alterparam tq1 = 1u
alterparam q2 = 8000
alterparam tq2 = 4u
alterparam q3 = 2000
alterparam tq3 = 7u
alterparam q4 = 36000
alterparam tq4 = 10u
alterparam q5 = 12000
alterparam tq5 = 15u
reset
tran 0.5n 18u 0 2n
wrdata hit_train1.txt v(hit)
echo "pulse train 1 t_s 1e-6 q_e 1000 thr_e 4000"
echo "pulse train 1 t_s 4e-6 q_e 8000 thr_e 4000"
echo "pulse train 1 t_s 7e-6 q_e 2000 thr_e 4000"
echo "pulse train 1 t_s 10e-6 q_e 36000 thr_e 4000"
echo "pulse train 1 t_s 15e-6 q_e 12000 thr_e 4000"
destroy all

* train 2
alterparam vthr = $vthr_30000
alterparam q1 = 24000
alterparam tq1 = 1u
alterparam q2 = 36000
alterparam tq2 = 5u
alterparam q3 = 0
alterparam q4 = 0
alterparam q5 = 0
reset
tran 0.5n 9u 0 2n
wrdata hit_train2.txt v(hit)
echo "pulse train 2 t_s 1e-6 q_e 24000 thr_e 30000"
echo "pulse train 2 t_s 5e-6 q_e 36000 thr_e 30000"
.endc
.end
