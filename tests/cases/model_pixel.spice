* flat pixel in the form of the layout extraction, for the tests of the model's device search
.subckt pixel E STIM STIMEN STIMENB PRST PRSTB BOOSTB SEL VPR PBA COL VDDP VDD VSS
X1 VSS xamp_x xamp_y VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5.3
X2 VDDP xamp_x xamp_y VDDP sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5
X3 xamp_y VPR xamp_m1 xamp_y sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
X4 xamp_m1 VPR xamp_x xamp_y sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
X5 xamp_y PRST xamp_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X6 out xamp_z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
X7 out xamp_z VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1.5
X8 xamp_m2 VPR xamp_z out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
X9 out VPR xamp_m2 out sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
X10 VSS out aa aa sky130_fd_pr__pfet_01v8 w=6 l=2
X11 src_a PBA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
X12 aa PBA src_a VDD sky130_fd_pr__pfet_01v8 w=1 l=4
X13 src_b PBA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
X14 aa PBA src_b VDD sky130_fd_pr__pfet_01v8 w=1 l=4
X15 VDD PBA boost VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X16 boost BOOSTB aa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
X17 row_s aa VDD VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X18 COL SEL row_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X19 xamp_x E sky130_fd_pr__cap_mim_m3_1 l=18.09 w=30
X20 xamp_z xamp_y sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X21 xamp_z out sky130_fd_pr__cap_mim_m3_1 l=2.45 w=2.45
X22 aa VSS sky130_fd_pr__cap_mim_m3_1 l=10.75 w=22.74
C1 E xamp_x 49f
C2 out xamp_z 1.9f
C3 xamp_x xamp_y 1.4e-15
.ends pixel
