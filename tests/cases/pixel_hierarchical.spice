.subckt pixamp IN OUT PRST PRSTB VPR VDDP VSS
XCIN X IN sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 MF=1 m=1 ; X on the top plate
XINV1 X Y VDDP VSS pixamp_inv1
XC2 Z Y sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1
XCF Z OUT sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1 m=1
.ends
.subckt aalpf IN AA SEL BOOSTB PBA COL VDD VSS
XCLP AA VSS sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1
.ends
.subckt pixel E STIM STIMEN STIMENB PRST PRSTB BOOSTB SEL VPR PBA COL VDDP VDD VSS
XAMP E OUT PRST PRSTB VPR VDDP VSS pixamp
XLPF OUT AA SEL BOOSTB PBA COL VDD VSS aalpf
.ends
