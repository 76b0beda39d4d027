* stability_shaper: shaper loop gain by voltage injection at the OTA's non-inverting input (VREF_SH), bias from the bias cell

* SUPPLY, BIAS CELL AND REFERENCE
VDD VDD 0 {vdd}
IREF VDD IREF 1u
XBIAS VDD 0 IREF VBP VCP VBN VCN VBK VBD bias
* VREF_SH 0.75 V (lowered from the plan's 0.8 V): OUT spans 0.75 down to 0.317 V at 1.08 V
VREF VREF_DAC 0 0.75 ac 1
RREF VREF_DAC VREF_SH 10k
CREF VREF_SH 0 1p

* CSA OUTPUT (folded-cascode output through 30 kOhm) AND COMPARATOR INPUT LOAD
VCSA CSA_DC 0 0.4
RCSA CSA_DC CSA_OUT 30k
VRST RST 0 0
XDUT VDD 0 CSA_OUT SH_OUT VREF_SH RST VBP VCP VBN VCN shaper
XCMP SH_OUT 0 cparasitic C=5f

.control
set num_threads=1
* No transient fallback: a failed operating point stops the deck and no pm_deg is printed.
optran 1 1 1 0 0 0
op
print v(SH_OUT) v(xdut.sum) -i(VDD)
ac dec 40 10 10g
* T = A*beta: the OTA amplifies err = VREF_SH - SUM, the caps return beta*OUT to SUM
let err = v(VREF_SH) - v(xdut.sum)
let loop = v(xdut.sum) / err
let ota = v(SH_OUT) / err
let ota_mag = db(ota)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac ph_ugf find loop_ph at=ugf
meas ac ota_db max ota_mag from=10 to=1k
let pm = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&ota_db"
.endc
.end
