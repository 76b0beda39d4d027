goukev count: HIT edges for pulse trains above and below two thresholds, whole channel on transistors
* Thresholds at 4,000 and 30,000 e- from this corner's baseline and gain. Trains 1 and 2 put pulses
* 15 % either side of 4,000 e-, the second after full scale; train 3 does so around 30,000 e-.
* Serves the count row.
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

* train 1: 15 % either side of 4,000 e- and the small pulses
alterparam vthr = $vthr_4000
alterparam q1 = 1000
alterparam tq1 = 1u
alterparam q2 = 3400
alterparam tq2 = 4u
alterparam q3 = 4600
alterparam tq3 = 7u
alterparam q4 = 8000
alterparam tq4 = 10u
alterparam q5 = 12000
alterparam tq5 = 13u
reset
tran 0.5n 16u 0 2n
wrdata hit_train1.txt v(hit)
echo "pulse train 1 t_s 1e-6 q_e 1000 thr_e 4000"
echo "pulse train 1 t_s 4e-6 q_e 3400 thr_e 4000"
echo "pulse train 1 t_s 7e-6 q_e 4600 thr_e 4000"
echo "pulse train 1 t_s 10e-6 q_e 8000 thr_e 4000"
echo "pulse train 1 t_s 13e-6 q_e 12000 thr_e 4000"
destroy all

* train 2: the same threshold after full scale
alterparam q1 = 2000
alterparam tq1 = 1u
alterparam q2 = 36000
alterparam tq2 = 4u
alterparam q3 = 3400
alterparam tq3 = 10u
alterparam q4 = 4600
alterparam tq4 = 13u
alterparam q5 = 0
alterparam tq5 = 15u
reset
tran 0.5n 16u 0 2n
wrdata hit_train2.txt v(hit)
echo "pulse train 2 t_s 1e-6 q_e 2000 thr_e 4000"
echo "pulse train 2 t_s 4e-6 q_e 36000 thr_e 4000"
echo "pulse train 2 t_s 10e-6 q_e 3400 thr_e 4000"
echo "pulse train 2 t_s 13e-6 q_e 4600 thr_e 4000"
destroy all

* train 3: 15 % either side of 30,000 e-
alterparam vthr = $vthr_30000
alterparam q1 = 24000
alterparam tq1 = 1u
alterparam q2 = 25500
alterparam tq2 = 4u
alterparam q3 = 34500
alterparam tq3 = 7u
alterparam q4 = 36000
alterparam tq4 = 12u
alterparam q5 = 0
alterparam tq5 = 15u
reset
tran 0.5n 16u 0 2n
wrdata hit_train3.txt v(hit)
echo "pulse train 3 t_s 1e-6 q_e 24000 thr_e 30000"
echo "pulse train 3 t_s 4e-6 q_e 25500 thr_e 30000"
echo "pulse train 3 t_s 7e-6 q_e 34500 thr_e 30000"
echo "pulse train 3 t_s 12e-6 q_e 36000 thr_e 30000"
.endc
.end
