goukev leakage: move of the 4,000 e- threshold as leakage goes from 0 to 2 nA, for the leakage_shift row
* VTHR is placed once, without leakage, at the baseline less the 4,000 e- peak; each threshold is then
* bisected in charge to 5 e- or better.
.include benches/defaults.spice
.include benches/fixture.spice
.options method=gear reltol=1e-5

.control
save v(xch.sh_out) v(hit) v(vdd)
alterparam q1 = 4000
alterparam tq1 = 0.25u
reset
tran 0.1n 0.5u 0 0.5n
meas tran base find v(xch.sh_out) at=0.24u
meas tran low min v(xch.sh_out) from=0.25u to=0.5u
let level = low
set vthr_v = "$&level"
destroy all
alterparam vthr = $vthr_v

foreach leak_na 0 1 2
  set low_e = 2500
  set high_e = 6500
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12
    if $step eq 1
      set q = $low_e
    else
      if $step eq 2
        set q = $high_e
      else
        let middle = ($low_e + $high_e) / 2
        set q = "$&middle"
      end
    end
    let leak_a = $leak_na * 1e-9
    alterparam leak = $&leak_a
    alterparam q1 = $q
    reset
    tran 0.1n 0.5u 0 1n
    meas tran hmax max v(hit) from=0.25u to=0.5u
    meas tran vsup find v(vdd) at=0.24u
    let hit_flag = hmax gt 0.5 * vsup
    echo "trial leak_na $leak_na q_e $q hit $&hit_flag"
    if $step gt 2
      if hit_flag
        set high_e = $q
      else
        set low_e = $q
      end
    end
    destroy all
  end
end
.endc
.end
