.subckt prbias FAST FASTB VPR VDDP NB PB VDD VSS

* TRIP-POINT REPLICA
* Copies of INV1 with input and output joined give its trip point VM.
* prbias_rep must keep the sizes of pixamp_inv1.
XREP1 VM VDDP VSS prbias_rep
XREP2 VM VDDP VSS prbias_rep
XREP3 VM VDDP VSS prbias_rep
XREP4 VM VDDP VSS prbias_rep

* NORMAL LEVEL
* The loop sets VPRL + VSG(A) + VSG(B) = VM + VSG(B2). All chain devices are
* followers in their own wells with the pseudo-resistor's unit width, so the
* pseudo-resistor density equals d(A) d(B) / d(B2), about 2e-13 A per square.
XCUR NB A B B2 T VDD VSS prbias_cur
XCHAIN VPRL VM A B B2 VSS prbias_chain
XOTA B2 BG T VPRL VDD VSS prbias_ota
XCC VPRL VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1 ; 19 nA tail slews 0.8 pF to 0.94 V (ff_hot) well within PRST

* Feedback wire, drawn as a metal resistor so that the stability testbench can inject across it.
rfb B BG sky130_fd_pr__res_generic_m1 W=0.5 L=2

* FAST LEVEL
* While FAST is asserted the switch opens and XCB pulls VPR below VPRL, which
* follows the pseudo-resistors' own level over the corners. When FAST ends XCB
* returns the same charge, so VPR is back within 5 mV of VPRL within a few us.
* The pump swings VDDP and not VDDD. The channel charge that each
* pseudo-resistor releases when VPR returns grows steeply with the depth of
* the fast level, and half of it stays on INV1's input. A step of VDDD times
* the ratio was 0.65 V at 1.98 V and left 10 mV at AA.
XTG VPRL VPR FASTB FAST VDD VSS prbias_tg
XPUMP FAST PD VDDP VSS prbias_pump ; L=2 lvt PMOS slews the return over about 1 us, so the regulator supplies its 0.2 pC with a VDDP dip of a few mV
XCB PD VPR sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1 ; with XCF a step of 0.45 V from VDDP at code 8, 0.39 V with the drawn VPR rail
XCF VPR VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1 ; outweighs the pixels' gates, so the step is a ratio of MIM capacitors times VDDP
.ends
