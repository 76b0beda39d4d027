* goukev channel: csa, shaper, comparator, trim DAC and bias, with kit buffers on the digital pins
* Ports as in the architecture: VDD VSS IN IREF VREF_CSA VREF_SH VTHR RST T4 T3 T2 T1 T0 HIT
* Wire loads are estimates for a 100 um pixel; the blocks carry their own inner loads.

.include build/kit/sg13g2_stdcell.spice

* ANALOG CHAIN BELOW THE BIAS BUS
* also instantiated alone by the noise bench's diagnostic copies
.subckt frontend VDD VSS IN VREF_CSA VREF_SH VTHR RST_B T4_B T3_B T2_B T1_B T0_B CSA_OUT SH_OUT HIT_A
+ VBP VCP VBN VCN VBK VBD
xcsa VDD VSS IN CSA_OUT VREF_CSA RST_B VBP VCP VBN VCN VBK csa
xwcsa CSA_OUT VSS cparasitic C=5f
* stands for the charge-summing shaper's Cin, whose input is a virtual ground
xcsum1 CSA_OUT VSS cap_cmim w=1.826e-6 l=1.826e-6 m=1
xcsum2 CSA_OUT VSS cap_cmim w=1.826e-6 l=1.826e-6 m=1
xcsum3 CSA_OUT VSS cap_cmim w=1.826e-6 l=1.826e-6 m=1
xcsum4 CSA_OUT VSS cap_cmim w=1.826e-6 l=1.826e-6 m=1
xcsum5 CSA_OUT VSS cap_cmim w=1.826e-6 l=1.826e-6 m=1
xcsum6 CSA_OUT VSS cap_cmim w=1.826e-6 l=1.826e-6 m=1
xshaper VDD VSS CSA_OUT SH_OUT VREF_SH RST_B VBP VCP VBN VCN shaper
xwsh SH_OUT VSS cparasitic C=5f
xcomp VDD VSS SH_OUT VTHR TRIMP TRIMN HIT_A VBP VBN comparator
xdac VDD VSS T4_B T3_B T2_B T1_B T0_B VBD TRIMP TRIMN trimdac
xwtp TRIMP VSS cparasitic C=2f
xwtn TRIMN VSS cparasitic C=2f
.ends frontend

.subckt channel VDD VSS IN IREF VREF_CSA VREF_SH VTHR RST T4 T3 T2 T1 T0 HIT

* BIAS BUS
xbias VDD VSS IREF VBP VCP VBN VCN VBK VBD bias
* bus lines run across the pixel
xwbp VBP VSS cparasitic C=20f
xwcp VCP VSS cparasitic C=20f
xwbn VBN VSS cparasitic C=20f
xwcn VCN VSS cparasitic C=20f
xwbk VBK VSS cparasitic C=10f
xwbd VBD VSS cparasitic C=10f

* DIGITAL INPUTS
xbrst RST_B RST VDD VSS sg13g2_buf_1
xbt4 T4_B T4 VDD VSS sg13g2_buf_1
xbt3 T3_B T3 VDD VSS sg13g2_buf_1
xbt2 T2_B T2 VDD VSS sg13g2_buf_1
xbt1 T1_B T1 VDD VSS sg13g2_buf_1
xbt0 T0_B T0 VDD VSS sg13g2_buf_1

xfe VDD VSS IN VREF_CSA VREF_SH VTHR RST_B T4_B T3_B T2_B T1_B T0_B CSA_OUT SH_OUT HIT_A
+ VBP VCP VBN VCN VBK VBD frontend

* DIGITAL OUTPUT
xbhit HIT HIT_A VDD VSS sg13g2_buf_1
.ends channel
