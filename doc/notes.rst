Design notes
============

Failures met while building the column, each with its cause and fix. All figures are from the
schematic at tt unless a corner is named. Where a project testbench made a figure it is named
(chain, column, settle, startup, stab_colbuf, stab_scamp, stab_preg); the others come from the
blocks' development testbenches, which are not kept in the project.

Pixel, pseudo-resistor bias and column line
-------------------------------------------

- A wide INV1 NMOS gave 160 to 320 fF at INV1's input through its gate and Miller
  capacitance, far over a tenth of Cin. A narrow NMOS with a wide lvt PMOS, whose overlap
  capacitance in the model is about twelve times smaller, gives 110 fF.
- A diode-loaded INV2 had about 1 dB of process-dependent gain, which pushed the ss trim code to
  0.6 V, where the 5 kHz droop at ss_cold reached 11 dB. INV2 is now AC-coupled and closed by
  capacitors (gain C2/CF), which makes the second stage's gain flat over process and leaves the
  trim slope to INV1 alone.
- Narrow lvt PMOS carry about 2.5 times more current per um at W=0.42 than at W=6, which broke
  the INV2 ratio and the mirrors. Ratioed devices use equal finger widths and unit devices.
- A translinear chain of diodes for VPR failed: at 1e-11 A per square the diodes have a
  source-gate voltage near zero at ff_hot, so they leave saturation and the HPF corner rose to
  300 Hz, and the chain's nodes fell below VSS at ss_cold. A chain of followers closed by an OTA
  replaced it.
- The prbias OTA's inputs were swapped, which latched VPR at VDD.
- A five-transistor OTA in prbias could not pull its output below its tail node, 0.46 V at
  ss_cold. A symmetrical OTA replaced it.
- A FAST level that tracks INV1's trip point cannot reach 12 kHz at ss_cold, where INV1's input
  sits at only 0.37 V. The first cut pulled VPR to VSS during FAST (replaced, see Start-up).
- An abrupt return of VPR from VSS after FAST left tens of mV at INV2's output from the
  pseudo-resistor's channel charge. The first cut slewed the return over about 190 us
  (replaced, see Start-up).
- With the pseudo-resistor's wells on INV1's input, the VPR step coupled into that node through
  the gate-to-body capacitance and left 22 mV. The wells are on INV1's output now.
- NMOS junction leakage at 70 C (about 200 fA) pushed INV1 85 mV off its trip point. The first
  cut balanced it with a PMOS junction device on INV1's input (replaced, see Input reset in the
  output well). INV2 uses only PMOS in its output's well.
- The row follower's gate charge stepped the anti-alias node by -8.7 mV at each selection. The
  first cut returned the charge with a 2.6 fF MIM capacitor from SEL to the node (replaced, see
  Start-up).
- The boost switch leaked 0.6 nA at ff_hot. Its length is 1 um now.
- The kit PMOS has a slope factor of 1.6 to 2 at 1 nA, which put the anti-alias corner at
  5.4 kHz. Clp of 0.5 pF and a follower current of 1.18 nA bring it to 8.4 kHz at tt.

Column buffer and SC amplifier
------------------------------

- The SC amplifier's loop gain read wrong below about 10 kHz in the stability testbench. A
  1 GOhm DC path from the output to the summing node carried the feedback there. We raised it
  to 1e11 Ohm and start the sweep at 1 kHz.
- Both halves of the SC amplifier measured the same loop. ngspice read the string compare
  ``$half = p`` as a vector name. The loop variable is numeric now.
- An SC amplifier half drew 8.3 uA against its 8 uA budget. The output sink mirrored from NB
  ran at 6.2 uA instead of 5 uA, from channel-length modulation at a 0.9 V drain. Its width went
  from 10 to 8 um.
- The column buffer's offset was 4.2 mV sigma over 30 seeds, most of the 5 mV budget for
  COLB - REFL (DR7). A W=60 L=2 input pair and W=8 L=4 loads bring it to 1.7 mV. The phase
  margin at ff_hot then fell to 57 deg, and raising the Miller zero resistor from about 7 to
  19 kOhm brought it back to 71 deg.
- The first SC amplifier reset its feedback capacitor during AZ, which leaves each OTA's offset
  at unity gain in its output. Cf now holds the offset against VCM while AZ is asserted.

Regulator and bias
------------------

- VDDP noise was 29 uVrms from 300 Hz to 5 kHz at code 15, set by the flicker and thermal noise
  of the OTA's plain NMOS mirror. 150 kOhm of poly degeneration under the mirror and a 2 uA tail
  bring it to 11.4 uVrms.
- The OTA output could not cover the pass gate's range: at ff_hot it could not turn the pass
  device off at light load, and at ss_cold the degeneration stopped it going low enough. The
  input pair's bodies went to VDD, which lifts the tail by about 0.15 V, the pass device became
  W=40 L=2, and a 1 uA sink on NB sets a minimum load.
- With the Miller capacitor alone the regulator had 36 deg of phase margin and 7 dB of gain
  margin at code 0 with no pixel current. A 30 kOhm resistor in series with it moves the zero
  into the left half-plane, for at least 58 deg unloaded and 94 deg with the pixels' current.
- The anti-alias bias line ran 16 to 25 % high because the mirror outputs sat at other drain
  voltages than their diodes (drain-induced barrier lowering). Both the NB mirror stage and the
  10 nA output stage are cascoded now, which holds 1 nA within 3 % over the corners.
- A cascode biased from the chain's own output formed a loop with a stable zero-current state at
  ss_cold. Every cascode is biased forward from PB instead.
- None of the regulator's ports lies inside its loop, so the stability testbench had no place to
  break it. The regulator is split at the feedback node into preg_amp and preg_divider.
- A parameter named ``ln`` collides with the kit's model expressions and gives "Undefined
  parameter [l]".

Whole column
------------

- The sequencer counted every clock edge twice in the first whole-column run, so a slot lasted
  eight clocks. The input bridge had two thresholds, and the band between them reads as X, which
  Verilog counts as an edge (0 to X and X to 1). The bridge has one threshold now.
- The reference pixel was first given no boost, so its Clp would have charged from 1 nA alone.
  Its boost follows PRSTB like every pixel's (design review C1).
- At the default gmin of 1e-12 S the operating point of the pixel is set by the simulator, with
  INV1's input far from its trip point and the chain gain 2 dB low at tt. Every command testbench
  runs at gmin 1e-15 S (design review C2).
- The first function run read steps that had settled for only 43 us, 2.3 time constants of the
  8.4 kHz anti-alias filter, and the rows came out about 2 dB low. Each step now follows the
  row's previous sample, a whole frame before the next one.
- The first cut read frames 4 to 6 in the function and settling testbenches, because the
  high-pass corner stayed high until VPR was back from FAST, 349 us after the supply ramp at tt
  (startup). At ss_hot and ff_hot VPR was still 10 to 134 mV short there, and rows 0 and 1 of
  the function ladder read about 3.4 dB high and 2.3 dB low. With VPR back within 1 us of FAST
  (see Start-up) the function testbench reads the first frames after 200 us, and every row
  passes at every gain code at ss_hot and ff_hot (column, schematic).

Start-up
--------

- The pseudo-resistor bias returned from FAST at the OTA's slew of 3.75 mV/us, so VPR was back
  within 5 mV only 157 to 342 us after FAST. No single slope fixes this. A linear return over
  20 to 40 us leaves 6 to 7 mV at AA at ss_cold, and one over 5 to 10 us leaves 8 to 22 mV at
  tt, because the wells on INV1's output couple the ramp into it while the pseudo-resistors
  still conduct weakly. VPR now steps back within 1 us from a fast level about 0.4 V below its
  own, set by a MIM capacitor from FASTB while a transmission gate holds the loop's level.
- A step return from VSS left 53 mV at AA at ff_hot from the channel charge of the fully-on
  pseudo-resistors (pixel deck with a source on VPR). The fast level is therefore a fixed step
  below the loop's own level, which leaves about 1 mV after the return.
- A step below about 0.30 V leaves the second stage's reset charge on OUT at ff_hot_lv, -6.4 mV
  at AA, because PR2 drains with a time constant near 25 us at that level.
- With the 3 nA tail the loop could not bring VPR to 0.94 V (ff_hot) within PRST after
  power-up, and the step return needs it there before FAST. A 19 nA tail moves the loop's
  crossover from 8 kHz to 22 to 56 kHz, with at least 77 deg of margin (stab_prbias).
- With the step capacitor alone against the pixels' gates, the step spread from 0.33 V
  (ff_hot_lv) to 0.54 V (ff_hot_rhigh), because the MIM corner moves the capacitor but not the
  gates, and at 0.53 V ss_cold_hv and ff_hot_rhigh were ready only at 297 and 291 us. A fixed
  MIM capacitor on VPR, about four times the gates, makes the step a ratio of MIM capacitors
  times VDDD, 0.35 to 0.46 V.
- None of the bias's ports lies inside its loop, so a metal resistor joins the chain's output to
  the OTA input for the stability testbench, as in the column buffer.
- The startup testbench first judged its nodes up to 300 us. A 600 us run at ss_cold_hv found
  the selected pixel's anti-alias node leave its 5 mV tolerance at 490 us, from the selection
  kick below plus the slow drift of the high-pass tail (about +0.9 mV at 590 us, +2 mV at 3 ms
  in a pixel deck). The window is 600 us.
- The MIM capacitor from SEL that returned the row follower's gate charge left the selected
  pixel's anti-alias node up to +4 mV off its level at ss_cold_hv, which held ready at 594 us
  there. The follower takes an almost fixed 4.0 to 4.4 fC at every corner, but the capacitor's
  charge followed VDDD and the 30 % spread of a 1 um MIM between the cap corners. An NMOS dummy
  (W=0.9, L=1) with its gate on the node and its source and drain on SEL now returns it, because
  its channel goes away when SEL rises. This leaves -1.2 to +0.4 mV at selection over the
  corners and crossings (pixel deck), and ready at 177 us at ss_cold_hv (startup).
- At deselection the dummy takes its charge back at once, while the follower's charge comes
  back only as its source floats up, so the node dips by about 1 mV for the first microsecond
  of the next slot. The dummy is sized to balance this dip against the under-compensation at
  ss_hot.
