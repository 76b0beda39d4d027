* Bench fixture of the channel: supply, bench current, references through 10 kOhm with 1 pF,
* VTHR far below the baseline for the operating point and at its level from 0.15 us,
* static trim code through 1 kOhm, RST low, sensor and channel. The deck sets the .params.

.include spice/sensor.spice
.include spice/channel.spice

vdd vdd 0 {vdd}
iref vdd iref 1u

vrefcsa ref_csa_src 0 dc {vref_csa} ac 1
rrefcsa ref_csa_src vref_csa 10k
crefcsa vref_csa 0 1p
vrefsh ref_sh_src 0 {vref_sh}
rrefsh ref_sh_src vref_sh 10k
crefsh vref_sh 0 1p
vthr thr_src 0 pwl(0 {vthr_idle} 0.1u {vthr_idle} 0.15u {vthr})
rthr thr_src vthr 10k
cthr vthr 0 1p

vrst rst_src 0 pulse(0 {vdd} {rst_at} 1n 1n {rst_len} 1)
rrst rst_src rst 1k
vt4 t4_src 0 {vdd*bit4}
rt4 t4_src t4 1k
vt3 t3_src 0 {vdd*bit3}
rt3 t3_src t3 1k
vt2 t2_src 0 {vdd*bit2}
rt2 t2_src t2 1k
vt1 t1_src 0 {vdd*bit1}
rt1 t1_src t1 1k
vt0 t0_src 0 {vdd*bit0}
rt0 t0_src t0 1k

xsensor in 0 sensor ileak={leak} q1={q1} t1={tq1} q2={q2} t2={tq2} q3={q3} t3={tq3} q4={q4} t4={tq4} q5={q5} t5={tq5} q6=0 t6={tq5+5u}
xch vdd 0 in iref vref_csa vref_sh vthr rst t4 t3 t2 t1 t0 hit channel
chit hit 0 10f
* Every gmin and source step gets 200 Newton iterations (itl2, 50 by default). Where the csa loop
* (near 1 nS of gmin) and the baseline holder (near 10 pS) take over from gmin, a step needs more
* than 50, and the stepping gave up on some mismatch samples although the circuit has one state.
.options itl2=200
* Newton starts from the design's levels: the baseline holder keeps the shaper output at VREF_SH,
* and the bench current's diode sits near 0.65 V (source stepping alone drives IREF above VDD)
.nodeset v(xch.sh_out)={vref_sh} v(iref)=0.65
