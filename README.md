# lublinkrx

lublinkrx is the receive front end of a short-reach fiber link in SKY130, drawn at transistor level.
It takes photodiode current at 1.25 Gb/s NRZ and delivers retimed bits. The front end is held on
purpose to about a third of the baud rate, which buys transimpedance and lowers the integrated
noise, and a one-tap decision-feedback equalizer removes the first postcursor that this leaves. The
tap code is a static 5-bit pin, chosen by peak distortion analysis of the receiver's own pulse
response.

```
             iin                                                   tap[4:0]
              |                                                       |
  PD 200 fF --+--[ tia ]--vtia--[ postamp ]--pa_p/pa_n--+--[ dfe_loop ]------------- dout
              |                    ^ vref               |   summer + tap_dac        ^
              +--< sink --[ offset_loop ]<--------------+   preamp + slicer         |
                                   |                        sr_latch                |
                                   |                        clock_buffer <-- clk ---+
              [ tia_dummy ]--------+ (filtered reference)
              [ bias ] <-- ibias (20 uA PTAT; every block is biased from it)
```

## Results

Every figure below comes from one run of `.ci/run` (the unit tests and `signoff run` of every
configuration) on a clean clone of commit 9053581 (2026-12-21), at the five corners of the
specification. The DFE loop (summer, tap DAC, preamplifier, slicer, SR latch and clock buffer) is drawn,
and every receiver bench that runs through it, the PRBS7 bench included, simulates its extraction (wiring
capacitance); the TIA, dummy, post-amplifier, offset loop and bias are simulated from their schematics.
The verdicts of that run: `dfe_loop` SIGNOFF PASS; `rx` and `crossings` SIGNOFF OPEN, with the open rows
below, each on the pending list. The datasheet, `doc/datasheet.rst`, has every row at every corner,
the model's figures and the plots.

| row | limit | result | worst corner |
|---|---|---|---|
| transimpedance | at least 74 dBohm | 77.8 dBohm (77.8 to 83.0) | ff_hot |
| bandwidth | 330 to 560 MHz | 370 MHz (370 to 490) | ss_hot |
| input noise, estimate from .noise | at most 250 nA rms | 102 nA (71 to 102) | ff_hot |
| PRBS7 errors, tap code from the model | 0 | 0 of 127 at every corner | all |
| TIA loop phase margin | at least 55 deg | 84.8 deg (84.8 to 89.4) | ss_hot |
| dummy TIA loop phase margin | at least 55 deg | 84.0 deg (84.0 to 88.1) | ss_hot |
| offset loop phase margin | at least 55 deg | 78.4 deg (78.4 to 82.4) | ss_cold |
| offset loop low-pass corner | at most 2 MHz | 439 Hz | ff_hot |
| start-up | at most 50 us | 17.9 us (12.7 to 17.9) | ss_cold |
| DFE loop delay, receiver, extracted loop, settled step | at most 720 ps | 622 ps (364 to 622) | ss_hot |
| summer plus slicer offset | sigma at most 5 mV | 3.96 mV over 30 seeds; 10 seeds: 5.76 mV at ff_cold and at ff_hot | tt for the 30 seeds |
| power | at most 15 mW at tt | 8.50 mW | tt |
| model eye against transistors | at most 15% at tt | 2.1% (model 196.4 mV, transistors 192.3 mV) | tt |
| sensitivity at 1e-12, model, best code (stretch) | at most 8 uA pp | 9.48 uA pp (5.88 to 9.48), missed at ff_cold and ff_hot | ff_hot |

The offset row runs its 30 seeds at tt alone. The 10-seed figures in its row are the prbs bench's at the
fast corners, in the same run; a 30-seed run of the offset bench at those corners gave 4.54 mV at ff_cold
and 4.62 mV at ff_hot (`signoff sim signoff/rx.toml offset --corner ff_hot,ff_cold --samples 30` on commit
82d9f62, whose circuits are those of the sign-off run).

