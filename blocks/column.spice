.subckt column E0 E1 E2 E3 E4 E5 E6 E7 STIM STIM_EN VREF IBIAS GAIN1 GAIN0
+ OUTP OUTN SMP ROW2 ROW1 ROW0 FRAME VDD VDDD VSS
+ SEL7_I SEL6_I SEL5_I SEL4_I SEL3_I SEL2_I SEL1_I SEL0_I PCH_I PRST_I FAST_I AZ_I AMP_I SMP_I
+ TS3_I TS2_I TS1_I TS0_I ROW2_I ROW1_I ROW0_I FRAME_I

* SWITCH DRIVERS
xdrv SEL7_I SEL6_I SEL5_I SEL4_I SEL3_I SEL2_I SEL1_I SEL0_I PCH_I PRST_I FAST_I AZ_I AMP_I SMP_I
+ TS3_I TS2_I TS1_I TS0_I ROW2_I ROW1_I ROW0_I FRAME_I GAIN1 GAIN0 STIM_EN
+ SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 PCH PRST PRSTB FAST FASTB AZ AZB AMP AMPB SMP
+ T3 T3B T2 T2B T1 T1B T0 T0B ROW2 ROW1 ROW0 FRAME G1 G1B G0 G0B STIMEN STIMENB VDDD VSS drivers

* BIAS AND PIXEL SUPPLY
xbias IBIAS NB PB PBA VDD VSS bias
xpreg VREF T0 T0B T1 T1B T2 T2B T3 T3B VDDP NB PB VDD VSS preg
xprb FAST FASTB VPR VDDP NB PB VDD VSS prbias

* PIXELS
* Each pixel takes VDDP through its own estimated rail stub, so its supply
* current can be read from the stub.
rstub0 VDDP VDDP0 2
rstub1 VDDP VDDP1 2
rstub2 VDDP VDDP2 2
rstub3 VDDP VDDP3 2
rstub4 VDDP VDDP4 2
rstub5 VDDP VDDP5 2
rstub6 VDDP VDDP6 2
rstub7 VDDP VDDP7 2
rstubr VDDP VDDPR 2
xpix0 E0 STIM STIMEN STIMENB PRST PRSTB PRSTB SEL0 VPR PBA COL VDDP0 VDD VSS pixel
xpix1 E1 STIM STIMEN STIMENB PRST PRSTB PRSTB SEL1 VPR PBA COL VDDP1 VDD VSS pixel
xpix2 E2 STIM STIMEN STIMENB PRST PRSTB PRSTB SEL2 VPR PBA COL VDDP2 VDD VSS pixel
xpix3 E3 STIM STIMEN STIMENB PRST PRSTB PRSTB SEL3 VPR PBA COL VDDP3 VDD VSS pixel
xpix4 E4 STIM STIMEN STIMENB PRST PRSTB PRSTB SEL4 VPR PBA COL VDDP4 VDD VSS pixel
xpix5 E5 STIM STIMEN STIMENB PRST PRSTB PRSTB SEL5 VPR PBA COL VDDP5 VDD VSS pixel
xpix6 E6 STIM STIMEN STIMENB PRST PRSTB PRSTB SEL6 VPR PBA COL VDDP6 VDD VSS pixel
xpix7 E7 STIM STIMEN STIMENB PRST PRSTB PRSTB SEL7 VPR PBA COL VDDP7 VDD VSS pixel

* REFERENCE PIXEL
* Input at VSS, reset held on, always selected onto REFL. Its boost runs with
* PRST like every pixel, so its Clp charges in the reset frame.
xpref VSS VSS VSS VDDD VDDD VSS PRSTB VDDD VPR PBA REFL VDDPR VDD VSS pixel

* COLUMN LINE AND READOUT
xline COL REFL PCH NB VDD VSS colline
xbuf COL COLB NB VDD VSS colbuf
xamp COLB REFL AZ AZB AMP AMPB G0 G0B G1 G1B OUTP OUTN NB VDD VSS scamp

* ESTIMATED WIRE LOADS
* The column line and the VDDP, VPR and PBA rails run through the drawn pixels,
* whose extraction carries them.
cwrefl REFL VSS 30f
cwcolb COLB VSS 30f
cwnb NB VSS 50f
cwpb PB VSS 50f
.ends column
