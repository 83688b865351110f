# pappixelcolumn

pappixelcolumn is one eight-pixel active-pixel-sensor column of a CMOS microelectrode array, for
extracellular recording of neural cultures in the 300 Hz to 5 kHz action-potential band. It is
built on SKY130 (sky130A, 1.8 V devices) and simulated in ngspice. Each pixel is an AC-coupled
two-stage inverter amplifier in weak inversion. Its gain is set by its own supply, VDDP near
0.8 V, which a regulator trims once in production. An anti-alias follower and a row follower
drive the column line. The column reads its eight rows in turn, buffers the line and turns it,
against a reference pixel, into a pseudo-differential sampled output with 6, 12 or 18 dB of
switched-capacitor gain.

```
 E[k] --+-- Cin -- INV1, INV2 (on VDDP) -- anti-alias follower, Clp -- row follower --+-- COL
 STIM --+ (STIM_EN)                                          SEL[k]      (8 rows)    |
 reference pixel (input at VSS, reset held) -- row follower ------------- REFL        colbuf
 VREF, TRIM -- preg (OTA, PMOS pass, tapped res_high_po divider) -- VDDP              | COLB
 IBIAS -- bias (nA to the followers, uA to the column)                                scamp -- OUTP, OUTN
 CLK, RST_N, TRIM -- sequencer (SystemVerilog) -- kit-cell drivers -- SEL, PCH, PRST, FAST, AZ, AMP, SMP
```