- After FAST the anti-alias nodes still drift with the high-pass tail. In the startup runs every
  corner but ss_cold_hv is flat from 300 us on, within 2.3 mV of its final value, and at
  ss_cold_hv the mean offset creeps from +0.29 mV at 300 us to +0.96 mV at 590 us. Runs of 5 ms
  (pixel decks, outside CI) put the peak of this drift at about 1.5 mV, 1 to 1.5 ms after FAST.
- The VDDP error at the end of FAST read 65 to 203 uV, against 33 uV before, from a 0.3 us
  glitch of up to 0.84 mV when VPR steps back. It is now the mean over the clock before the
  edge.
- The schematic column missed the start-up at ss_cold_hv with the PMOS reset switch on INV1's
  input: every anti-alias node sat 8.7 to 9.5 mV above its operating point from 450 to 599 us
  (``signoff sim signoff/crossings.toml startup --corner ss_cold_hv --schematic``, ready not
  reached in 600 us). The pixel deck below gives +9.8 mV at 599 us with this switch and
  +10.8 mV with the NMOS switch and balance device before it. The cause is the charge that the
  pseudo-resistors' channels release when VPR returns from its fast level, which we traced in a
  pixel deck (the leakage testbench's column of one pixel with the schematic pixel, 0 V sources
  on every terminal at X, Y, Z and OUT, and charge injected into each node to find its weight
  at AA).

  By the end of FAST, X, Y, Z and OUT are within 0.04 mV of their operating point, so the end of
  PRST and the start of FAST leave under 0.2 mV. The anti-alias node is still 7 mV high there,
  but that is the follower settling from the boost, and it is gone by 300 us. Each selection
  moves the node by +0.6 mV during its slot and about -0.9 mV just after it, and OUT by under
  0.02 mV, so it leaves nothing behind. What stays is charge on INV1's and INV2's inputs from
  FAST's end (pixel deck, ss_cold_hv, AA at 450 us):

  .. list-table::
     :header-rows: 1

     * - node
       - device
       - when
       - charge (fC)
       - at AA (mV)
     * - X
       - PR1, at once
       - FAST's end
       - +0.105
       - +13.9
     * - X
       - PR1, through its middle node
       - 141 to 450 us
       - +0.026
       - +3.4
     * - Z
       - PR2, at once
       - FAST's end
       - +0.103
       - -5.4
     * - Z
       - PR2, through its middle node
       - 141 to 450 us
       - +0.065
       - -3.4
     * - X, Z
       - reset switches, PRs
       - PRST's end, FAST's start
       - settled within FAST
       - under 0.2

  A charge on X weighs +132 mV/fC at AA and one on Z -52 mV/fC (0.1 fC injected at 300 us, AA
  at 599 us). The four terms add to +8.5 mV against +10.1 mV in the deck. The creep over the
  200 us after FAST is the middle nodes sharing out their part of the channel charge, which
  they do equally to both ends.

- The channel charge grows steeply with the depth of the fast level, which is in moderate
  inversion. A lone first pseudo-resistor with X and Y held at 0.411 V (ss_cold_hv) gives X
  0.004 fC for a return of 0.3 V, 0.021 fC for 0.5 V and 0.111 fC for 0.65 V (0.134 fC once the
  middle node has shared out). The pump made the step VDDD times a ratio of capacitors, so the
  schematic pixel saw 0.52 to 0.54 V at 1.62 V and 0.59 to 0.66 V at 1.8 and 1.98 V. In the
  pixel deck every corner at 1.8 or 1.98 V then missed (AA at 599 us: tt +5.4, ff_hot +6.3,
  ff_hot_rhigh +6.7, ss_cold_hv +9.8 mV) and every corner at 1.62 V met (+2.3 to +3.0 mV).
  ss_cold_hv with the step cut to 0.53 V by a smaller XCB gave +3.0 mV, as ss_cold does.

- The return of VPR also kicks Y by +30 mV through PR1's wells (1.0 fC) and OUT through PR2's,
  which takes the anti-alias nodes up to 15 mV low about 10 us after FAST at 0 C. With the
  wells driven by ideal copies of Y and OUT (pixel deck only), the kick fell to 3 mV and the dip
  went away, but the error at 450 us stayed +9.8 mV. The kick sets the dip and the ready time
  at 0 C, and not the offset.

- The pump's bottom plate is now driven by an inverter on VDDP (XPUMP), so the step is a ratio
  of MIM capacitors times VDDP (0.81 V at code 8) and does not follow VDDD. XCB (16 um) and XCF
  (14 um square) give 0.442 to 0.454 V at every corner and crossing on the schematic, and
  0.39 V in the pixel deck with 145 fF on VPR for the drawn rail. The fast level's high-pass
  corner at X, read as the drop of X/E against the same deck with VPR at VPRL (.ac, VPR held
  by a source), is at least 30.9 kHz at 0.44 V and at least 22.2 kHz at 0.39 V, lowest at
  ss_cold. The step follows VDDP, about 7 % either way over trim codes 6 to 10.
- The inverter's PMOS is an lvt device with L=2, so the return takes about 1 us and VDDP dips by
  3.6 to 6.6 mV, and by more than 1 mV for at most 1.7 us. With W=0.84 and L=0.35 VDDP dipped
  by 26 mV (pixel deck, ss_cold_hv) and AA was the same. Because the switch closes at once
  while the pump is still returning, VPRL shares charge with VPR and the loop overshoots by
  about 7 mV at 0 C, so VPR is back within 5 mV 7 us after FAST ends there (1 us at the other
  corners).

  .. list-table::
     :header-rows: 1

     * - corner
       - ready (us)
       - AA, 450 to 599 us (mV)
       - VPR back (us)
     * - tt
       - 142.6
       - -1.9 to -1.5
       - 141.9
     * - ss_cold
       - 183.7
       - +0.4 to +0.7
       - 148.0
     * - ss_hot
       - 151.4
       - -0.5 to +0.7
       - 141.9
     * - ff_hot
       - 141.9
       - -1.4 to -1.2
       - 141.9
     * - ss_cold_hv
       - 183.7
       - +0.7 to +1.4
       - 148.0
     * - ss_cold_rlow
       - 183.7
       - +0.3 to +0.7
       - 147.3
     * - ff_hot_lv
       - 141.9
       - -1.7 to -1.4
       - 141.9
     * - ff_hot_rhigh
       - 150.0
       - -1.0 to -0.8
       - 141.9

  These are startup runs on the schematic pixel (whole column), made with
  ``signoff sim signoff/column.toml startup --corner tt,ss_cold --schematic -j 2``, the same
  with ``--corner ss_hot,ff_hot``, ``signoff sim signoff/crossings.toml startup --corner
  ss_cold_hv,ss_cold_rlow,ff_hot_lv --schematic -j 3`` and the same with ``--corner
  ff_hot_rhigh``. At 0 C ready is set by the last row's deselection dip on the tail of the
  kick above. The loop keeps 77.7 to 88.8 deg of phase margin at the four corners and 77.2 to
  88.8 deg at the crossings (``signoff sim signoff/column.toml stab_prbias --corner
  tt,ss_cold,ss_hot,ff_hot --schematic`` and the same on crossings.toml).
- On the drawn pixel with the new input (signoff's extraction), the pump on VDDP gave ready at
  150.0 (tt), 177.0 (ss_cold), 152.0 (ss_hot) and 150.0 us (ff_hot), and 177.0 (ss_cold_hv),
  148.7 (ff_hot_lv), 176.3 (ss_cold_rlow) and 150.0 us (ff_hot_rhigh), from ``signoff sim
  signoff/column.toml startup --corner C`` and the same on crossings.toml. At 0 C the
  anti-alias nodes were 5.7 to 7.4 mV off when FAST ended and within 5 mV from about 177 us on.

Settling and row memory
-----------------------

- At ff_hot the first settling testbench put 14.3 mV (18 dB) between two rows with the same
  input, flat through the AMP phase. The readout has no such memory: the same row read after a
  row of either sign differs by 0.19 mV (settle, scratch runs at ff_hot). The two rows' levels
  had been set 21.6 us apart while VPR was still returning from FAST, which put 2.2 mV between
  their anti-alias nodes. The testbench now compares the same row in two runs that differ only
  in the preceding row.
- The settling testbench read the array at the nominal sampling edge, before the switch opens,
  so it missed the charge that the switch leaves on the array (about 2 mV). It now reads the
  held sample a quarter clock after the edge and compares it with the reference run's.
- At ss_cold the array kept moving by about 3 mV/us through AMP in both runs, because the
  anti-alias follower slews slowly on rising steps. Against a fixed final value this read as
  1 mV of error at AMP + 5.4 us. The error is now the difference of the two runs at each
  instant.
- Levels set five slots before the read gave steps of only 1.22 to 1.45 V at the array against
  the 1.6 V full scale, because the anti-alias follower slews a rising level at about 2 mV/us.
  Each level is now set a frame before its row is read, which gives 1.44 V (ss_cold) to 1.56 V
  (tt).

Testbenches
-----------

- A whole-column transient with ``tran 10n`` ran for more than ten minutes. ngspice caps the
  time step at the print step when no maximum is given, so 10 ns forced 43,000 steps where the
  clock edges need far fewer. The benches print at 50 to 100 ns.
- The trim search took most of a mismatch sample's run with one operating point per row and
  trim code, 40 in a search. Each trim measurement now takes one operating point: every
  pixel's gain to its anti-alias node times the selected row's follower and buffer. In a
  mismatch sample at ss_cold (code 9) that moved the rows by up to 0.03 dB and their median by
  0.012 dB, against 0.19 dB a trim step. The chain's measurement at the corner still takes every
  row on its own.
- The first whole sign-off run would have taken well over an hour. Every operating point went
  through dynamic gmin stepping at gmin 1e-15, about 5 s each, and a trim search takes up to 48
  of them. KLU solves the same operating points in about a third of the time and the
  whole-column transients in 60 % of it, with the same results. It breaks .noise, so the one
  deck with a noise analysis keeps the default solver.
- Run from a folder whose path has capitals, every whole-column deck lost its sequencer:
  ngspice lower-cases the path in a d_cosim model's sim_args, Icarus could not open the file,
  and the run either hung or went on with every control at its bridge's undefined level. The
  compiled sequencer is now copied into each run folder and named by its bare lower-case file
  name, and the runner stops a run whose log says that an input file could not be opened or that
  the co-simulator's port counts do not match (tests/test_cosim.py runs a small d_cosim deck from
  such a folder).
- Three whole-column transients, one for each gain code, took about 95 of the 206 CPU-minutes
  of a sign-off run. One transient now reads all three codes, three frames each, with the gain
  pins moved between the last sample of a frame and the next auto-zero, from the first frame
  that opens after 200 us. It takes 7.4 minutes at tt.
