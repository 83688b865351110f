.subckt pixamp IN OUT PRST PRSTB VPR VDDP VSS
XINV1 X Y VDDP VSS pixamp_inv1
.ends
.subckt pixel E STIM STIMEN STIMENB PRST PRSTB BOOSTB SEL VPR PBA COL VDDP VDD VSS
XAMP E OUT PRST PRSTB VPR VDDP VSS pixamp
XLPF OUT AA SEL BOOSTB PBA COL VDD VSS aalpf
.ends
.subckt strip E0 E1 E2 E3 SEL0 SEL1 SEL2 SEL3 STIM STIMEN STIMENB PRST PRSTB BOOSTB
+ VPR PBA COL VDDP VDD VSS
XPIX0 E0 STIM STIMEN STIMENB PRST PRSTB BOOSTB SEL0 VPR PBA COL VDDP VDD VSS pixel
XPIX1 E1 STIM STIMEN STIMENB PRST PRSTB BOOSTB SEL1 VPR PBA COL VDDP VDD VSS pixel
XPIX2 E2 STIM STIMEN STIMENB PRST PRSTB BOOSTB SEL2 VPR PBA COL VDDP VDD VSS pixel
XPIX3 E3 STIM STIMEN STIMENB PRST PRSTB BOOSTB SEL3 VPR PBA COL VDDP VDD VSS pixel
.ends
