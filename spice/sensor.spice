* CdTe pixel as seen by the csa input: 100 fF, DC leakage and up to six charge pulses
* Electrons arrive at IN, so conventional current flows out of IN: 10 ns flat pulses, 0.5 ns edges.
* q1..q6 in electrons, t1..t6 start times; ileak in amperes, 0 to 2 nA.

.subckt sensor IN VSS ileak=0 q1=0 t1=1u q2=0 t2=2u q3=0 t3=3u q4=0 t4=4u q5=0 t5=5u q6=0 t6=6u
.param echarge=1.602176634e-19 width=10n edge=0.5n
.param i1={q1*echarge/width} i2={q2*echarge/width} i3={q3*echarge/width}
.param i4={q4*echarge/width} i5={q5*echarge/width} i6={q6*echarge/width}

* pixel capacitance to the backplane
cdet IN VSS 100f

* leakage; silent in .noise, so its shot noise comes from rnoise below
ileak IN VSS dc {ileak}

* shot noise 2qI from an AC-coupled resistor 2kT/(qI) held at 27 C, whatever the corner
rnoise IN nn {2*1.380649e-23*300.15/(echarge*max(ileak, 1e-18))} temp=27
cblock nn VSS 1u

* charge pulses
ipulse IN VSS pwl(0 0
+ {t1} 0 {t1+edge} {i1} {t1+width} {i1} {t1+width+edge} 0
+ {t2} 0 {t2+edge} {i2} {t2+width} {i2} {t2+width+edge} 0
+ {t3} 0 {t3+edge} {i3} {t3+width} {i3} {t3+width+edge} 0
+ {t4} 0 {t4+edge} {i4} {t4+width} {i4} {t4+width+edge} 0
+ {t5} 0 {t5+edge} {i5} {t5+width} {i5} {t5+width+edge} 0
+ {t6} 0 {t6+edge} {i6} {t6+width} {i6} {t6+width+edge} 0)
.ends sensor
