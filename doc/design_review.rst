Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and who
worked concrete cases through it (headroom, range, stability and start-up at the worst corner,
the sequences, the run times). A second reading of the plan and the specification added cases
R1 to R4. Each finding that held is listed with its failing case, its severity, the fix and the
run that covers it. "Not yet covered" names the run that will. The figures in the failing cases
are the reviewers' hand estimates; nothing was simulated for DR1 to DR14 and R1 to R4, and the
review of the first cut's changes (C1 to C5) ran three small decks of its own. The review of the
first cut itself (FC1 to FC6) read one whole sign-off run's waveforms, and the review of the
start-up rework (P1 to P6) simulated the cases it names.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - With PRST low the reset NMOS is an off switch of 1e15 to 1e17 Ohm. The HPF corner falls to
       1e-4 Hz cold, junction leakage moves INV1 off its trip point hot, and gmin sets the bias
       in an operating point.
     - high
     - The NMOS is only the reset switch, with a half-size dummy. A separate pseudo-resistor of
       two series PMOS is biased from an INV1 replica (prbias), for an HPF corner of 0.3 to 30 Hz.
     - chain prints each row's HPF corner (hpf_hz); the INV1 offset print and a gmin of 1e-15 run
       are not yet covered
   * - DR2
     - Clp starts at 0 V and only the nA source charges it, about 0.5 ms against the 200 us
       start-up row.
     - high
     - A boost leg about 50 times stronger charges Clp while PRST is asserted.
     - startup (ready_us), final value from an operating point
   * - DR3
     - Opening the reset switch leaves about 0.4 mV on INV1's input, 60 mV at the pixel output,
       decaying over milliseconds.
     - high
     - FAST holds the pseudo-resistors at a fast level for four slots after PRST; the switch has a
       half-size dummy.
     - startup (anti-alias error when FAST ends)
   * - DR4
     - SMP, AMP and SEL switched on one edge; driver skew put several mV on OUTN, and AMP to
       sample was 5.388 us.
     - high
     - SMP falls at the falling edge of clock 15, half a clock before AMP and SEL change. AZ ends
       at the falling edge of clock 6 and AMP rises at the rising edge of clock 7.
     - settle (error at the sampling edge); the sequencer's self-checking bench is not yet built
   * - DR5
     - Benches trimmed again at every corner, while the product is trimmed once at 27 C.
     - high
     - Every bench trims at 27 C and 1.8 V with the corner's process and measures at the corner's
       temperature and supply.
     - chain and column (trim_code, gain_untrimmed_db)
   * - DR6
     - A trim step moves INV1's trip point while Cin holds its input, so the inverters saturate
       and the tone reads low. The AC search hides it.
     - high
     - The sequencer synchronises TRIM and asserts PRST, then FAST, after every change; the
       production measurement waits for them.
     - the sequencer re-arms PRST on a TRIM change (seen in the Icarus run); make tone-step, a
       recorded run outside CI
   * - DR7
     - COLB - REFL mismatch of 10 to 20 mV sigma, times four sigma and a gain of 8, fills the
       scamp swing.
     - medium
     - Mismatch budget of 5 mV sigma on COLB - REFL.
     - chain prints each row's offset (offset_mv) and holds its sigma over 30 samples at ss_cold
       (offset_sigma); the model's full-array yield (make array-yield) judges gain and COL range,
       not the scamp swing
   * - DR8
     - A 3 nA follower needs 1.65 pF of Clp, which does not fit a 25 um pixel.
     - medium
     - The follower runs at about 1 nA with about 0.55 pF, in a pixel of at most 32 um x 32 um.
     - the drawn pixel is 32 um x 32 um (make layout prints it); strip
   * - DR9
     - A tone measurement per trim step takes hours of whole-column transient per trim.
     - high
     - The benches trim on the AC gain at 1 kHz from STIM with SEL held; the tone path is a
       recorded make target.
     - chain, column; make tone-trim, a recorded run outside CI
   * - DR10
     - The nA follower slews at about 2 mV/us, short of a large 5 kHz signal.
     - medium
     - In-band full scale of +-32 mV at COL; the function ladder stays below it.
     - column (the ladder tops out at 32 mV at COL); make tone-5k, a recorded run outside CI
   * - DR11
     - A pseudo-resistor at a 100 Hz corner adds about 8 uV of noise in band.
     - medium
     - HPF corner at most 30 Hz at ss_hot; INV1 at least 30 dB.
     - chain (noise_uvrms with hpf_hz beside it)
   * - DR12
     - Boost and fast level ended together, leaving 26 % of the reset step and a slow anti-alias
       node, so ready was 184 us at best.
     - high
     - The boost is on while PRST is asserted; the fast level puts the HPF corner at 12 kHz or
       more, which leaves under 5 % after four slots.
     - startup (anti-alias error when FAST ends)
   * - DR13
     - An in-band filter on VREF leaves VDDP 23 % short when FAST ends.
     - medium
     - No filter on VREF; VDDP settles to 60 uV within PRST.
     - startup (VDDP error when FAST ends)
   * - DR14
     - The row follower's body effect gives 0.83 (-1.7 dB), not -0.7 dB.
     - medium
     - Budget -1.7 dB, 41.9 dB before trim at typical; in-band full scale +-32 mV at COL.
     - chain (gain_untrimmed_db)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The die is powered with TRIM at the first search code; a later DC shift of the stimulus
       saturates INV2, no TRIM change re-arms PRST, and the first tone measurement reads low and
       steers the search about 2 dB high.
     - high
     - The production measurement sets STIM_EN, the stimulus level and TRIM, then pulses RST_N
       and waits out PRST and FAST before every measurement.
     - the production tone measurement (tests/test_tone.py); make tone-trim, a recorded run
       outside CI
   * - R2
     - A start-up bench that takes a 1 ms run as final hides a pixel offset that decays with the
       HPF time constant, and reports ready far too early.
     - high
     - The final value comes only from an operating point with PRST and FAST deasserted.
     - startup
   * - R3
     - An ADC that tracks only while SMP is high (0.34 us) cannot take a full-scale step from the
       2 pF array holding the previous row.
     - high
     - SMP is asserted from AMP rising to the falling edge of clock 15, and the ADC tracks while
       it is high. The benches connect the 2 pF through an SMP switch, so it starts from the
       previous row's sample.
     - settle, column
   * - R4
     - Settling measured against the end of the same slot passes an error that COLB carries
       into the P half when AZ falls.
     - high
     - The final value is the same row's output, with the same input and sequence, when the
       preceding row is at the same level: a second run that differs only in that row.
     - settle (error of the two runs at AMP + 5.4 us and on the held sample)

