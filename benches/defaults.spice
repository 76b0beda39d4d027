* Bench defaults: references, idle trim code 10000, no charge, no leakage
* a comparator with hysteresis has no single operating point near its threshold
.param vref_csa=0.40 vref_sh=0.75 vthr=0.30 vthr_idle=0.30
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0
.param rst_at=1 rst_len=1u
.param leak=0 q1=0 tq1=50n q2=0 tq2=10u q3=0 tq3=20u q4=0 tq4=30u q5=0 tq5=40u