The project's own rows, from the same run:

| row | limit | result | worst corner |
|---|---|---|---|
| DFE loop delay, one UI after the opposite decision | at most 720 ps | 607 ps (362 to 607) | ss_hot |
| DFE loop delay over 10 seeds at ss_cold | at most 720 ps | open: see pending (9 of 10 seeds 579 to 632 ps, one seed undecided) | ss_cold |
| DFE loop delay, drawn cell alone, isolated edge and running clock | at most 720 ps | 621 ps isolated, 607 ps running (364 to 621) | ss_hot |
| slicer kick, static input, clock running | at most 10% | 3.7% (1.1 to 3.7) | ss_hot |
| smallest input that flips q, opposite decision one UI earlier | at most 0.1 mV | open: 2.65 mV (1.53 to 2.65) | ss_cold |
| q at the next edge, 0.1 mV past that input | within 10% of its rail | 2.7% (0.7 to 2.7) | ss_cold |
| model eye against transistors at every corner | at most 15% | 6.5% (1.0 to 6.5) | ss_cold |
| vdda to slicer input, 1 to 300 MHz | at most 0.1 V/V | 0.086 V/V (0.016 to 0.086) | ss_cold |
| residual offset at the slicer, loop closed | within 15 mV, 3 sigma of 30 seeds | -10.5 to +9.6 mV | tt |
| offset-loop OTA tail, vds - vdsat | at least 50 mV | 209 mV (209 to 378) | ff_hot |
| tap DAC step, nominal at each corner and 10 seeds at tt | 0.5 to 1.5 LSB | 0.89 to 1.02 nominal, 0.83 to 1.15 over seeds | |
| tap LSB | 0.5 to 2 mV | 0.86 to 1.71 mV | |
| tap step of a 1 decision at code 16, right sign | at least 10 mV | 27.6 mV (27.6 to 54.9) | ff_cold |
| model's tap code | within the DAC | 7 to 27 | ss_cold |

### The DFE loop

The loop delay is read against the settled tap step: from the clk pin edge to the last entry of the summer
output into a band of 10% of the step around the value that it settles to, read once it has stopped
moving, so the slicer's precharge and everything else that follows the decision count. The benches time a
decision to 1 and to 0, at code 16 and at the model's code, from an isolated edge and one UI after the
opposite decision, and give the worst. Three parts of the loop keep the summer output still once the step
is done. A resistor-loaded preamplifier (gain 2 to 2.6, pole 4 to 6 GHz) drives the StrongARM, so the
StrongARM's kick at the sampling instant and its precharge push land on the preamplifier's outputs. The
tap gates follow q and qb through inverters, so the 40 to 60 mV by which q and qb overshoot their rails as
sb and rb return high stays off them, and the inverters' PMOS are wide enough that the rising tap gate
leads the falling one. The tap DAC has an output cascode with a replica bias, which keeps the units'
drains and their wire off the tap pair's tail. In the drawing outp and outn stay in the summer's column
and reach the tap row, at the foot of the latch's column, on links below every other net of that column.

| corner | model's code | loop, receiver ps | running clock ps | clock buffer | slicer | latch | summer |
|---|---|---|---|---|---|---|---|
| tt | 14 | 485 | 477 | 57 | 228 | 140 | 59 |
| ss_hot | 17 | 622 | 607 | 70 | 309 | 173 | 69 |
| ss_cold | 27 | 587 | 573 | 69 | 256 | 172 | 88 |
| ff_cold | 11 | 364 | 362 | 45 | 154 | 111 | 54 |
| ff_hot | 7 | 417 | 413 | 49 | 205 | 124 | 40 |

The segments are those of each corner's worst case, a decision to 0: the clock buffer to the ck edge, the
StrongARM to sb or rb at half the supply, the latch until q and qb are within 50 mV of their rails, and
the summer's step into its band.