Changes in the first cut
------------------------

The first cut changed the plan in eight places: a column precharge (PCH) in the gap between two
SEL signals, SMP asserted from AMP rising to the falling edge of clock 15, column and reference
sinks of about 8 uA with a MIM capacitor on REFL, a separate boost control for the reference
pixel, one VPR generator per column with a slow return after FAST, PRST held through reset,
AZ held in the AC testbenches, and the start-up and settling definitions of R2 and R4. One more
reviewer with no part in them worked cases through these changes and found the faults below.
It found none that it could show in the SMP timing, the sinks and REFL capacitor, the reset
sequence or the AC testbenches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The reference pixel, with its reset held and its boost tied off, is never boosted, so its
       Clp charges from 1 nA and REFL needs about 550 us.
     - high
     - The reference pixel's boost follows PRSTB like every pixel's; its reset stays held by its
       own tie.
     - startup (the reference pixel's anti-alias node is one of the probes)
   * - C2
     - An operating point taken at the default gmin of 1e-12 S sets INV1's input 130 mV off its
       trip point, so a final value from it is the simulator's.
     - high
     - Every command testbench runs with gmin at 1e-15 S. INV2 is AC-coupled, so INV1's residual
       offset there (2.18 mV from input to output at tt, chain) does not reach the anti-alias node.
       Each row's INV1 output minus input is printed.
     - chain (inv1_out_minus_in_mv); startup
   * - C3
     - A slow return of VPR bleeds off only about 15 % of the step coupled into INV1's input.
     - medium
     - Kept in the first cut, replaced since (FC1). In this pseudo-resistor, whose wells sit on
       INV1's output, an abrupt return from VSS left tens of mV at INV2's output in the pixel's
       development runs. The start-up testbench prints
       the anti-alias error when FAST ends and the time VPR takes to return (vpr_settled_us). The
       high-pass corner is high until then, so the function and settling testbenches read only
       frames after it.
     - startup (vpr_settled_us, anti-alias error when FAST ends)
   * - C4
     - The reason given for the precharge is wrong by a factor of 1000: a 2 uA sink slews a
       0.2 pF line at 10 V/us, so a downward row step settles in about 50 ns without it.
     - low
     - Not taken yet. The row follower's gate-charge compensation is tuned for a start from VSS,
       and the precharge and 8 uA sinks cost about 22 uW of the 250 uW. Their removal is to be
       weighed when the pixel is drawn.
     - column (column_uw)
   * - C5
     - A settling testbench that compares two frames whose every node follows the same path
       reads the error of an unsettled output about 7 % low.
     - low
     - Partly taken. The final value is the same row in a second run whose preceding row sits at
       the row's own level (R4), so only the preceding row's part of the error is read. A
       shortfall that every row carries whatever its predecessor (COL starts from VSS in every
       slot) is part of that final value and shows as gain in the function row instead. A slot
       stretched by holding the clock was rejected, because the pixel's anti-alias node relaxes
       from its selection kick meanwhile and moves the output by several mV.
     - settle, column

Review of the first cut
-----------------------

The first cut was read as a designer reads it: the netlists, the testbenches and the waveforms of
one whole sign-off run, and one run from a folder with capitals in its path.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FC1
     - Ready was reported at 141 to 156 us while VPR came back from FAST only at 298 to 349 us,
       and not within 400 us at ss_hot and ff_hot. The output baseline moved by up to 2.3 mV a
       frame meanwhile.
     - high
     - Ready includes VPR within 5 mV. VPR now steps back from a fast level about 0.4 V below the
       loop's own, by the charge of a MIM capacitor from FASTB, within 1 us of FAST.
     - startup at the four corners and the four crossings
   * - FC2
     - The function testbench read frames 4 to 6 and still failed rows 0 and 1 at the hot
       corners, whose smallest steps met a moving baseline.
     - high
     - With FC1 fixed the testbench reads the first frames after 200 us.
     - column (function at every corner)
   * - FC3
     - Two rows with the same input read 14.3 mV apart at ff_hot and 18 dB, flat through AMP.
     - high
     - Not a memory of the readout: the same row after a row of either sign differs by 0.19 mV.
       The two rows' levels had been set 21.6 us apart while VPR was returning, which put 2.2 mV
       between their anti-alias nodes. The settling testbench compares the same row in two runs
       that differ only in the preceding row.
     - settle at every corner
   * - FC4
     - No testbench showed the stability of the pseudo-resistor bias loop.
     - medium
     - A loop-gain testbench with the loop broken across a metal resistor at the OTA input,
       loaded by every pixel's pseudo-resistors, with FAST asserted and deasserted at codes 0
       and 15.
     - stab_prbias
   * - FC5
     - Three whole-column transients a corner, one for each gain code, would push CI past
       30 minutes.
     - medium
     - One transient reads the three codes, three frames each, with the gain pins moved between
       frames.
     - .ci/run prints its wall and CPU time
   * - FC6
     - Run from a folder with capitals, ngspice lower-cased the sequencer's path, Icarus could
       not open it and the run went on with every control undefined.
     - high
     - The compiled sequencer is copied into each run folder under its bare lower-case name, and
       the runner stops on "Unable to open input file" and on mismatched co-simulator counts.
     - tests/test_cosim.py

Crossed corners
---------------

Beside the four locked corners, each block's shortest testbench was run once at four crossings
that the specification's ranges allow: ss at 0 C and 1.98 V with the passives high (ss_cold_hv),
ff at 70 C and 1.62 V with the passives low (ff_hot_lv), ss at 0 C and 1.62 V with the passives
low (ss_cold_rlow) and ff at 70 C and 1.98 V with the passives high (ff_hot_rhigh). Gain, noise,
the 5 kHz droop, the trim and every phase margin held at each of them; the figures are in the
design notes. The start-up is kept as a row at the crossings (signoff/crossings.toml).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - With the slow return, VPR was not back within 400 us at ff_hot_lv and ff_hot_rhigh, and
       an anti-alias node missed 5 mV at ss_cold_hv.
     - high
     - The return by charge of FC1.
     - startup at the four crossings
   * - X2
     - With the return by charge, the step capacitor alone against the pixels' gates gave a
       step of 0.33 to 0.54 V, too small at ff_hot_lv and too large at ss_cold_hv and
       ff_hot_rhigh (ready at 291 to 297 us).
     - high
     - A fixed MIM capacitor on VPR makes the step a ratio of MIM capacitors, 0.35 to 0.46 V.
     - startup at the four crossings; on the extracted pixel ss_cold_rlow is met and the other
       three are open (signoff/pending)
   * - X3
     - With X2 fixed, ss_cold_hv was still ready only at 594 us: the selected pixel's
       anti-alias node sat +4.1 mV off its level through its slot, because the MIM capacitor
       that returned the row follower's gate charge scales with VDDD and the MIM corner while
       the gate charge does not.
     - high
     - An NMOS dummy on SEL, whose channel goes away when SEL rises, returns a charge that tracks
       the follower's (-1.2 to +0.4 mV over the corners). Ready is 177 us at ss_cold_hv.
     - startup at ss_cold_hv, open on the extracted pixel (signoff/pending)

Review of the start-up rework
-----------------------------

The return by charge, the start-up definition and the reworked function, settling and chain
testbenches were reviewed by one more reviewer with no part in them. It simulated the fast
level's high-pass corner at every corner and crossing (17.4 kHz or more at the trimmed codes),
the floating VPR node during FAST (at most 1.7 mV of drift), the column after a TRIM change
(settled 127 to 137 us after it, as after reset) and 5 ms continuations of the start-up, and found
no fault in the prbias loop or in the chain testbench's single draw.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - At ss_cold_hv the selected pixel's anti-alias node is kicked by +4.1 mV at selection, and
       with the drift after FAST it leaves 5 mV at 490 us. The drift peaks at about 1.5 mV 1 to
       1.5 ms after FAST, past the 600 us window.
     - high
     - The kick is fixed at its cause (X3). The drift after the window is bounded by the 5 ms
       runs and recorded in the design notes.
     - startup at ss_cold_hv, open on the extracted pixel (about 5 mV, design notes, Layout); the
       5 ms runs are outside CI
   * - P2
     - The step return puts any wiring coupling from VPR to INV1's input (X) or INV2's input (Z)
       straight onto the anti-alias node: 0.05 fF leaves 2.8 mV and 0.2 fF 9.7 to 14 mV, decaying
       over tens of ms.
     - medium
     - A layout rule: VPR's coupling to X and to Z stays below 0.05 fF each beyond the devices'
       own overlap, VPR is kept off Cin's and C2's plates or shielded with VSS, and startup runs
       on the extracted pixel.
     - the extracted pixel: 0.0496 fF into X and 0.028 fF into Z; startup runs on it
   * - P3
     - The settling testbench's step was 78 to 86 % of full scale and anything above half of it
       was accepted.
     - low
     - Levels are set a frame before they are read (1.44 to 1.56 V), and a step under 85 % of
       full scale is an error. The untrimmed code is kept, because settle runs no trim.
     - settle
   * - P4
     - The VDDP and anti-alias errors at the end of FAST were read on the FAST edge itself.
     - low
     - The VDDP error is the mean over the clock before the edge. The anti-alias error is still
       read at the edge and includes the selected row's kick.
     - startup
   * - P5
     - The pending list, README, notes and C3 still described the slow return.
     - low
     - Brought up to date.
     - review of the documents
   * - P6
     - The function testbench claimed to prove the start-up figure, but its first read frame
       opens 62 us after the limit.
     - low
     - The claim is dropped. The startup row carries the figure.
     - column

Review of the drawn pixel and the model
---------------------------------------

The drawn pixel, its two extractions (the sign-off's and the one with each terminal's own
junctions), the model and one whole sign-off run on a clean clone were read by one more reviewer,
who also simulated the pixel's operating point under injected leakage and folded the chain's
noise spectra at the frame rate. A later reading of the README ran the start-up with STIM and the
bath above VSS (TR6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - TR1
     - INV1's input X was held only by the first pseudo-resistor, and its bias at 70 C rested on
       the n+ junctions of the NMOS reset switch and its dummy (to VSS) cancelling the p+
       junctions of a balance device (to VDDP). The kit gives the junctions one saturation
       current at every corner, so no corner varied that ratio. At ss_hot, code 10, an extra
       +200 fA on X put INV1 110 mV off its trip point, and +2 pA took the gain to 37.9 dB. The
       balance had been tuned to the drawn perimeters.
     - high
     - Every diffusion on X now lies in the first pseudo-resistor's well, which sits at INV1's
       output Y: a PMOS reset switch and its dummy, and the balance device is gone. The
       junctions on X have no voltage across them at the operating point.
     - leakage (leak_gain, leak_startup at ss_hot and ff_hot, each junction type at a third and
       three times the kit's current); startup at every corner and crossing on the sign-off's
       extraction
   * - TR2
     - The noise row integrates .noise at COLB, but each row is sampled once a frame behind a
       corner of 6.4 to 8.6 kHz, so noise above 5.8 kHz folds into the band: about 11.6 (tt) to
       15.2 uVrms (ss_cold) against 8.5 to 12.1 from .noise, plus the SC amplifier's kT/C.
     - medium
     - The .noise row stays. The model prints an estimate as sampled beside it (the spectrum
       folded at the frame rate up to its 40 dB point, plus kT/C), which gates nothing.
     - model (sampled_noise_uvrms at each gain code, every corner); tests/test_sampled_noise.py
   * - TR3
     - The 'tool:' row on the start-up at 70 C was true but was TR1 seen through an extraction,
       and it kept a stand-in configuration with its own extraction in CI.
     - medium
     - With TR1 fixed the start-up at every corner and crossing was met on the sign-off's own
       extraction (148.7 to 177.0 us). The high-pass corner still depended on the double count,
       which gives the dummy's terminal X's whole diffusion (32.3 Hz at ff_hot against 22.8 Hz
       with each terminal's own), so every configuration that holds the pixel now signs off on
       the extraction with each terminal's own junctions (extracted), and the stand-in
       configuration and its row are gone.
     - every testbench that holds the pixel, in column, crossings and strip
   * - TR4
     - The start-up at ss_cold_hv stayed open after three pump sizes, with no cause named.
     - medium
     - The cause was the pseudo-resistors' channel charge when VPR returns from its fast level
       at the end of FAST, about 0.1 fC each on X and on Z at ss_cold_hv, which grows steeply
       with the depth of the fast level. The pump that sets that depth swung VDDD, so the step
       was deepest at 1.98 V. The pump now swings VDDP through an inverter on VDDP, which
       makes the step about 0.45 V at every corner and crossing (design notes, Start-up).
     - startup at ss_cold_hv (crossings)
   * - TR5
     - The CI time on the pending list (67 minutes, 375 CPU-minutes) came from a slowed machine;
       a clean clone of the same version ran in 20 minutes and 112 CPU-minutes.
     - low
     - A fresh clean run is quoted in the README, and the pending row is gone while CI is within
       30 minutes.
     - .ci/run prints its wall and CPU time
   * - TR6
     - STIM or the bath above VSS while the supply ramps or is off: the stimulus switch conducts
       until VDDD is up, and the start-up misses 200 us.
     - medium
     - Stated in the README (Ports, Timing).
     - none; testbenches hold both at VSS

Review of the leakage-immune input
----------------------------------

The change of TR1 was reviewed before it was built, by one more reviewer with no part in it, on
the schematic with wire loads estimated from the drawn pixel. It ran 16 simulations: the reset
from the supply ramp and after TRIM changes at ss_cold, ss_cold_hv and ff_hot_rhigh, the charge
on X when PRST ends, the operating point, gain and noise at ss_hot and ff_hot, electrode steps,
and the start-up at ss_cold and ss_cold_hv beside the input before the change. It found X within
0.2 mV of Y at the operating point at 70 C, the reset complete within PRST in every case, and
noise unchanged.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LI1
     - The proposed half-size dummy (pfet_01v8_lvt, L=0.15) has no model: the kit's lvt PMOS
       starts at L=0.35, and the switch is already the smallest lvt device.
     - medium
     - The dummy is the same device as the switch (W=0.42, L=0.35).
     - every testbench that builds the pixel
   * - LI2
     - With no dummy the switch leaves 0.88 mV on X at the end of PRST at ss_cold_hv, and after
       TRIM moves from 8 to 4 the anti-alias node stays 9.1 mV from the pixel before the change
       70 us after FAST, against the 5 mV of the start-up row.
     - medium
     - The pixel keeps its dummy, which leaves +1.2 to +1.3 mV there on the extracted pixel.
     - a whole-column deck with the TRIM change at ss_cold, ss_cold_rlow and ss_cold_hv,
       recorded in the design notes (Reset and trim change); startup at every corner and
       crossing from the supply ramp
   * - LI3
     - The full-size lvt dummy conducts in normal operation and adds capacitance from X to the
       Y well, which INV1's gain multiplies: 0.4 dB less gain and a high-pass corner up to
       22.4 Hz at 70 C. A standard-Vt dummy was proposed instead.
     - low
     - The standard-Vt dummy was drawn and failed: its sidewall junctions conduct about five
       times the lvt device's at zero bias, which doubled the high-pass corner to 35 to 60 Hz
       at 70 C. The dummy is lvt, and CF is 2.39 um instead of 2.45 um, which brings the trim
       to codes 10 and 11.
     - chain (gain after trim, printed high-pass corner) at every corner
   * - LI4
     - The start-up at ss_cold_hv misses on the schematic with either input, from VPR's return at
       the end of FAST.
     - high
     - Not in the input. Fixed in the pseudo-resistor bias (TR4).
     - startup at ss_cold_hv (crossings)
