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

The pixel's gain rises with VDDP, about 0.2 dB a trim code at typical, and the reference pixel
cancels the DC level of a silent pixel chain, so process, temperature, supply and trim shifts
drop out of OUTP - OUTN.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V analog supply (1.62 to 1.98 V) and the single ground |
| VDDD | supply | supply of the sequencer and the switch drivers |
| E0 to E7 | input | electrode nodes |
| STIM, STIM_EN | input | test stimulus line and its static enable to every electrode node |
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
During FAST the pseudo-resistor bias VPR sits about 0.4 V below its own level, and it steps back
within 1 us when FAST ends, so the column is ready about 140 to 180 us after the supply ramp.

## Results

Figures from the schematic (no layout is drawn yet), in ngspice, from one run of `make test` on a
clean clone: the testbenches named in signoff/column.toml, over the four locked corners (tt;
ss_cold: ss, 0 C, 1.62 V, passives high; ss_hot: ss, 70 C, 1.62 V, passives high; ff_hot: ff,
70 C, 1.98 V, passives low). Each corner trims at 27 C and 1.8 V with its own process, as in
production. The full table is build/signoff/column/spec/table.md after a run.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | testbench |
|---|---|---|---|---|---|---|
| rows read correctly at every gain code, whole column with sequencer | 8 | 8 | 8 | 8 | 8 | column |
| trim code found at 27 C and 1.8 V | | 8 | 9 | 9 | 7 | chain |
| gain, pixel input to column buffer, 1 kHz, after trim | 39 to 45 dB | 42.09 | 41.61 | 42.21 | 41.43 | chain |
| input-referred noise, 300 Hz to 5 kHz (.noise) | 25 uVrms | 8.72 | 13.37 | 9.35 | 8.32 | chain |
| gain at 5 kHz against 1 kHz | at least -3 dB | -1.26 | -1.87 | -1.69 | -1.08 | chain |
| upper -3 dB corner (stretch) | 5 to 10 kHz | 8.40 | 6.57 | 7.14 | 9.17 | chain |
| high-pass corner (printed) | | 6.6 Hz | 5.0 Hz | 15.1 Hz | 18.3 Hz | chain |
| settling to 1 mV after a row step of 1.44 to 1.56 V (18 dB) | 5.4 us | 1.24 | 1.24 | 1.37 | 1.03 | settle |
| start-up to ready, VPR included | 200 us | 142.6 | 164.8 | 151.4 | 141.3 | startup |
| pixel power from VDDP | 6 uW | 0.10 | | | | column |
| column power from VDD | 250 uW | 90.3 | | | | column |
| phase margin: column buffer (deg) | 45 | 78.8 | 84.9 | 80.9 | 70.9 | stab_colbuf |
| phase margin: SC amplifier halves, every gain code (deg) | 45 | 79.9 | 83.0 | 81.7 | 77.5 | stab_scamp |
| phase margin: regulator at codes 0 and 15 (deg) | 45 | 69.0 | 68.2 | 67.0 | 82.5 | stab_preg |
| phase margin: pseudo-resistor bias, FAST on and off (deg) | 45 | 78.7 | 79.8 | 79.3 | 77.7 | stab_prbias |

The mismatch run takes 30 fixed-seed samples at ss_cold, each trimmed on its own (chain). All 30
keep every row within 37 to 47 dB and COL inside the column buffer's input range, against the
limit of 28, and the sigma of COLB - REFL over the samples is 3.31 mV against the architecture's
budget of 5 mV. Each sample's trim decks and its measurement deck see one mismatch draw: the
chain testbench repeats the trim's operating point and compares COLB - REFL in both decks.

The untrimmed gain at code 8 spreads from 41.89 dB (ss) to 42.35 dB (ff) at 27 C. The column power is 81 to 100 uW at the other
corners (column, not a limit there).

Beside the locked corners, signoff/crossings.toml runs the start-up and the four loops at four
crossings that the specification's ranges allow: ss at 0 C and 1.98 V, ff at 70 C and 1.62 V with
the passives low, ss at 0 C and 1.62 V with the passives low, and ff at 70 C and 1.98 V with the
passives high. In the same run the column is ready at 141.3 to 177.0 us there (ss_cold_hv the
slowest) and every loop keeps at least 65.4 deg of phase margin. The pixel chain (gain, noise,
droop) held at every crossing in a run outside CI; the figures are in the design notes.

The rows that are not met yet, and every part not built yet, are listed in signoff/pending.

## Using it

    make layout       # the pixel and the strip in Magic, into build/layout; prints the pixel's size
    make sim          # the whole column at typical, with its figures
    make test         # what CI runs: unit tests, then signoff on every configuration
    make plot-layout  # doc/strip.png from the drawn strip

On 8 cores `make test` took 20 minutes and 136 CPU-minutes in the run above; .ci/run prints both.

The sign-off needs `signoff`, which the project does not contain: it is the team's sign-off tool,
installed on the build machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list. The build also needs ngspice with
XSPICE and Icarus Verilog's d_cosim library, Icarus Verilog, xschem, Magic, Netgen, KLayout and
the sky130A PDK under $PDK_ROOT. .ci/run installs the Python packages (numpy, pytest).

## Files

| folder | contents |
|---|---|
| blocks/ | SPICE subcircuits, one block a file, and the column and macro compositions |
| xschem/ | transistor leaf cells of the blocks |
| rtl/ | the sequencer |
| layout/ | Magic script of the pixel and the strip, the pixel's extraction with its own junctions, the strip plot |
| benches/ | ngspice decks and command testbenches |
| pappixelcolumn/ | trim search, measurements, ngspice runner |
| tests/ | pytest, with cases/ (decks the tests run) and faults/ (planted faults) |
| signoff/ | column.toml, crossings.toml, strip.toml, junctions.toml, the locked limits and the pending list |
| doc/ | design review, design notes and the strip plot |
