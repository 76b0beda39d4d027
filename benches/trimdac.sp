goukev trimdac: IOUTP and IOUTN of the trim DAC at all 32 codes into the comparator's preamp loads, for the crossed corners' trim DAC rows
* The comparator is held with HIT low, IN at the shaper baseline and VTHR 50 mV under it, beyond the
* trim range and the hysteresis. HIT low is the state the channel rests in, and the hysteresis source
* then feeds TRIMN from VDD, so the DAC's outputs see the preamp alone.
.param vin=0.75 vthr=0.70

* SUPPLY, BENCH CURRENT AND INPUTS
vdd vdd 0 {vdd}
iref vdd iref 1u
vin in 0 {vin}
vthr vthr 0 {vthr}

* CODE BITS
vt4 t4_src 0 0
rt4 t4_src t4 1k
vt3 t3_src 0 0
rt3 t3_src t3 1k
vt2 t2_src 0 0
rt2 t2_src t2 1k
vt1 t1_src 0 0
rt1 t1_src t1 1k
vt0 t0_src 0 0
rt0 t0_src t0 1k

* BIAS, COMPARATOR AND DAC
xbias vdd 0 iref vbp vcp vbn vcn vbk vbd bias
xcomp vdd 0 in vthr trimp trimn hit vbp vbn comparator
xdac vdd 0 t4 t3 t2 t1 t0 vbd ioutp ioutn trimdac
* current sunk from each preamp load
vsensep trimp ioutp 0
vsensen trimn ioutn 0
.nodeset v(iref)=0.65

.control
* a failed operating point must fail, not fall back to a transient one
optran 1 1 1 0 0 0
let high = @vdd[dc]
set high_v = "$&high"
echo "supply vdd_v $high_v"
destroy all

foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          alter vt4 dc = $b4 * $high_v
          alter vt3 dc = $b3 * $high_v
          alter vt2 dc = $b2 * $high_v
          alter vt1 dc = $b1 * $high_v
          alter vt0 dc = $b0 * $high_v
          op
          let code = 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
          let sunk_p = i(vsensep)
          let sunk_n = i(vsensen)
          let out = v(hit)
          echo "trim code $&code ioutp_a $&sunk_p ioutn_a $&sunk_n hit_v $&out"
          destroy all
        end
      end
    end
  end
end
.endc
.end