- A DC sweep of the whole column for the buffer's input range took about 5 minutes at ss_cold,
  because every 10 mV point fell back to gmin stepping. The range is taken from a 10 ms ramp of
  COL up and back down, which gives the same range as a 30 ms ramp and agrees with the DC sweep
  to within one 10 mV step. A 1 ms ramp read the high end about 100 mV high at ss_cold, where a
  leakage-held node of the SC amplifier's capacitor select lags the ramp.
- The range was first taken from the mean of the ramp's two halves, which had to agree within
  0.5 mV inside it. Two mismatch samples of 30 at ss_cold stopped there: the halves differed by
  1.3 mV at the top of the range, and their own ranges ended at 1.28 and 1.10 V, because the
  leakage-held node above remembers the ramp's direction. The range is now the part that both
  halves share, 0.07 to 1.09 V at ss_cold, far above COL at about 0.40 V.
- The old range sweep stopped at 1.2 V, so at ss_cold_hv, ff_hot_lv and ff_hot_rhigh the high
  end it reported was the end of the sweep. The sweep now runs to the supply.
- The noise spectra were read from plots named by number. An added operating point moved the
  numbering and the read failed, so the deck now selects the spectrum relative to the analysis.

Crossed corners
---------------

Each block's shortest testbench was run at the four crossings of signoff/crossings.toml
(schematic). The chain ran once outside CI, before the row follower's dummy replaced its MIM
capacitor. The loops and the start-up are rows of the crossings configuration, and their
figures below are from the same clean run of ``make test`` as the README's, after it.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rlow
     - ff_hot_rhigh
   * - trim code (search in range)
     -
     - 9
     - 7
     - 9
     - 6
   * - untrimmed gain at code 8 (dB)
     -
     - 41.89
     - 42.35
     - 41.86
     - 42.39
   * - gain_1k (dB)
     - 39 to 45
     - 41.98
     - 41.29
     - 41.59
     - 41.24
   * - noise (uVrms)
     - 25
     - 13.10
     - 8.49
     - 13.59
     - 7.89
   * - droop at 5 kHz (dB)
     - -3
     - -1.79
     - -1.11
     - -1.21
     - -1.64
   * - upper corner (kHz, stretch)
     - 5 to 10
     - 6.73
     - 9.04
     - 8.35
     - 7.27
   * - high-pass corner (Hz)
     -
     - 5.2
     - 18.5
     - 6.9
     - 13.7
   * - column buffer range (V)
     -
     - 0.06 to 1.46
     - 0.18 to 1.41
     - 0.07 to 1.10
     - 0.14 to 1.78
   * - phase margin, column buffer (deg)
     - 45
     - 86.1
     - 70.2
     - 72.7
     - 83.8
   * - phase margin, SC amplifier (deg)
     - 45
     - 82.2
     - 77.8
     - 80.1
     - 81.0
   * - phase margin, regulator (deg)
     - 45
     - 69.2
     - 80.3
     - 65.4
     - 87.5
   * - phase margin, pseudo-resistor bias (deg)
     - 45
     - 79.6
     - 77.8
     - 77.2
     - 80.2
   * - start-up (us)
     - 200
     - 177.0
     - 141.3
     - 172.9
     - 150.0

- With the slow return of the first cut, VPR was not back within 400 us at ff_hot_lv and
  ff_hot_rhigh, and an anti-alias node missed 5 mV at ss_cold_hv. The return by charge and the
  fixed capacitor on VPR fixed the first two, and the row follower's dummy the third (see
  Start-up).
- ff_hot_lv has the smallest margin of COL to the buffer's low end: 0.380 - 0.032 - 0.18 =
  0.17 V.

Mismatch
--------

- The buffer's input range was taken from a separate colbuf instance in its own deck, so in a
  mismatch sample it had its own draw and not the column's. The column's own buffer is now
  swept in the measurement deck with every row deselected, and COL is driven through a resistor
  that stays at 1 TOhm in every other analysis. Every deck of a sample carries the same
  devices in the same order, and the chain testbench repeats the trim deck's operating point
  (27 C, 1.8 V, the chosen code) and stops if COLB - REFL differs by more than 20 uV. In the
  30 samples at ss_cold it differed by 0 uV, and by under 1 uV at the corners, where the trim
  decks use KLU and the noise deck the default solver.
- The sigma of COLB - REFL over the 30 samples at ss_cold is 3.31 mV against the 5 mV budget
  (DR7), from the clean run of ``make test``. Before the row follower's dummy was added, which
  changes every later device's draw, the same seeds gave 4.41 mV. Split over 12 of those samples
  in a scratch deck, the parts are INV2's level against the reference pixel (3.2 mV), the
  anti-alias follower (2.8 mV), the row follower and the two line sinks (2.5 mV) and the column
  buffer (1.3 mV), which partly cancel. The margin is thin: a sigma from 30 values is known to
  about 13 %, and the two draws differ by more than that.
- Over the later changes, which moved the netlist or the trim code of every sample, the chain's
  sigma read 4.73 mV (drawn pixel), 4.63 mV (new input, signoff's extraction), 4.85 mV (the
  pixel's own extraction, CF 2.3 um) and 5.55 mV (CF 2.39 um, clean run of ``make test``), and the model
  testbench's own deck gave 4.54 mV on the last (``signoff sim signoff/column.toml model
  --corner ss_cold --samples 30 -j 7``). Pooled, these put the design's sigma near 4.8 mV, so the
  budget holds only in some draws. In the model's split of the last 30 samples the row pixel
  against the reference pixel gives INV2's level 3.8 mV, the anti-alias follower 2.9 mV and the
  row follower with the sinks 3.5 mV, and the column buffer adds 1.7 mV. The two followers'
  parts are anti-correlated (-0.55) and the sum is 4.5 mV. No change outside the pixel reaches
  the budget with margin: a column buffer with no offset at all would take 0.1 mV off these
  samples. The row follower (W=4 L=1) and the anti-alias follower's current sources (W=1 L=4)
  would need about four times their area, which is a redraw of the pixel. The row stays on the
  pending list with its figure until then.

Layout
------

The pixel is drawn in Magic from the kit's device generators, 32 um x 32 um. Cin (30 x 18.09 um)
lies over the first stage and the stimulus gate, Clp (22.74 x 10.75 um) over the followers, and
C2 and CF over the west column. The twelve rails run on metal2 down the east side, SEL leaves on
metal1 and E on Cin's metal3 contact strip. X, Z and AA are top plates, so their bottom plates
(E, Y and OUT, VSS) shield them from the wiring below. The strip stacks four pixels at the pitch
between two dummy end cells, which copy the devices at a pixel's top and bottom edges with every
terminal on one rail, so that INV1 and the pseudo-resistors of the outer pixels see the same
neighbours as the inner ones. Cin and Clp were reshaped to rectangles of the same capacitance
(within 0.02 %) to fit the pitch.

The figures below are from the extracted pixel at tt (chain, startup) or the extracted strip
(strip), unless a corner is named.

- Cin's top plate (X) faced Clp's top plate (AA) across 1.5 um, in its own pixel and across the
  boundary with the pixel above: 0.88 and 0.93 fF. AA carries the pixel's gain in phase with X,
  so the first raised the gain by about 1.1 dB through positive feedback, and the second gave
  about -18 dB of crosstalk between neighbouring rows. In the strip, with every electrode driven
  together, the top pixel read 41.54 dB and the other three 42.65 dB. Metal4 VSS shields between
  the plates, tied to Clp's bottom-plate strip, took both couplings below 0.05 fF, and the four
  pixels now agree within 0.01 dB.
- With the shields the gain at code 8 fell from 42.09 dB (schematic) to 40.65 dB, and the trim
  reached code 15 at tt. The drawn wiring adds 2.07 fF from OUT and 0.66 fF from AA into Z, on
  top of CF's 16.4 fF. CF is now drawn 2.45 um square instead of 2.68 um: 41.83 dB at code 8,
  trim code 9 and 42.02 dB after trim.
- The start-up missed (an anti-alias node still 5.6 mV off at 600 us). The VPR rail adds 16 fF a
  pixel, mostly to the VSS and E plates above it, so VPR carried 145 fF of wiring over nine
  pixels against the 50 fF estimated. The pump capacitor's step fell from 0.46 to 0.29 V, the
  pseudo-resistors stayed too weak during FAST to bring X and Y together (3.1 mV apart when it
  ended), and that error then decays over tens of ms. XCB from 6.8 to 7.7 um square restored
  the step at tt (ready at 147.3 us). The pump's size was then tried at 7.7, 8.2 and 8.8 um
  square once the junctions and the gate wiring below were fixed (table). It is 8.2 um, for
  steps of 0.38 to 0.47 V over the corners.
- At 70 C the anti-alias nodes drifted by 8 to 9 mV over the 600 us window (ss_hot, ff_hot). In
  the operating point INV1 sat 67 mV off its trip point (chain's inv1_out_minus_in_mv), against
  0.2 mV on the schematic: the junction leakage on X no longer balanced, and after FAST Y creeps
  towards the new balance over ms and drags the second stage with it. The cause is the
  extraction. For a transistor whose source and drain share a node, Magic's ext2spice (without
  -d) writes the diffusion area of the whole node on one terminal while the node's other devices
  keep their own, so the balance junction and the reset dummy count twice (p+ 1.03 against
  0.64 um2 drawn, n+ 0.61 against 0.37 um2 with the balance junction at 0.9 um). With -d each
  terminal gets its own share. On that extraction X sat 24 mV off at ss_hot, because the drawn
  junction perimeters differ from the schematic's formulas; a balance junction of 0.9 um
  instead of 1.05 um brings it within 1 mV at ss_hot and ff_hot. The start-up at 70 C stayed
  open on signoff's extraction until the reset moved into the output well (Input reset in the
  output well).
- With the junctions balanced, ss_hot was still 4.9 mV off over the window and was ready only at
  487 us. The VPR step at the end of FAST puts charge into X through the drawn wiring, 0.05 fF
  directly and 0.13 fF into the first pseudo-resistor's middle node, which shares it with X over
  ms. The two gates are now joined 0.6 um above their contacts instead of beside the middle
  node (0.09 fF), and ss_hot is ready at 152 us.
