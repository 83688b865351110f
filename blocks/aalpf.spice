.subckt aalpf IN AA SEL BOOSTB PBA COL VDD VSS

* ANTI-ALIAS FOLLOWER
XSF IN AA PBA BOOSTB VDD VSS aalpf_sf
XCLP AA VSS sky130_fd_pr__cap_mim_m3_1 W=22.74 L=10.75 MF=1 m=1 ; 0.5 pF with 28 nS of follower gm at 1.2 nA

* ROW FOLLOWER
* The follower M1 takes about 4 fC from AA when SEL rises. The dummy M3 (gate
* on AA, source and drain on SEL) gives it back by losing its own channel when
* SEL rises. A MIM capacitor from SEL did this first, but its charge followed
* VDDD and the 30 % spread of a 1 um MIM, which left up to 4 mV on AA.
XROW AA SEL COL VDD VSS aalpf_row ; M3 is W=0.9 to balance the step at ss_hot against the dip after deselection, where M1's charge returns more slowly
.ends