The design target for the extracted loop was 560 ps at the worst corner, to leave room for the
adaptive mode's error slicer, trim DAC and capture flops under 620 ps. It is missed: 622 ps at ss_hot,
and at the 48 crossings of `make loop-crossings` (`doc/loop_crossings.csv`, recorded on commit 82d9f62,
whose circuits are those of the sign-off run) up to 685 ps at ss, low poly, 1.71 V, 85 C. There the
model's code is 6 and the band only 1.6 mV, and the tail of the tap pair still dips when tqb falls
before tq has risen, which carries the step past its band. vddd at 1.71 V adds 50 to 90 ps over 1.89 V at
every corner, while vdda moves the delay by 2 ps at most.

The drawn DFE loop, from the same run: 8975 um2, zero DRC errors in Magic and in the kit's KLayout deck
(density and antenna rules were not run), LVS match, and 911 fF of extracted wiring capacitance; wire
resistance is not extracted.

![DFE loop layout](doc/dfe_loop_layout.png)

`doc/dfe_loop_layout.png` is generated by `layout/plot_layout.py` from the GDS that `make layout`
builds from `layout/dfe_loop.tcl`.

### The model and the PRBS7 runs

At each corner the prbs bench runs the blocks that the model needs (the receiver's .ac transfer and
.noise spectrum, the tap weights of the drawn loop, the slicer's trip point, its offset over 10 seeds,
its decision window and its sampling under kick), and the model in `rxmodel/` gives the pulse response,
the cursors, the peak-distortion eye, the worst-case SNR, the tap code, the sampling phase and the
sensitivity. The transistors then run PRBS7 with that code and phase. The two eyes are read at the
instant where the slicer decides (`doc/datasheet.rst`, where the eye is read).

| corner | tap code | first postcursor mV, model / transistors | eye mV, model / transistors | difference | sensitivity uA pp, best / pin code | power mW |
|---|---|---|---|---|---|---|
| tt | 14 | 18.0 / 17.9 | 196.4 / 192.3 | 2.1% | 6.62 / 8.60 | 8.50 |
| ss_hot | 17 | 29.2 / 30.8 | 205.4 / 198.5 | 3.5% | 6.25 / 9.24 | 7.08 |
| ss_cold | 27 | 28.9 / 30.9 | 209.0 / 196.3 | 6.5% | 5.88 / 8.93 | 5.52 |
| ff_cold | 11 | 9.5 / 9.2 | 154.4 / 150.9 | 2.3% | 8.26 / 9.46 | 10.94 |
| ff_hot | 7 | 9.7 / 9.5 | 132.5 / 131.3 | 1.0% | 9.48 / 10.73 | 12.10 |

The sensitivity at 1e-12 takes from the half eye the nominal trip point, 3 sigma of the offset over 10
seeds at the corner (4.20 to 5.76 mV at the summer input) and half the decision window, before the noise
counts. Together they cost 21.9 to 25.1 mV at the slicer, so the best code needs 5.9 to 9.5 uA pp and the
pin code 8.6 to 10.7 uA pp, where the trip point alone gave 1.7 to 2.5. The slicer's own noise is left
out. With the StrongARM behind the preamplifier, the sampled input at plus and minus half the eye reads a
gain of 0.999 to 1.001 and an offset of -0.01 to 0.06 mV, which the model carries. The worst-case SNR of
the tutorial's equation (10) is 42.5 to 45.3 dB.

`make input-range` runs PRBS7 at tt from 1 uA pp: at 1, 2, 4, 8, 20 and 200 uA pp each decided all 127
bits with the model's code for that swing, the model's eye within 3.5% of the transistors' up to 20 uA pp
(`doc/input_range.csv`, recorded from `signoff sim` on commit a2c8918, whose circuits are those of the
sign-off run). These runs are on nominal devices.

