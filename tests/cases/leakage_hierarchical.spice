* the pair of leakage_pair.spice inside a sub-block, with a switch whose drain and source share a node
.subckt half IN OUT SUP GND
XM1 OUT IN GND GND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 OUT IN SUP SUP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3 IN OUT IN GND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
.subckt pixel A Y VDDP VSS
XAMP A Y VDDP VSS half
.ends
