* extracted pixel
.subckt pixel E STIM STIMEN STIMENB PRST PRSTB BOOSTB SEL VPR PBA COL VDDP VDD VSS
X0 XAMP_X E sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
X1 XAMP_Y XAMP_X VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=5.3
X2 XAMP_Y XAMP_X VDDP VDDP sky130_fd_pr__pfet_01v8_lvt ad=2.175 as=2.175 pd=15.58 ps=15.58
+ w=7.5 l=1.5
X3 AA VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
C0 XAMP_X VSS 12.3f
C1 a_120_88# AA 0.41f
.ends