Crossings: `signoff/crossings.toml` holds the crossings of process, poly, supply and temperature that
bound each figure. In that run the bandwidth spans 345 to 509 MHz and the transimpedance 75.9 to 85.6
dBohm over them, the slicer's kick reaches 5.1% and the loop delay 685 ps (681 ps with the running clock)
at ss, low poly, 1.71 V, 85 C, and the sampling instant is found at ss, low poly, 1.71 V, -40 C (68 ps).
Open there: the vdda-to-slicer gain (0.315 V/V at fs, high poly, 1.71 V, -40 C, and 0.165 V/V at 85 C) and
the smallest input that flips q at ss, low poly, 1.71 V, -40 C (2.21 mV).

The TIA runs from vdda rather than through the planned PMOS current source, which did not fit 1.71 V
at ss_cold, so its current follows the corner, and so does the post-amplifier's. Power stays under the
limit at every corner, 12.1 mW at ff_hot.

The sign-off took 32 minutes (1898 s wall, 220 CPU-minutes) in that run, configurations side by side on
8 cores, over the 30 minutes that the project aims at: the prbs bench at every corner (23 minutes each),
the `min_input` bisections and the loop delay's 10 mismatch seeds are most of it.

## Pins

| pin | type | description |
|---|---|---|
| iin | analog in | photodiode anode; photocurrent flows into the pin |
| clk | digital in | 1.25 GHz sampling clock, the rising edge samples |
| ibias | analog in | 20 uA reference at 27 C into the pin, proportional to absolute temperature |
| tap[4:0] | digital in | DFE tap code, binary, static |
| dout | digital out | retimed data, held for one UI after the latch resolves |
| vdda, vddd, vss | supply | 1.8 V analog, 1.8 V slicer and clock, ground |

## Using it

```
make          # the main benches (ac, noise, tia_loop, dfe_delay, prbs) at tt
make test     # the unit tests and the whole sign-off, as CI runs them
```

`make CORNER=ss_cold` runs the main benches at another corner. A single bench at one corner is
`signoff sim signoff/rx.toml BENCH --corner tt`.

```
make input-range RUN_NAME='...'     # PRBS7 at tt from 1 to 200 uA pp, into doc/input_range.csv
make loop-crossings RUN_NAME='...'  # the DFE loop delay at 48 crossings, into doc/loop_crossings.csv
make decision-margin RUN_NAME='...' # the decision margin of the worst 1 and 0 at tt, into doc/decision_margin.csv
make datasheet RUN_NAME='...'       # the datasheet's plots and tables from build/signoff/rx
```

`make datasheet` reads the folder of a sign-off run (`RUN=build/signoff/rx` by default, as `make test`
leaves it) and writes the PNGs and `doc/datasheet_tables.rst`; RUN_NAME is how they name that run.

The project needs ngspice, Magic (which builds the DFE loop's layout from its script), the SKY130 kit
under `PDK_ROOT` (sky130A), Python 3 with numpy, scipy, matplotlib and pytest, a Python with the klayout
module for the layout picture (`make layout-picture`), and the sign-off command `signoff`, which judges
every row of the specification over the corners and the mismatch samples, and checks the drawn cell's
DRC (Magic and the kit's KLayout deck), LVS and extraction. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list
in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one SPICE subcircuit a block; `dfe_loop.sp` and `rx_frontend.sp` wire them |
| benches/ | ngspice decks for every row, the PRBS7 and loop delay command benches and their deck templates, and the benches' Python helpers (simulator runs, bit streams, searches, raw files, loop timing) |
| benches/blocks/ | design benches of single blocks |
| rxmodel/ | the model alone (`frontend.py`, `pda.py`, `ber.py`, `slicer.py`) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | the DFE loop's Magic script and the layout picture's generator |
| tests/ | unit tests; planted faults in tests/faults/ |
| doc/ | datasheet and its plot script, design review, failure log, input range and loop crossing runs with their table scripts, layout picture |