- At 0 C the anti-alias nodes settle 3.4 to 5.1 mV above their operating point from 300 us on,
  whatever the pump's size, and ss_cold_hv (crossings) misses by about 0.1 mV. During FAST they
  sit 11 mV above it, the return takes them 3 to 7 mV below it, and they then creep back up over
  200 us. The pump's step moves this by less than 1 mV:

  .. list-table::
     :header-rows: 1

     * - XCB (um square)
       - ss_cold ready (us)
       - ss_cold_hv ready (us)
       - ss_cold_hv at 450 us (mV)
       - ss_hot, distributed junctions (us)
     * - 7.7
       - 166.2
       - 594.5
       - +4.6
       - 152.0
     * - 8.2
       - 176.3
       - 600 (not settled)
       - +5.1
       - 152.0
     * - 8.8
       - 179.7
       - 600 (not settled)
       - +6.3
       - 152.0

  Each was one startup run at that corner on the extracted pixel. The start-up at ss_cold_hv
  stays open on the extracted pixel with these three attempts. Start-up gives the cause, the
  pseudo-resistors' channel charge at a fast level that followed VDDD, and the fix.
- VPR couples 0.0496 fF into X and 0.028 fF into Z, just under the 0.05 fF that the start-up
  rework allows for each. Most of the first is the first pseudo-resistor's own gate beside its X
  contact, so the start-up at every corner is the figure that counts.
- Magic counts the metal3 to metal4 overlap inside every MIM capacitor as wiring capacitance
  beside the capacitor itself (a lone 20 x 20 um MIM: 35.8 fF beside about 800 fF). The top plate
  lies between the two metals, so this part is counted twice. We simulate the extraction as it
  is, which puts about 4.5 % more on each MIM, and the trim takes up the difference.
- INV2's devices are each drawn as one finger of the schematic's total width. LVS compares W and
  L, and the extraction carries the drawn junctions.

Model
-----

The model (pappixelcolumn/model.py) gives the gain from E to COLB as the product of six stage
gains. Each stage is the nodal equation of its own nodes, and a coupling from a later node is
counted through that node's gain, so the chain is solved from COLB back to E. The parameters
are figures of the blocks at the corner and never constants fitted to the chain. The model
testbench (benches/model.py) simulates the blocks, fills the parameters, and compares the model
with the transistor chain at the chain's own production trim code.

We write s = j 2 pi f, c_a for the whole capacitance on node a, c_ab for the charge that node b
moves on node a per volt, and G for a stage's gain:

- Row follower: with line = g_sw / (g_sw + gm_sw + g_col), G_row = line gm / (gm + gmb + gds +
  line g_col). The select switch carries the follower's current with its source on COL, so
  besides its channel conductance g_sw its own gm and gmb (gm_sw) act when COL moves.
- Anti-alias follower: G_aa = (gm + s c_aa,out) / (gm + gds + g_load + s (c_aa - c_aa,s G_row)).
  Its body sits on its own source, so gmb drops out. Clp is in c_aa, and the row follower's
  gate-to-source part c_aa,s is bootstrapped.
- Pseudo-resistor from a to b with its middle node m eliminated: with A = g_a + s c_ma, B = g_b +
  s c_mb and D = g_a + g_b + s c_m, it sets y_aa = g_a - (g_a + s c_am) A/D at a and y_ab = (g_a +
  s c_am) B/D across, and the same from b's side. The middle node's junctions face the wells on
  Y (or OUT), so it follows that node, and its wiring to X (or Z) acts through the stage's gain.
- C2/CF stage: G2 = -(Y_zy / Y_zo) (1 - feedthrough) / (1 + 1/T), with Y_zy = s c_zy, Y_zo =
  y_zo,pr + s (c_z,out + c_z,aa G_aa) and the loop gain T = (gm2 - Y_oz) Y_zo / (Y_zz Y_oo). The
  wiring from AA into Z acts through G_aa, so it adds to CF there.
- INV1: G1 = (s c_yx + y_yx,pr - gm1) / (gds1 + y_yy,pr + s c_y - s (c_yz v_z/v_y + c_y,out G2 +
  c_y,aa G2 G_aa)), with gm and gds of the NMOS and PMOS summed.
- Cin divider: v_x/v_e = s c_in / (s c_x + y_xx,pr - (s c_xy + y_xy,pr) G1 - s (c_xz v_z + c_x,out
  v_out + c_x,aa v_aa)/v_x). The Miller part of INV1's Cgd and the wiring from Y is c_xy G1.
- Column buffer: its small-signal slope at the level of COL.

The parameters come from four decks at the corner's temperature and supply (and at 27 C and
1.8 V for the production condition):

.. list-table::
   :header-rows: 1

   * - parameter
     - from
   * - VDDP, VPR, PBA, NB at the code
     - preg, prbias and bias blocks, first unloaded, then loaded with the pixels' VDDP current
   * - pixels' VDDP current
     - one row pixel and the reference pixel on ideal lines, scaled to nine pixels
   * - gm, gds, gmb of each device
     - BSIM4 operating point of the extracted pixel (``@m...[gm]``)
   * - c_a and c_ab
     - net capacitance matrix of the extracted pixel: each transistor's BSIM4 intrinsic,
       overlap and junction capacitances, the MIM capacitors' values and the extracted wiring
   * - pseudo-resistors
     - gds of each of their two devices, and the capacitance matrix at their middle nodes
   * - g_load of the anti-alias follower
     - output conductance of its two cascoded PMOS sources
   * - g_col
     - gds of the colline sink
   * - buffer slope
     - .ac at 1 Hz of the colbuf block, driven in series with its input at the COL level

In the pixel deck each row pixel is selected onto a column line of its own, with its own
colline block and colbuf, and the reference pixel sits on the first line's REFL. One operating
point and one .ac then serve every row at a code. In the column the rows share one line, sink
and buffer, so under mismatch each row here has its own draw of them, and the deselected rows'
switches are missing from each line. Each device is found in the extraction by
its connections (INV1's NMOS is the nfet_01v8_lvt with its gate on xamp_x between xamp_y and
VSS), and a missing or doubled device stops the testbench.

The offset of COLB - REFL is the sum of the pixel's output level against the reference pixel's,
the two anti-alias followers' shifts, the two row followers' shifts and the buffer's own offset.
The input-referred noise divides each source's noise density at COLB by the model's gain and
integrates it from 300 Hz to 5 kHz. INV1 and the pseudo-resistors are read from the pixel deck's
.noise by device, the rest of the pixel deck is INV2 to the column buffer, and VDDP, VPR, PBA and
NB are the supply blocks' noise densities times their transfer to COLB. The last four are taken
as independent, although VPR follows part of VDDP's noise through the prbias replica. Noise and
offset are printed for reading only.

Figures from ``signoff sim signoff/column.toml model --corner C --samples 0 -j 1``, each on the
extracted pixel, against the transistor chain's rows at the same code. The chain's noise is the
chain testbench's .noise from the README's results. The CPU time is the whole signoff run's,
trim and chain included, of which the trim takes about half. These runs shared the machine with
other work; earlier runs of the same testbench took 53 to 66 s.

.. list-table::
   :header-rows: 1

   * - corner
     - trim code
     - model (dB)
     - transistors, 8 rows (dB)
     - gain_err_db, worst row
     - model noise (uVrms)
     - chain noise (uVrms)
     - CPU (s)
   * - tt
     - 9
     - 42.020
     - 42.018 to 42.020
     - 0.001
     - 8.54
     - 8.53
     - 82
   * - ss_cold
     - 10
     - 41.560
     - 41.557 to 41.559
     - 0.003
     - 12.06
     - 12.05
     - 74
   * - ss_hot
     - 10
     - 42.420
     - 42.419 to 42.420
     - 0.001
     - 9.26
     - 9.25
     - 79
   * - ff_hot
     - 8
     - 42.044
     - 42.020 to 42.021
     - 0.023
     - 8.60
     - 8.57
     - 73

Every stage agrees with the chain's node voltages within 0.01 dB, except INV1 at ff_hot (38.815
against 38.786 dB). The chain drives every electrode at once, as the production trim does, and
at ff_hot the pixels' supply currents then move VDDP by 4.8 mV per volt at E through the
regulator's output impedance, against 0.3 mV at tt. With only row 0's electrode driven, the
chain's INV1 reads 38.811 dB there and row 0's gain 42.041 dB, 0.002 dB from the model. The
model's supply lines are ideal at AC.

At tt the noise is INV1 7.07, VDDP 4.76, INV2 to the buffer 0.46, bias lines 0.34 and the
pseudo-resistors 0.02 uVrms. The modelled offset of a nominal row is 5 to 21 uV, against 4 to
21 uV in the chain (row 0).

The chain's gains in this testbench come from one operating point with row 0 selected and every
electrode driven, as in the production trim: each row's own pixel gain to AA times row 0's
follower and the buffer. Without mismatch the rows' followers are one circuit, and eight
operating points of the whole column would cost about 75 s a corner.

Under mismatch (SIGNOFF_SEED set) the testbench skips the chain. It runs every row and code at
both conditions, sweeps a column buffer's input at the corner for its input range (slope within
1 % of one), picks its own trim code from the median of the production gains, prints the block
figures that it used, and writes them to blocks.json. The file is one JSON object with format
(``pappixelcolumn block figures 1``), corner, sample, units (name to unit), records, a list of
flat objects that hold condition (production or corner), row, code and every field of
PixelBlocks in S, F and V, and column, which holds buffer_low_v and buffer_high_v.
``model.load`` and ``model.load_column`` read it back and refuse a missing, doubled,
non-numeric or non-finite figure.

Full-array yield
~~~~~~~~~~~~~~~~

``make array-yield`` runs the model testbench at ss_cold over the 30 fixed-seed mismatch samples
of the sign-off (``signoff sim signoff/column.toml model --corner ss_cold --samples 30``) and then
benches/array_yield.py on their block figures. The spread is split in two. A column deviation is
a sample's mean over its eight rows less the mean over the samples, and carries the regulator,
the buffer, the reference pixel and what the rows share. A pixel deviation is a row less its own
sample's mean. Each drawn column sums the 30 column deviations and each drawn pixel the 240 pixel
deviations, weighted by standard normal numbers, so every figure, code and condition of a draw
keeps the covariance of the samples. The draw is Gaussian, so its tails are the samples'
covariance extended, not simulated. The model (numba) then gives every drawn pixel's gain at
every code at 27 C and 1.8 V and at ss_cold, the production search trims each column on the
median of its eight rows, and each pixel is judged at its column's code: gain within 37 to 47
dB, and COL inside the buffer's input range less the in-band full scale (32 mV) at each end.

