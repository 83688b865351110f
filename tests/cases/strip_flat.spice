* extracted strip
.subckt strip E0 E1 E2 E3 SEL0 SEL1 SEL2 SEL3 STIM STIMEN STIMENB PRST PRSTB BOOSTB
+ VPR PBA COL VDDP VDD VSS
X0 XPIX0_AA VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
X1 XPIX2_AA VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
X2 XPIX2_XAMP_Y XPIX2_XAMP_X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5.3
C0 XPIX2_XAMP_X VSS 12.3f
.ends
