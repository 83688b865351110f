.subckt pixamp IN OUT PRST PRSTB VPR VDDP VSS

* INPUT STAGE
XCIN X IN sky130_fd_pr__cap_mim_m3_1 W=30 L=18.09 MF=1 m=1 ; X on the top plate, shielded by the bottom plate from the wiring below
XINV1 X Y VDDP VSS pixamp_inv1 ; narrow NMOS keeps X below 100 fF with the Miller part
XRST X Y PRST PRSTB pixamp_rst ; PMOS switch and dummy in PR1's well on Y, each W=0.42 L=0.35, the smallest lvt device, as a standard-Vt dummy's sidewalls leak into Y at 70 C
XPR1 X Y VPR pixamp_pr ; wells on Y, so the step of VPR after FAST couples into Y and not into X

* SECOND STAGE
* Gain is C2/CF, so the trim slope comes from INV1 alone and the process
* spread of INV2 does not move the trim code.
XC2 Z Y sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1
XCF Z OUT sky130_fd_pr__cap_mim_m3_1 W=2.39 L=2.39 MF=1 m=1 ; 2.39 um puts the trim at codes 10 and 11 with X's junctions on Y, clear of the low codes where ss at 0 C loses its bandwidth; the drawn wiring adds about 2.5 fF from OUT and AA into Z
XINV2 Z OUT VDDP VSS pixamp_inv2
XRST2 Z OUT PRSTB pixamp_rstp ; PMOS in the OUT well, so no junction leaks into Z
XPR2 Z OUT VPR pixamp_pr
.ends