Results of one run of ``make array-yield`` (model, on the block figures of the extracted pixel,
seed 1, 30 samples, about 70 CPU-minutes for the samples and a few seconds for the draw):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - pixels drawn (2500 columns of eight)
     - 20,000
   * - share within 37 to 47 dB
     - 1.000
   * - share with COL inside the buffer's range
     - 1.000
   * - columns with every pixel inside both
     - 1.000
   * - lowest and highest gain at ss_cold
     - 41.25 and 41.78 dB
   * - columns trimmed to code 9 and 10
     - 87 and 2413

In the 30 samples themselves the model's gain at ss_cold spread from 41.36 to 41.71 dB (sigma
0.06 dB), its COLB - REFL offset had a sigma of 4.56 mV (the chain's offset_sigma row reads 4.73
mV), and the buffer's upper limit ran from 1.09 to 1.32 V against COL near 0.39 V. The gain
window and the COL range are far from binding at ss_cold, and the yield holds no pixel outside
either. The scamp's output swing is not judged here.

Planted fault
~~~~~~~~~~~~~

The circuit fault inv1_length_halved (signoff/column.toml) halves both of INV1's channel lengths
in the schematic and in the layout. On a patched copy the model testbench at tt read the model at
37.239 dB and the chain at 37.244 to 37.246 dB (code 15, the top of the range), against 42.020 dB
at code 9 without the fault. The model's INV1 stage fell from 38.35 to 32.75 dB, because it takes
INV1's gm and gds from the extracted pixel's operating point, and gain_1k fails.

Failures met while building the model:

- The Cin divider read -3.5 dB against -1.6 dB in the block's .ac. BSIM4 reports its intrinsic
  capacitances in the frame of the conducting direction, and its vds with the PMOS sign folded
  in. The first cut took a PMOS as reversed when that vds was positive, which put INV1 PMOS's
  gate-to-source capacitance (4.9 fF) where its gate-to-drain part belongs. Both types are now
  reversed when the reported vds is negative, which was checked against the AC currents of a
  single reversed NMOS.
- The row follower read -1.61 dB against -1.75 dB. The select switch passes the follower's
  current with 9 mV across it, and its gm and gmb (14.6 uS against 0.9 mS of channel) took 1.7 %
  off the line. The equation now carries them.
- At ff_hot the model read 0.068 dB high. The regulator had run unloaded, and the pixels draw
  6.6 uA from VDDP there against 1.3 uA at tt, which put VDDP 3.7 mV high. The regulator now runs
  again with the pixels' current.
- The Cin divider and the C2/CF stage read about 0.01 dB high at every corner, together 0.02
  to 0.03 dB. Each pseudo-resistor was one conductance between its ends, which left its middle
  node at AC ground. That node's junctions face the wells on Y, so it follows Y at 0.72 (tt), and
  its 0.027 fF of wiring to X acts as about 1.7 fF of Miller capacitance there, 0.012 dB of the
  divider. The same holds for the second pseudo-resistor at Z. The middle nodes are now part of
  the pseudo-resistor's equation, and the model is within 0.003 dB of the chain at tt, ss_cold
  and ss_hot.
- A mismatch run took 12.5 minutes. Reading 500 device figures by print cost 1.2 s a row in a
  deck of nine pixels, against 0.9 s for its operating point, and every row needed its own
  operating point on the shared line. The figures are now kept with save and written as one raw
  file, and each row has its own line, so one operating point serves all rows.

Noise as sampled
~~~~~~~~~~~~~~~~

The ADC reads each row once a frame, at fs = 11.6 kHz, behind the anti-alias pole at 6.4 to
8.6 kHz, so the chain's noise above fs/2 = 5.8 kHz folds into the band. The noise row of the
specification integrates .noise at COLB and is kept as it is. Beside it the model testbench
prints an estimate of the input-referred noise as the ADC samples it, at each gain code. The
estimate gates nothing.

The folded part comes from the model's spectrum: the block noise densities at COLB, summed by source as
for the in-band figure, and the density at REFL from the same pixel deck. With S(f) the one-sided
density, the sampled density from 0 to fs/2 is::

    S_sampled(f) = sum over k of S(|f + k fs|)

over every alias up to the frequency where the model's gain has fallen 40 dB below its 1 kHz
value. Each frequency of the band is referred to E through the model's gain there, and the result
is integrated from 300 Hz to 5 kHz. The block noise runs sweep 200 Hz to 10 MHz for this (the last
point is 8.9 MHz), and the model stops with an error when the spectrum ends before the 40 dB
point. The anti-alias follower levels off 27 to 29 dB down through its feed-forward from OUT to
AA, so INV1's own pole sets the rest, and the 40 dB point moves from 125 kHz at ss_cold to 1.7 MHz
at ff_hot.

Each half of the SC amplifier adds two sampling events:

- At AZ's falling edge the reset switch isolates the summing node VX, whose charge then keeps
  kT C_VX of variance. C_VX is every MIM capacitor on VX. The units that the gain code leaves out
  are switched to VSS and stay on VX, so C_VX is four units and CF at every code. AMP moves the
  charge onto CF, and OUT carries kT C_VX / CF^2.
- At SMP's falling edge the ADC's 2 pF array on the output keeps kT / 2 pF.

The halves are independent, and OUTP - OUTN = G (COLB - REFL) with G = 2, 4 and 8 at 6, 12 and
18 dB. Each sample is a new draw, so this noise is white in the sampled sequence and spreads
evenly from 0 to fs/2. The band holds (5000 - 300) / 5800 = 0.81 of its power. It is referred to
E through G and the model's 1 kHz gain. The testbench reads the capacitors' values from an
operating point of the scamp block at the corner and takes kT at the corner's temperature. The
total at each code adds the two folded parts and the kT/C part in quadrature.

The estimate leaves out:

- The mean of two samples. OUTP - OUTN holds COLB at AZ's falling edge (P half) and at SMP's
  falling edge (N half), 9 clock periods or 6.06 us apart, and REFL likewise. This weights S(f)
  by cos^2(pi f 6.06 us) before the fold. The weight is at most one, so the plain fold errs high.
  On the saved spectra of the runs below, computed outside the testbench, the weight takes 1.7 %
  (ss_cold) to 4.8 % (ff_hot) off the folded part at COLB, from 11.51 to 11.03 uVrms at tt.
- Aliases above the 40 dB point. The density at COLB levels off at 47 to 64 nV/sqrt(Hz) at
  8.9 MHz, and folding up to there adds 0.07 to 0.09 uVrms to the folded part (same spectra).
  The true cut is the input bandwidth of the SC amplifier and of the ADC, which is not modelled.
- The OTA's own thermal noise, which is sampled onto VX at AZ's falling edge and is present at
  OUT when SMP falls, the input switches' noise during AMP and the parasitic capacitance on VX
  (the pair's gate, the switches' junctions). These need a noise analysis of the SC amplifier in
  each phase, which the testbench does not make, so the kT/C part is a lower bound.
- The supply lines' noise at REFL. The reference pixel sits on the row's own VDDP, VPR, PBA and
  NB, so this part is correlated with the row's and cannot be added in quadrature, and the
  testbench has no transfer of the lines to REFL. The devices on REFL are in the figure.
- VCM's noise, which is common to both halves and drops out of OUTP - OUTN.

Figures from ``signoff sim signoff/column.toml model --corner C -j 1 --out build/noise_C`` for
each corner, two runs at a time, model on the extracted pixel. The chain's figure is the chain
testbench's .noise from the README's results. The CPU time is the user time of the whole call,
trim and chain included. Rerun alone at tt, the noise decks and the capacitor deck take 2.6 s,
as much as the noise decks took on the shorter sweep.

.. list-table::
   :header-rows: 1

   * - figure (uVrms unless named)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - chain, .noise at COLB, 300 Hz to 5 kHz
     - 8.53
     - 12.05
     - 9.25
     - 8.57
   * - model, .noise at COLB, 300 Hz to 5 kHz
     - 8.54
     - 12.06
     - 9.26
     - 8.60
   * - folded, COLB (folded_noise_uvrms)
     - 11.51
     - 15.24
     - 11.99
     - 11.29
   * - folded, REFL
     - 0.64
     - 0.58
     - 0.64
     - 0.78
   * - kT/C, 6 dB
     - 2.28
     - 2.15
     - 2.18
     - 2.61
   * - kT/C, 12 dB
     - 1.14
     - 1.07
     - 1.09
     - 1.31
   * - kT/C, 18 dB
     - 0.57
     - 0.54
     - 0.54
     - 0.65
   * - as sampled, 6 dB
     - 11.75
     - 15.40
     - 12.21
     - 11.61
   * - as sampled, 12 dB
     - 11.58
     - 15.29
     - 12.06
     - 11.39
   * - as sampled, 18 dB
     - 11.54
     - 15.26
     - 12.02
     - 11.33
   * - 40 dB point (kHz)
     - 429
     - 125
     - 386
     - 1689
   * - C_VX and CF of each half (fF)
     - 511.2, 102.2
     - 585.3, 117.1
     - 585.3, 117.1
     - 443.0, 88.6
   * - trim code
     - 9
     - 10
     - 10
     - 8
   * - CPU (s)
     - 56
     - 51
     - 44
     - 44

Folding raises the noise by 26 % (ss_cold) to 35 % (tt), and at the 6 dB code the kT/C part adds
another 0.15 to 0.30 uVrms in quadrature. Counting only the units in use and CF on VX would give
a kT/C part of 1.45 uVrms at 6 dB at tt, against 2.28.

Production tone measurement
---------------------------

The sign-off benches trim on the .ac gain at 1 kHz, while production reads a 1 kHz tone on STIM
from the sampled output. Before every measurement the tester sets STIM_EN, the stimulus level
and TRIM, pulses RST_N and waits 200 us, which covers PRST (one frame), FAST (four slots) and the
settling after them. The pulse is never left out, because an unchanged TRIM re-arms no reset
and a stimulus offset can leave the pixels saturated. The tone is then read for 12 frames (1.03 ms) at
the 18 dB gain code, 125 uV at STIM for the gain, about half of the in-band full scale at COL.

