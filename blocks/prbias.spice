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
* While FAST is asserted the switch opens and XCB pulls VPR 0.38 to 0.47 V
* below VPRL, which follows the pseudo-resistors' own level over the corners.
* When FAST ends XCB returns the same charge, so VPR is back within 5 mV of
* VPRL within 8 us and the loop moves by only a few mV. The step is kept this
* small because a return from VSS leaves up to 50 mV at AA from the channel
* charge (ff_hot), and a step of 0.53 V still leaves 3 mV. A slewed return is no
* cure: over 20 to 40 us it leaves 6 to 7 mV at ss_cold, because the wells on
* INV1's output couple into it while the pseudo-resistors still conduct weakly.
XTG VPRL VPR FASTB FAST VDD VSS prbias_tg
XCB FASTB VPR sky130_fd_pr__cap_mim_m3_1 W=8.2 L=8.2 MF=1 m=1 ; the drawn VPR rail adds about 16 fF a pixel to the divider
XCF VPR VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1 ; outweighs the pixels' gates, so the step is a ratio of MIM capacitors times VDDD
.ends
