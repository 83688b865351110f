* one NMOS and one PMOS between a supply and ground
.subckt pixel A Y VDDP VSS
XN Y A M VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
XP M A VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
+ w=0.84 l=0.15
XC Y VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
C0 Y A 0.5f
.ends