Each ADC sample is OUTP - OUTN held at the falling edge of SMP and labelled by ROW2..0. We fit
each row's samples by least squares with a cosine and a sine at the tone, an offset and a slope
for the slow recovery of the high-pass filters. A row's gain is the fitted amplitude divided by
the stimulus amplitude and by the nominal switched-capacitor gain (2, 4 or 8), and the
measurement is the median over the eight rows. The measurement stops on a missing or garbled
record, too few samples for the fit, a sample at the output limit of 1.6 V, a fit residual above
a tenth of the tone, and a tone more than 90 deg from the stimulus, because the chain is
non-inverting. For distortion the fit adds the second and third harmonics at their aliases, 1.6
and 3.4 kHz for a 5 kHz tone, since each row is sampled at 11.6 kHz.

The three make targets below are recorded runs outside CI. Each runs whole-column transients
with the sequencer at typical (tt, 27 C, 1.8 V, no mismatch), with the extracted pixel (each
terminal's own junctions, layout/extract.tcl) for all nine pixels and the schematic of the other
blocks. The .ac figures are the production trim's own measurement on the same netlist and
models.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - trim code, .ac search
     - 9
     - make tone-trim
   * - trim code, tone search (codes read: 8, 12, 10, 9)
     - 9
     - make tone-trim
   * - tone gain at codes 4, 8, 9, 10, 11, 12 (dB)
     - 41.09, 41.80, 41.98, 42.17, 42.36, 42.53
     - make tone-trim
   * - tone less .ac gain at the same codes (dB)
     - -0.040 to -0.048
     - make tone-trim
   * - TRIM 7 from reset: tone, .ac gain (dB)
     - 41.61, 41.65
     - make tone-step
   * - TRIM 8 on the pins without RST_N: tone, .ac gain (dB)
     - 41.86, 41.84
     - make tone-step
   * - PRST after the TRIM change
     - 86.2 us
     - make tone-step
   * - THD at 5 kHz, +-32 mV at COL (median of the rows, worst row)
     - -26.1 dB (4.97 %), 5.10 %
     - make tone-5k
   * - gain at 5 kHz: tone, .ac gain (dB)
     - 40.28, 40.59
     - make tone-5k
   * - 5 kHz tone at full scale against the .ac gain at 1 kHz (limit -3 dB)
     - -1.75 dB
     - make tone-5k

- The tone search chose the .ac search's code. At code 9 the tone reads 41.98 dB, just below
  the 42 dB target, where the .ac gain reads 42.03 dB, so the tone search ended its bisection at
  code 10 and kept code 9 as the nearer neighbour. The tone reads 0.04 to 0.05 dB below the .ac gain at every
  code, and its eight rows agree within 0.006 dB at each code read from reset.
- The tone is referred to STIM and the .ac gain to each electrode node. The STIM switch and the
  electrode's load take 0.06 to 0.08 dB at 1 kHz (row 0, make tone-step) and 0.19 dB at 5 kHz
  (make tone-5k), which accounts for part of each difference.
- On the TRIM change from 7 to 8 the sequencer held PRST for one frame, and the tone read
  within 0.2 dB of the .ac gain at both codes. After the change the rows spread from 41.83 dB
  (row 0) to 41.88 dB (row 7) and read 0.07 dB above code 8 from reset, so some of the change's
  recovery is still in the reading 259 us after it.
- At 5 kHz and the in-band full scale the distortion is almost all second harmonic, 4.8 to
  5.1 % in each row against 0.4 to 0.5 % of third (a fit of the same record). There is no
  limit on it in the specification. The gain at this level is 0.32 dB below the .ac gain at
  5 kHz, 0.19 dB of it at the STIM switch.
- A whole-column transient took 17 to 19 CPU-minutes a millisecond in these runs. The tone search reads
  at most five codes, so make tone-trim starts the codes that the search can ask for next ahead
  of it, up to three transients at once, and the search reads each code it needs from them. In
  the recorded run codes 4 and 11 were run ahead and not needed. Code 6 was started when code 4
  finished before code 8, and was stopped after 5 minutes to free its place for code 9.

The runs took, in CPU time (wall time): make tone-trim 142 minutes (54) for six transients of
1.30 ms, one stopped transient and the .ac searches, make tone-step 50 minutes (53) for one
transient of 2.59 ms, and make tone-5k 45 minutes (48) for one transient of 2.33 ms.

Leakage case
------------

INV1's input X is held at DC only by the first pseudo-resistor. Before the reset moved into the
output well (Input reset in the output well, below), its level at 70 C rested on the n+
junctions on X (the reset switch and its dummy, to VSS) cancelling the p+ junctions of the
balance device (to VDDP). The kit's junction saturation currents are the same at every process
corner, so no corner varies such a balance. The leakage testbench (signoff/column.toml, leakage)
scales the junctions instead. In each case every n+ junction of the pixel (the NMOS drains and
sources, to the substrate) or every p+ junction (the PMOS drains and sources, to their wells)
carries a third or three times the kit's current, one type at a time, and the kit's own case is
the reference.

- The junctions are found in the netlist in use, the flat extraction or the hierarchical
  schematic: every kit transistor's drain and source whose net is not its body's.
- An operating point without extra sources, at code 8 with PRST and FAST deasserted and the row
  selected, gives each junction's current (BSIM4 ibd and ibs) and voltage. It is taken once at
  27 C and 1.8 V for the trim, and once at the corner's temperature and supply for the rest.
  BSIM4 adds gmin times the junction voltage to ibd and ibs, and that part is taken out first.
- A current source of (factor - 1) times the kit's current is placed beside each junction of the
  type, from anode to cathode. It keeps its value at every trim code and through the start-up
  ramp. A junction with no voltage across it gets a source of practically zero.
- Each case then runs the production trim at 27 C and 1.8 V with its sources, the gain and INV1's
  offset at the corner at that code, and the start-up from the supply ramp at code 8, judged as
  the startup testbench judges it (VDDP within 1 %, the pixel's anti-alias node and VPR within
  5 mV, 600 us window).

The deck is a column of one pixel: the regulator, bias and pseudo-resistor bias, the column line
with its sink and the column buffer. PRST, PRSTB (also BOOSTB), FAST, FASTB, SEL0, PCH, STIM_EN
and the trim bits go through the kit's driver cells. In the start-up they are PWL edges at the
sequencer's clock edges as its RTL makes them, and FAST ends at 141.1 us as in the startup
testbench. The SC amplifier and the sequencer are left out. The other seven rows and the
reference pixel are stood in for by these loads, sized by an operating point at the corner:

.. list-table::
   :header-rows: 1

   * - line
     - stand-in
     - one pixel at tt (extracted)
   * - VPR, PBA
     - the extraction's wiring from the line to each net, to the column's net where the net is
       shared and to VSS where it is the pixel's own, plus the devices' capacitance on the line
       at the operating point, to their bodies; eight pixels
     - 20.3 fF on VPR (16.3 fF of wiring), 67.1 fF on PBA
   * - COL
     - the same for the seven rows; the reference pixel's share goes to REFL
     - 6.5 fF
   * - VDDP
     - eight copies of INV1 and of INV2 with input and output joined, which draw the trip-point
       current that the pixels' reset switches and pseudo-resistors hold them at
     -

The inverter copies keep the kit's leakage in every case. The stand-ins draw no signal current
from VDDP, and only the pixel's own electrode is driven at AC.

- The first cut put each line's load to VSS alone. VPR then came back from FAST with a 2 mV
  residual instead of the whole column's 15 mV, and the start-up at tt read 538.6 us, set by the
  anti-alias node, against 147.3 us, set by VPR. PRST falls and PRSTB rises at the edge that
  starts FAST, and the wiring from VPR to PRSTB and BOOSTB (1.64 fF a pixel) and to PRST
  (0.21 fF) then puts about 2.6 fC a pixel into VPR that the return does not take back. With
  every coupling to a shared line kept, VPR follows the whole column within 0.2 mV after FAST.

At factor 1 the deck gives the same figures as the whole column on the same netlist
(extracted pixel, schematic of the other blocks), from ``signoff sim signoff/column.toml leakage
--corner C``, ``signoff sim signoff/column.toml chain --corner C --samples 0 -j 1`` and ``signoff
sim signoff/column.toml startup --corner C``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, deck
     - tt, column
     - ss_hot, deck
     - ss_hot, column
   * - trim code
     - 9
     - 9
     - 10
     - 10
   * - gain_1k (dB, column: row 0)
     - 42.0208
     - 42.0195
     - 42.4218
     - 42.4201
   * - INV1 output less input (mV, column: rows 0 to 7)
     - 1.42
     - 1.41 to 1.42
     - -45.68
     - -45.68
   * - ready (us)
     - 147.33, set by VPR
     - 147.33, set by VPR
     - 600, not settled
     - 600, not settled
   * - anti-alias node at 590 us less its final value (mV, column: rows 0 to 7)
     - +4.33
     - +3.69 to +4.21
     - +5.92
     - +5.34 to +6.16

At ff_hot the deck reads 42.041 dB in the kit's case. The chain testbench reads 42.02 dB there
with every electrode driven, and 42.041 dB with only row 0's (Model), so the difference is the
other pixels' signal current on VDDP.

Results on the extracted pixel, from ``signoff sim signoff/column.toml leakage --corner C`` at
ss_hot, ff_hot and tt (the design before the new input):

.. list-table::
   :header-rows: 1

   * - case
     - corner
     - trim code
     - gain_1k (dB)
     - ready (us)
     - INV1 output less input (mV)
   * - kit
     - ss_hot
     - 10
     - 42.422
     - 600, not settled
     - -45.7
   * - n_plus x1/3
     - ss_hot
     - 10
     - 42.476
     - 600, not settled
     - -121.0
   * - n_plus x3
     - ss_hot
     - 10
     - 40.088
     - 600, not settled
     - +164.3
   * - p_plus x1/3
     - ss_hot
     - 10
     - 41.319
     - 600, not settled
     - +113.6
   * - p_plus x3
     - ss_hot
     - 9
     - 42.125
     - 600, not settled
     - -166.7
   * - kit
     - ff_hot
     - 8
     - 42.041
     - 600, not settled
     - -44.9
   * - n_plus x1/3
     - ff_hot
     - 8
     - 42.437
     - 600, not settled
     - -120.7
   * - n_plus x3
     - ff_hot
     - 9
     - 30.769
     - 600, not settled
     - +164.9
   * - p_plus x1/3
     - ff_hot
     - 9
     - 36.608
     - 600, not settled
     - +113.5
   * - p_plus x3
     - ff_hot
     - 8
     - 42.186
     - 600, not settled
     - -166.6
   * - kit
     - tt
     - 9
     - 42.021
     - 147.3
     - +1.4
   * - n_plus x1/3
     - tt
     - 9
     - 42.049
     - 529.2
     - -5.7
   * - n_plus x3
     - tt
     - 9
     - 41.949
     - 147.3
     - +18.0
   * - p_plus x1/3
     - tt
     - 9
     - 41.993
     - 147.3
     - +8.0
   * - p_plus x3
     - tt
     - 8
     - 41.922
     - 529.9
     - -22.5

- At 70 C no case is ready within the window, the kit's own included, because on signoff's
  extraction INV1 already sits 45 mV off its trip point (see the pending list) and the
  anti-alias node drifts past 5 mV after FAST. leak_startup misses at ss_hot and ff_hot.
- A third of the n+ leakage or three times the p+ leakage moves INV1's offset from -45 mV to
  about -120 and -167 mV, and the other two cases to about +114 and +165 mV. A positive offset
  costs gain: at ff_hot n_plus x3 reads 30.77 dB and p_plus x1/3 36.61 dB, so leak_gain misses
  there. At ss_hot the lowest case reads 40.09 dB.
- At tt the n+ junctions on X carry 4.9 fA against 396 fA at ss_hot (ibd and ibs at the
  sizing point, gmin's part included), yet n_plus x1/3 and p_plus x3 are ready only at 529 us.
  The anti-alias node settles about 4 mV above its operating point there, and INV1's offsets of
  -5.7 and -22.5 mV take it over 5 mV.
- On the schematic at ss_hot (``--schematic``) every case trims to code 0, the kit's reads
  41.07 dB with INV1 23.3 mV off and is ready at 141.9 us, and n_plus x3 reads 32.95 dB.

A corner of the testbench took 2.6 (tt) and 3.0 (ss_hot, ff_hot) CPU-minutes and about a minute
of wall time, with up to four ngspice runs at once. A start-up transient of the deck took 22 s
at ss_hot when it ran alone.

Input reset in the output well
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

INV1's input X now carries only gates, Cin's top plate and p+ diffusions inside the first
pseudo-resistor's n-well, which is tapped to INV1's output Y. The reset switch is a
pfet_01v8_lvt from X to Y with its gate on PRSTB and its body on Y. Its dummy is the same device
with its gate on PRST and its source and drain on X. The balance device is gone. X sits within
0.02 mV of Y at the operating point at every corner (chain's inv1_out_minus_in_mv), so no
junction on X has a voltage across it, and the bias no longer rests on two leakages cancelling.
The pixel keeps its ports. The reference pixel holds PRST at VDDD and PRSTB at VSS, which turns
its switch fully on.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - reset switch
     - pfet_01v8_lvt, W=0.42 L=0.35
     - the kit's smallest lvt PMOS, for the least channel and overlap charge, and lvt so that it
       turns on with its gate at VSS and X at 0.36 to 0.42 V
   * - dummy
     - pfet_01v8_lvt, W=0.42 L=0.35
     - the kit's lvt PMOS starts at L=0.35, so there is no half-size lvt dummy, and a standard-Vt
       dummy leaks into Y (below)
   * - CF
     - 2.3 um square (was 2.45), now 2.39 um (Extraction for sign-off)
     - puts the trim back at codes 9 and 10 after the junctions on Y cost 0.8 dB

The switch and the dummy sit left of the first pseudo-resistor in one n-well, which now runs from
the switch to the pseudo-resistor's tap. X runs on one metal1 strap from the switch's drain over
the dummy to the pseudo-resistor's X end, and drops to INV1's gates on the old metal1 track. The
two gates are contacted below the devices and drop on metal2 across that track to the PRSTB and
PRST tracks. The switch's source reaches Y on metal2. N3, N4 and the balance device are gone, and
the pseudo-resistor moved 2.9 um to the east.

Failures met on the way:

- With no dummy the switch leaves +0.83 mV on X at the end of PRST at ss_cold_hv (code 8) and
  +1.18 mV after TRIM moves from 8 to 4. FAST does not take all of the second away: X is still
  0.094 mV off when FAST ends, against 0.027 mV for the pixel before the change and 0.028 mV
  with the dummy, and the anti-alias node, about 200 times X through INV1 and C2/CF, then
  carries the difference for tens of ms at 0 C. The pixel keeps a dummy.
- A standard-Vt dummy (pfet_01v8, W=0.42 L=0.15) never turns on, but the kit's pfet_01v8 has
  about 30 times the lvt device's sidewall junction current. At 70 C each of its diffusions
  conducts 1.63 pS to the well at zero bias, against 0.30 pS for an lvt diffusion of the same
  size, and ss and ff alike (operating point of a lone device). A conductance from X to Y acts
  beside the pseudo-resistor and is multiplied by INV1's gain as the pseudo-resistor is, so the
  high-pass corner doubled: 36.5 Hz at ss_hot (code 10) and 40.4 Hz at ff_hot (code 8) on the
  schematic with wire loads estimated from the extraction before the change, against 17.4 and
  20.7 Hz with no dummy. Drawn, it read 57.2 and 59.7 Hz on signoff's extraction and 35.2 and
  38.9 Hz with each terminal's own junctions, over the 30 Hz budget. The dummy is lvt now
  (24.1 Hz at ff_hot on the same schematic).
- Every p+ diffusion on X inside Y's well adds its junction capacitance from X to Y, which
  INV1's gain multiplies like INV1's own Cgd. At tt and code 8 the gain from E to the anti-alias
  node fell by 0.87 dB on signoff's extraction, 0.71 dB of it from the dummy, whose terminal
  carries the node's whole diffusion in Magic's netlist. With each terminal's own junctions the
  same pixel read 0.32 dB higher. The trim went to code 15 at ss_hot, the end of its range. CF
  from 2.45 to 2.3 um brings the untrimmed gain at code 8 back to 41.83 dB at ss and 27 C
  (41.80 dB before the change) and the trim to codes 9 to 10.
- The step on X depends on the column around the pixel. The same schematic variant read +0.82
  and +1.23 mV after a change to code 4 at ss_cold_hv, once among schematic pixels and once among
  extracted ones. Every injection figure here comes from a column of extracted pixels.
- At ff_hot the high-pass corner is 32.3 Hz on signoff's extraction (chain), over the 30 Hz of
  the architecture's noise budget (which names ss_hot, 27.7 Hz). It depends on Magic's
  double-counted diffusion: the dummy's source is written with the whole X node's 0.487 um2 and
  5.68 um of p+ (each terminal's own is 0.122 um2 and 1.42 um). With each terminal's own
  junctions the same pixel reads 22.3 Hz at ff_hot and 19.0 Hz at ss_hot, against 30.2 and
  26.4 Hz on signoff's extraction (scratch whole-column deck, E to the anti-alias node, codes 9
  and 10). The noise row holds with it (8.81 uVrms at ff_hot).

Reset and trim change
^^^^^^^^^^^^^^^^^^^^^

A whole-column deck with the sequencer (kept outside the project) puts pixel variants in the
rows of one column and moves TRIM from 8 to 4 at 300 us after the supply ramp, which re-arms PRST
for a frame and FAST for four slots. Rows 0 and 1 hold the extracted pixel from before the change,
rows 2, 3, 6 and 7 this pixel as signoff extracts it, row 4 the same with each terminal's own
junctions, and row 5 this pixel without its dummy. The step is the change of X from 0.3 us before
PRST falls to 1 us after, and the anti-alias figure is its level 70 us after FAST ends, less the
pixel before the change, in the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_cold_rlow
     - ss_cold_hv
   * - X - Y at the end of PRST after power-up, code 8 (mV)
     - +0.007
     - -0.024
     - +0.002
   * - X - Y 10 us and 0.3 us before PRST ends after the change to code 4 (mV)
     - +0.20, +0.07
     - +0.11, +0.02
     - +0.19, +0.06
   * - same for the pixel before the change (mV)
     - 0.000, 0.000
     - 0.000, 0.000
     - 0.000, 0.000
   * - step on X at the end of PRST, code 8 (mV)
     - +0.12
     - +0.16
     - +0.21
   * - step on X at the end of PRST, code 4 (mV)
     - +0.17
     - +0.20
     - +0.43
   * - same for the pixel before the change, code 8 and 4 (mV)
     - +0.18, +0.20
     - +0.25, +0.27
     - +0.07, +0.24
   * - same without the dummy, code 8 and 4 (mV)
     - +0.32, +0.41
     - +0.32, +0.39
     - +0.83, +1.18
   * - X off its operating point when FAST ends, code 4 (mV)
     - +0.027
     - +0.010
     - +0.028
   * - same for the pixel before the change, without the dummy (mV)
     - +0.030, +0.073
     - +0.007, +0.044
     - +0.027, +0.094
   * - anti-alias node 70 us after FAST, code 4, less the pixel before the change (mV)
     - +0.84 to +0.86
     - +0.94 to +1.00
     - +1.23 to +1.31
   * - same without the dummy (mV)
     - +3.48
     - +0.50
     - +6.26

The switch closes the reset within PRST at every case. After power-up X - Y is within 0.03 mV at
the end of the frame. After the change to code 4, X follows INV1's trip point down through the
switch, which X - Y and X's slope put near 10 MOhm at 0 C and 0.36 V on X. X then trails Y by
0.1 to 0.2 mV over the frame's last 20 us and by 0.02 to 0.07 mV at its end, where the NMOS
switch before the change held them equal. X still moves by 0.06 to 0.18 mV in the frame's last
10 us, the same in every row, because INV1 with its input on its output settles slowly. FAST
takes X to within 0.03 mV of its operating point, as close as before the change. In absolute
terms every row's anti-alias node is 7 to 13 mV below its operating point 70 us after FAST, the
pixel before the change included, from the kick that VPR's return gives Y at the end of FAST,
which every row shares.

Results after the change
^^^^^^^^^^^^^^^^^^^^^^^^

All on signoff's own extraction of the pixel, one bench at one corner at a time. The leakage
testbench (``signoff sim signoff/column.toml leakage --corner C``), as the table in Leakage case:

.. list-table::
   :header-rows: 1

   * - case
     - corner
     - trim code
     - gain_1k (dB)
     - ready (us)
     - INV1 output less input (mV)
   * - kit
     - ss_hot
     - 10
     - 42.176
     - 148.7
     - -0.008
   * - n_plus x1/3
     - ss_hot
     - 10
     - 42.176
     - 148.7
     - -0.009
   * - n_plus x3
     - ss_hot
     - 10
     - 42.176
     - 148.7
     - -0.009
   * - p_plus x1/3
     - ss_hot
     - 10
     - 42.176
     - 148.7
     - -0.014
   * - p_plus x3
     - ss_hot
     - 10
     - 42.175
     - 148.7
     - +0.004
   * - kit
     - ff_hot
     - 9
     - 41.374
     - 148.0
     - -0.012
   * - n_plus x1/3
     - ff_hot
     - 9
     - 41.374
     - 148.0
     - -0.012
   * - n_plus x3
     - ff_hot
     - 9
     - 41.374
     - 148.0
     - -0.012
   * - p_plus x1/3
     - ff_hot
     - 9
     - 41.374
     - 148.0
     - -0.016
   * - p_plus x3
     - ff_hot
     - 9
     - 41.374
     - 148.0
     - +0.001
   * - kit
     - tt
     - 9
     - 41.939
     - 147.3
     - +0.004
   * - n_plus x1/3
     - tt
     - 9
     - 41.937
     - 147.3
     - +0.005
   * - n_plus x3
     - tt
     - 9
     - 41.937
     - 147.3
     - +0.005
   * - p_plus x1/3
     - tt
     - 9
     - 41.937
     - 147.3
     - +0.005
   * - p_plus x3
     - tt
     - 9
     - 41.939
     - 147.3
     - +0.005
   * - kit
     - ss_cold
     - 10
     - 41.615
     - 175.6
     - +0.016
   * - n_plus x1/3
     - ss_cold
     - 10
     - 41.615
     - 175.6
     - +0.015
   * - n_plus x3
     - ss_cold
     - 10
     - 41.615
     - 175.6
     - +0.016
   * - p_plus x1/3
     - ss_cold
     - 10
     - 41.614
     - 175.6
     - +0.015
   * - p_plus x3
     - ss_cold
     - 10
     - 41.615
     - 175.6
     - +0.016

Every case now trims to the same code and gain within 0.002 dB at each corner, INV1 sits within
0.02 mV of its trip point, and the start-up is set by VPR except at ss_cold, where the anti-alias
node sets it. leak_gain and
leak_startup are met at ss_hot and ff_hot.

The other testbenches that hold the pixel (``signoff sim signoff/column.toml BENCH --corner C``,
with ``--samples 0 -j 1`` for chain and model):

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - testbench
   * - trim code (before the change)
     -
     - 9 (9)
     - 10 (10)
     - 10 (10)
     - 9 (8)
     - chain
   * - gain_1k (dB)
     - 39 to 45
     - 41.94
     - 41.61
     - 42.17
     - 41.36
     - chain
   * - noise (uVrms)
     - 25
     - 8.52
     - 12.04
     - 9.25
     - 8.81
     - chain
   * - droop at 5 kHz (dB)
     - -3
     - -1.39
     - -1.95
     - -1.83
     - -1.21
     - chain
   * - upper corner (kHz)
     - 5 to 10
     - 8.00
     - 6.46
     - 6.81
     - 8.67
     - chain
   * - high-pass corner (Hz)
     -
     - 4.7
     - 3.3
     - 27.7
     - 32.3
     - chain
   * - INV1 output less input, rows 0 to 7 (mV)
     -
     - +0.004 to +0.005
     - +0.001 to +0.016
     - -0.006
     - -0.012
     - chain
   * - start-up (us)
     - 200
     - 147.3
     - 177.6
     - 152.0
     - 148.0
     - startup
   * - settling (us)
     - 5.4
     - 1.19
     - 1.24
     - 1.35
     - 1.01
     - settle
   * - model against transistors, worst row (dB)
     - 0.5
     - 0.004
     - 0.001
     - 0.002
     - 0.012
     - model
   * - model noise, and sampled at 6 dB (uVrms)
     -
     - 8.53, 11.78
     - 12.05, 15.44
     - 9.26, 12.25
     - 8.85, 11.97
     - model
   * - phase margin, regulator (deg)
     - 45
     - 68.7
     - 67.8
     - 66.8
     - 81.6
     - stab_preg
   * - phase margin, pseudo-resistor bias (deg)
     - 45
     - 78.7
     - 79.8
     - 79.3
     - 77.7
     - stab_prbias

The whole column at tt (``signoff sim signoff/column.toml column --corner tt``) read every row
correctly at every gain code (rows_ok 8), with 0.119 uW a pixel from VDDP and 90.5 uW for the
column from VDD.

The start-up at the crossings (``signoff sim signoff/crossings.toml startup --corner C``) was
ready at 185.0 us (ss_cold_hv), 147.3 us (ff_hot_lv), 174.3 us (ss_cold_rlow) and 150.0 us
(ff_hot_rhigh), so every start-up row is now met on signoff's own extraction and the stand-in
configuration with each terminal's own junctions is gone. At ss_cold_hv the anti-alias nodes
were 5.8 to 7.1 mV off when FAST ended and within 5 mV from 185 us on.

The mismatch run of the chain at ss_cold (``signoff sim signoff/column.toml chain --corner
ss_cold --samples 30 -j 3``) kept all 30 samples in range (trim_yield 30 of 30, codes 9 and 10,
gain 41.38 to 41.74 dB), and the sigma of COLB - REFL over the samples is 4.63 mV against the
5 mV budget (4.73 mV before the change).

Layout
^^^^^^

.. list-table::
   :header-rows: 1

   * - figure
     - after
     - before
     - from
   * - pixel
     - 32.0 um x 32.0 um
     - 32.0 um x 32.0 um
     - make layout
   * - extracted wiring, a pixel and the strip (fF)
     - 264.6, 1096.8
     - 263.8, 1093.6
     - strip (pex)
   * - VPR into X and into Z (fF)
     - 0.034, 0.028
     - 0.050, 0.028
     - extracted pixel
   * - PRSTB and PRST into X (fF)
     - 0.31, 0.19
     - 0.26, 0.016
     - extracted pixel
   * - X to Y wiring (fF)
     - 1.49
     - 1.43
     - extracted pixel
   * - VPR to PRSTB and to PRST (fF)
     - 1.58, 0.19
     - 1.58, 0.21
     - extracted pixel
   * - OUT and AA into Z (fF)
     - 1.85, 0.66
     - 1.94, 0.66
     - extracted pixel
   * - gain at 1 kHz after trim, each drawn pixel of the strip (dB)
     - 41.76 to 41.77 (tt), 41.61 (ss_cold), 41.87 to 41.88 (ss_hot), 41.21 to 41.22 (ff_hot)
     - 41.28 to 41.29 (tt), 40.58 to 40.59 (ss_cold), 41.27 to 41.28 (ss_hot), 41.44 to 41.45 (ff_hot)
     - strip

The switch's gate contact sits beside its drain on the X strap, and its metal2 drop crosses the
X track. The dummy's gate does the same for PRST. PRSTB rises as PRST falls, so the two
couplings leave a net 0.12 fF from PRSTB into X. The metal4 shields are as before.

The strip testbench missed its row at first. With the schematic pixel in rows 4 to 7 and the
reference, the trim picked codes 4, 1, 1 and 5 (tt, ss_cold, ss_hot, ff_hot) and the drawn pixels
read 38.17 dB at ss_cold, below 39 dB. The schematic pixel now reads about 2 dB above the drawn
one at a code (1.5 dB before the change), since the junctions on X, which INV1's gain now
multiplies, come in the schematic only with its formula areas and without wiring. The median
of the eight rows then sat well above the drawn pixels. The other rows now take the drawn
pixel's own extraction (layout/extract.tcl, each terminal's own junctions), which reads about
0.3 dB above signoff's, and the trim picks code 8 at every corner. The strip figures above are from
``signoff run signoff/strip.toml -j 3``, which passed whole (DRC, LVS, extraction, the strip row
and the planted via fault).

Extraction for sign-off
^^^^^^^^^^^^^^^^^^^^^^^

With the new input the start-up was met on signoff's own extraction at every corner and crossing
(above), but two figures still depended on Magic's double count. The dummy's source and drain
share X, so ext2spice without -d writes X's whole p+ area (0.487 um2 and 5.68 um) on one of its
terminals beside the switch's and the pseudo-resistor's own. At zero bias every p+ diffusion on X
is a conductance and a capacitance from X to Y, which INV1's gain multiplies. On signoff's
extraction the high-pass corner at ff_hot read 32.3 Hz, over the architecture's 30 Hz budget, and
the untrimmed gain about 0.3 dB less than with each terminal's own junctions.

Every configuration that holds the pixel (column, crossings and strip) therefore simulates the
extraction of layout/extract.tcl (ext2spice -d) through the pixel's extracted key, which signoff
checks against the schematic. The pixel cell labels its inner nets with the schematic's flat
names (xamp_x, xamp_y, xamp_z, out, aa, the pseudo-resistors' middle nodes and the followers'
inner nodes), because the testbenches probe them by name and ngspice takes no net name with a
slash. On that extraction ``signoff sim signoff/column.toml chain --corner ff_hot --samples 0 -j
1`` gave a high-pass corner of 22.8 Hz and 41.54 dB after trim (code 8), and ``signoff sim
signoff/column.toml startup --corner ss_cold`` and ``signoff sim signoff/crossings.toml startup
--corner ss_cold_hv`` were ready at 179.0 and 178.3 us.

- The first clean run of ``make test`` on this extraction failed at ss_cold. At ss and 27 C the
  gain rises by only about 0.08 dB a code near the target (41.82, 41.97, 42.05 and 42.14 dB at
  codes 4, 6, 7 and 8), so the 0.3 dB that the double count had taken away moved the trim from
  code 10 to code 6. At 0 C and 1.62 V code 6 leaves INV1 too little current: 5 kHz droop
  -4.27 dB (limit -3 dB), upper corner 4.06 kHz, noise 20.5 uVrms, and the column testbench
  read no row correctly. CF of 2.33, 2.36 and 2.39 um square trimmed to codes 8, 10 and 11 at ss
  (droop at ss_cold -2.55, -1.98 and -1.87 dB) and to 8, 9 and 10 at tt (``signoff sim
  signoff/column.toml chain --corner ss_cold,tt --samples 0 -j 2``). CF is 2.39 um, which puts
  the ss trim three codes above code 8, the lowest code run here that holds the droop at 0 C. With it the chain trimmed to
  code 11 at ss_hot and 10 at ff_hot (41.33 to 42.16 dB), the column at ss_cold read all eight
  rows, and ``signoff run signoff/strip.toml`` passed.