The pixel's gain rises with VDDP, about 0.17 dB a trim code near the target at typical and
0.12 dB at ss, and the reference pixel cancels the DC level of a silent pixel chain, so process,
temperature, supply and trim shifts drop out of OUTP - OUTN.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V analog supply (1.62 to 1.98 V) and the single ground |
| VDDD | supply | supply of the sequencer and the switch drivers |
| E0 to E7 | input | electrode nodes; the bath (the culture's reference electrode) is held at VSS while the supply ramps or is off |
| STIM, STIM_EN | input | test stimulus line and its static enable to every electrode node; STIM is held at VSS while the supply ramps or is off and carries the test tone only while STIM_EN is asserted |
| VREF | input | 0.6 V reference of the pixel-supply regulator |
| IBIAS | input | 1 uA bias current, sourced into the macro |
| TRIM3 to TRIM0 | input | pixel-supply trim code; gain rises with the code |
| GAIN1, GAIN0 | input | 00 for 6 dB, 01 for 12 dB, 1x for 18 dB |
| CLK, RST_N | input | 1.4848 MHz clock, 16 periods a row slot; asynchronous reset, active low |
| OUTP, OUTN | output | pseudo-differential sampled output, for a 2 pF sampling array each |
| SMP | output | the ADC tracks while SMP is high and samples on its falling edge |
| ROW2 to ROW0, FRAME | output | row being sampled, and the first row of a frame |

## Timing

A row slot is 16 clock periods (10.8 us) and a frame is eight slots (11.6 kHz). Clock n of a slot
starts with its rising edge. Each slot opens with the column line precharged to VSS, then the
P half of the SC amplifier samples the column while AZ is asserted and takes the reference line
while AMP is asserted; the N half does the reverse.

| signal | asserted | deasserted |
|---|---|---|
| SEL[k] (internal) | falling edge of clock 0 of slot k | rising edge of clock 0 of the next slot |
| PCH (internal) | rising edge of clock 0 | falling edge of clock 0 |
| AZ (internal) | falling edge of clock 0 | falling edge of clock 6 |
| AMP (internal) | rising edge of clock 7 | rising edge of clock 0 of the next slot |
| SMP | rising edge of clock 7 | falling edge of clock 15 |
| ROW, FRAME | change with the rising edge of SMP | |

After RST_N is released, and after every change of the synchronised TRIM code, the pixels are
held in reset (PRST) for one frame and their high-pass filters run fast (FAST) for four slots.
During FAST the pseudo-resistor bias VPR sits below its own level by a fixed fraction of VDDP,
0.44 to 0.45 V with the schematic pixel, and it is back within 5 mV of it 1 to 12 us after FAST
ends, so the column is ready 149 to 177 us after the supply ramp (startup on the extracted pixel
at the four corners and the four crossings, clean run named under Using it).

That start-up time holds with the bath and STIM at VSS while the supply ramps or is off, as every
testbench holds them; with either above VSS then, the column misses the 200 us start-up limit,
because the stimulus switch conducts until VDDD is up and moves the charge on the electrode.

## Layout

The pixel and a strip of four pixels are drawn by a Magic script from the kit's device
generators (`make layout`, GDS in build/layout). The strip stacks the pixels on one column line
with the rails running through, between two dummy end cells, and brings out each row's select
and electrode. doc/strip.png shows it, drawn by `make plot-layout`. The layout's own figures
are from the clean run named below (signoff/strip.toml).

| figure | value | from |
|---|---|---|
| pixel pitch (limit 32 um x 32 um) | 32.0 um x 32.0 um | make layout |
| strip, four pixels and two dummy end cells | 32.0 um x 145.2 um, 4646.4 um2 | strip (lvs) |
| DRC, the kit's KLayout deck and Magic | clean, pixel and strip | strip (drc) |
| LVS, netgen against the schematic | match, pixel and strip | strip (lvs) |
| extracted wiring, capacitance only | 264.0 fF a pixel, 1097.1 fF the strip | strip (pex) |
| VPR coupling into INV1's and INV2's inputs | 0.034 fF and 0.028 fF (at most 0.05 each) | extracted pixel |
| PRSTB and PRST coupling into INV1's input | 0.31 fF and 0.19 fF | extracted pixel |
| gain at 1 kHz after trim, each drawn pixel of the strip (limit 39 to 45 dB) | 41.78 (tt), 41.18 to 41.19 (ss_cold), 41.95 to 41.96 (ss_hot), 41.08 to 41.09 (ff_hot) dB | strip |

The strip testbench puts the four extracted pixels into the column in place of rows 0 to 3. The
other rows and the reference pixel take the pixel's own extraction with each terminal's own
junctions (layout/extract.tcl), because the schematic pixel reads about 2 dB above the drawn one
at a code and would pull the production trim, the median of all eight rows, away from the
strip's rows.

## Results

Figures from ngspice: the testbenches named in signoff/column.toml, over the four locked corners
(tt; ss_cold: ss, 0 C, 1.62 V, passives high; ss_hot: ss, 70 C, 1.62 V, passives high; ff_hot:
ff, 70 C, 1.98 V, passives low). Every pixel of the column, the reference pixel included, is the
drawn pixel's extraction with each terminal's own junctions (layout/extract.tcl), which signoff
checks against the schematic; the other blocks are schematic with estimated wire loads. Each
corner trims at 27 C and 1.8 V with its own process, as in production. Every figure in this
section is from the clean run of `make test` on this version named under Using it. The full
table is build/signoff/column/spec/table.md after a run.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | testbench |
|---|---|---|---|---|---|---|
| rows read correctly at every gain code, whole column with sequencer | 8 | 8 | 8 | 8 | 8 | column |
| trim code found at 27 C and 1.8 V | | 10 | 11 | 11 | 10 | chain |
| gain, pixel input to column buffer, 1 kHz, after trim | 39 to 45 dB | 41.94 | 41.45 | 42.16 | 41.33 | chain |
| input-referred noise, 300 Hz to 5 kHz (.noise) | 25 uVrms | 8.39 | 10.98 | 9.20 | 9.09 | chain |
| gain at 5 kHz against 1 kHz | at least -3 dB | -1.40 | -1.87 | -1.85 | -1.23 | chain |
| upper -3 dB corner (stretch) | 5 to 10 kHz | 7.97 | 6.65 | 6.77 | 8.61 | chain |
| high-pass corner (printed) | | 4.6 Hz | 3.3 Hz | 19.0 Hz | 22.5 Hz | chain |
| settling to 1 mV after a row step of 1.37 to 1.48 V (18 dB) | 5.4 us | 1.19 | 1.24 | 1.34 | 1.01 | settle |
| start-up to ready, VPR included | 200 us | 150.0 | 177.0 | 152.0 | 150.0 | startup |
| leakage cases: gain after trim, ready, worst of five (column of one pixel) | 39 to 45 dB, 200 us | | | 42.17, 152.0 | 41.34, 150.0 | leakage |
| pixel power from VDDP (uW) | 6 uW at tt | 0.160 | 0.030 | 0.206 | 0.884 | column |
| column power from VDD (uW) | 250 uW at tt | 90.8 | 82.5 | 81.5 | 102.1 | column |
| phase margin: column buffer (deg) | 45 | 78.8 | 84.9 | 80.9 | 70.9 | stab_colbuf |
| phase margin: SC amplifier halves, every gain code (deg) | 45 | 79.9 | 83.0 | 81.7 | 77.5 | stab_scamp |
| phase margin: regulator at codes 0 and 15 (deg) | 45 | 68.3 | 68.0 | 66.5 | 81.2 | stab_preg |
| phase margin: pseudo-resistor bias, FAST on and off (deg) | 45 | 78.7 | 79.8 | 79.3 | 77.7 | stab_prbias |

Every diffusion on INV1's input lies in the well on INV1's output, so no junction leaks into
it, and INV1 sits within 0.03 mV of its trip point at every corner (chain prints
inv1_out_minus_in_mv). The leakage testbench scales every n+ or p+ junction of the pixel to a
third and to three times the kit's current at ss_hot and ff_hot, and each case keeps the trim
code, the gain within 0.004 dB and the start-up time of the kit's own case. Signoff's own
extraction gives the reset dummy, whose source and drain share INV1's input, the diffusion of the
whole node; on it the high-pass corner at ff_hot read 32.3 Hz with CF at 2.3 um, over the
architecture's 30 Hz budget, hence the extraction with each terminal's own junctions (design
notes, Extraction for sign-off).

The mismatch run takes 30 fixed-seed samples at ss_cold, each trimmed on its own (chain). All 30
keep every row within 37 to 47 dB and COL inside the column buffer's input range, against the
limit of 28. The sigma of COLB - REFL over the samples is 5.55 mV, over the architecture's
budget of 5 mV, which stays on the pending list (design notes, Mismatch). Each sample's trim
decks and its measurement deck see one mismatch draw: the chain testbench repeats the trim's
operating point and compares COLB - REFL in both decks.

The untrimmed gain at code 8 spreads from 41.59 dB (tt) to 41.65 dB (ss) at 27 C.

Beside the locked corners, signoff/crossings.toml runs the start-up and the four loops at four
crossings that the specification's ranges allow: ss at 0 C and 1.98 V, ff at 70 C and 1.62 V with
the passives low, ss at 0 C and 1.62 V with the passives low, and ff at 70 C and 1.98 V with the
passives high. Every loop keeps at least 65.2 deg of phase margin there, and the column is
ready at 177.0 us (ss_cold_hv), 148.7 us (ff_hot_lv), 176.3 us (ss_cold_rlow) and 150.0 us
(ff_hot_rhigh). The pixel chain (gain, noise, droop) held at every crossing in a run on the
schematic, before the pixel was drawn; the figures are in the design notes.

The rows that are not met yet, and every part not built yet, are listed in signoff/pending.

## Model

pappixelcolumn/model.py gives the gain from the pixel input to COLB as the product of its stages
(the Cin divider with INV1's input capacitance, INV1, the C2/CF stage, the anti-alias follower
and its pole, the row follower, the column buffer), the offset of COLB - REFL and the
input-referred noise. Its parameters come from block simulations at each corner on the extracted
pixel: the regulator, bias and pseudo-resistor bias blocks, the pixel's device operating points
and capacitance matrix, and the column line and buffer. The model testbench (signoff/column.toml,
model) compares it with the transistor chain at the chain's own trim code. The design notes
(Model) give its equations.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|---|
| model against transistors, 1 kHz gain, worst row (dB) | 0.5 | 0.002 | 0.001 | 0.002 | 0.013 | model |
| input-referred noise, 300 Hz to 5 kHz (uVrms) | | 8.40 | 10.99 | 9.21 | 9.13 | model |
| input-referred noise as the ADC samples it, 6 dB code, estimate (uVrms) | | 11.48 | 14.31 | 12.10 | 12.25 | model |

The figures from the model alone are the noise by source (INV1 6.72, VDDP 5.01, INV2 to the
buffer 0.47, bias lines 0.34 and the pseudo-resistors 0.02 uVrms at tt) and the full-array
yield. `make array-yield` draws 20,000 pixels from the model's block figures over the 30
mismatch samples at ss_cold, trims each column of eight as production does, and judges each
pixel at its column's code. In its one run (seed 1), on the pixel before the new input and not
rerun since, every pixel was within 37 to 47 dB (41.25 to 41.78 dB) with COL inside the buffer's
input range. The other figures of this section are from the clean run named below.

The sampled noise folds the model's spectrum at the frame rate and adds the kT/C of the SC
amplifier and of the ADC's arrays. It gates nothing. The design notes (Model, Noise as sampled)
give its parts at every gain code, the runs that made them and what the estimate leaves out.

## Using it

    make layout       # the pixel and the strip in Magic, into build/layout; prints the pixel's size
    make sim          # the whole column at typical, with its figures
    make test         # what CI runs: unit tests, then signoff on every configuration
    make plot-layout  # doc/strip.png from the drawn strip
    make array-yield  # the model's full-array yield at ss_cold, from 30 mismatch samples (about 70 CPU-minutes)
    make tone-trim    # trim search on the 1 kHz tone against the .ac search, typical, extracted pixel
    make tone-step    # TRIM 7 to 8 on the pins without RST_N, tone against the .ac gain at both codes
    make tone-5k      # 5 kHz tone at the in-band full scale: THD and gain

The three tone targets are recorded runs outside CI, at typical on the extracted pixel, with
their results in the design notes (Production tone measurement). They run their own
whole-column transients, up to three at once, into build/tone. They were recorded on the pixel
before the new input and before CF 2.39 um, and have not been rerun since. In those runs the tone
search chose code 9, as the .ac search did, and read 0.04 to 0.05 dB below the .ac gain at every
code. After TRIM moved from 7 to 8 on the pins, with no RST_N pulse, the sequencer re-armed PRST
and the tone read 41.86 dB against 41.84 dB from .ac. A 5 kHz tone at the in-band full scale gave
5.0 % THD, almost all second harmonic from the anti-alias follower's slew, with no limit on it.

On 8 cores `make test` took 40 minutes of wall time and 262 CPU-minutes in the clean run of this
version, on a clean clone on an otherwise idle machine (2370 s, 15551 s user and 160 s system CPU;
.ci/run prints both). Signoff's own steps took 1630 s (column testbenches), 149 s (column faults),
489 s (crossings) and 96 s (strip). This is over the specification's aim of 30 minutes, and on 2
cores the run would take over two hours, so the CI time stands on the pending list (ci_time).

The sign-off needs `signoff`, which the project does not contain: it is the team's sign-off tool,
installed on the build machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list. The build also needs ngspice with
XSPICE and Icarus Verilog's d_cosim library, Icarus Verilog, xschem, Magic, Netgen, KLayout and
the sky130A PDK under $PDK_ROOT. .ci/run installs the Python packages (numpy, numba, pytest).

## Files

| folder | contents |
|---|---|
| blocks/ | SPICE subcircuits, one block a file, and the column and macro compositions |
| xschem/ | transistor leaf cells of the blocks |
| rtl/ | the sequencer |
| layout/ | Magic script of the pixel and the strip, the pixel's extraction with each terminal's own junctions, the strip plot |
| benches/ | ngspice decks and command testbenches |
| pappixelcolumn/ | trim search, measurements, ngspice runner, the model of the pixel chain |
| tests/ | pytest, with cases/ (decks the tests run) and faults/ (planted faults) |
| signoff/ | column.toml, crossings.toml, strip.toml, the locked limits and the pending list |
| doc/ | design review, design notes and the strip plot |
