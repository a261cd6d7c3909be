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
              +--< sink --[ offset_loop ]<--------------+   slicer + sr_latch       |
                                   |                        clock_buffer <-- clk ---+
              [ tia_dummy ]--------+ (filtered reference)
              [ bias ] <-- ibias (20 uA PTAT; every block is biased from it)
```

## Results

Every figure below comes from one run of `.ci/run` (the unit tests and `signoff run` of every
configuration) on a clean clone of commit fecaca8 (2026-12-20), at the five corners of the
specification. The DFE loop (summer, tap DAC, slicer, SR latch and clock buffer) is drawn, and every
receiver bench that runs through it, the PRBS7 bench included, simulates its extraction (wiring
capacitance); the TIA, dummy, post-amplifier, offset loop and bias are simulated from their schematics.
The verdicts of that run: `dfe_loop` SIGNOFF PASS; `rx` and `crossings` SIGNOFF OPEN, with the open rows
below, each on the pending list. The datasheet, `doc/datasheet.rst`, has every row at every corner,
the model's figures and the plots.

| row | limit | result | worst corner |
|---|---|---|---|
| transimpedance | at least 74 dBohm | 77.8 dBohm (77.8 to 83.0) | ff_hot |
| bandwidth | 330 to 560 MHz | 375 MHz (375 to 495) | ss_hot |
| input noise, estimate from .noise | at most 250 nA rms | 103 nA (72 to 103) | ff_hot |
| PRBS7 errors, tap code from the model | 0 | 0 of 127 at every corner | all |
| TIA loop phase margin | at least 55 deg | 84.8 deg (84.8 to 89.4) | ss_hot |
| dummy TIA loop phase margin | at least 55 deg | 84.0 deg (84.0 to 88.1) | ss_hot |
| offset loop phase margin | at least 55 deg | 78.4 deg (78.4 to 82.4) | ss_cold |
| offset loop low-pass corner | at most 2 MHz | 439 Hz | ff_hot |
| start-up | at most 50 us | 17.9 us (12.7 to 17.9) | ss_cold |
| DFE loop delay, receiver, extracted loop | at most 720 ps | 685 ps (390 to 685) | ss_cold |
| DFE loop delay, drawn cell alone, extracted | at most 720 ps | 687 ps (392 to 687) | ss_cold |
| summer plus slicer offset | sigma at most 5 mV | 3.79 mV over 30 seeds | tt |
| power | at most 15 mW at tt | 7.50 mW | tt |
| model eye against transistors | at most 15% at tt | 3.8% (model 180.4 mV, transistors 173.8 mV) | tt |
| sensitivity at 1e-12, model (stretch) | at most 8 uA pp | 2.40 uA pp (1.66 to 2.40) | ff_hot |

The project's own rows, from the same run:

| row | limit | result | worst corner |
|---|---|---|---|
| slicer kick, static input, clock running | at most 10% | 7.6% (-2.5 to 7.6) | ff_cold |
| smallest input that flips q | at most 0.1 mV | open: 3.36 mV (0.64 to 3.36) | ss_cold |
| vdda to slicer input, 1 to 300 MHz | at most 0.1 V/V | 0.088 V/V (0.015 to 0.088) | ss_cold |
| residual offset at the slicer, loop closed | within 15 mV, 3 sigma of 30 seeds | -9.3 to +7.6 mV | tt |
| offset-loop OTA tail, vds - vdsat | at least 50 mV | 209 mV (209 to 378) | ff_hot |
| tap DAC step, nominal at each corner and 10 seeds at tt | 0.5 to 1.5 LSB | 0.91 to 1.03 nominal, 0.83 to 1.13 over seeds | |
| tap LSB | 0.5 to 2 mV | 0.88 to 1.70 mV | |
| tap step of a 1 decision at code 16, right sign | at least 10 mV | 28.2 mV (28.2 to 55.2) | ff_cold |
| model's tap code | within the DAC | 7 to 26 | ss_cold |

The drawn DFE loop, from the same run: 7378 um2, zero DRC errors in Magic and in the kit's KLayout
deck (density and antenna rules were not run), LVS match (106 devices, 14 ports), and 716 fF of extracted
wiring capacitance; wire resistance is not extracted. Its delay against the schematic, the receiver's
`dfe_delay` bench (clk pin to the summer output within 10% of its tap step):

| corner | schematic ps | extracted ps | clock buffer | slicer | latch | summer |
|---|---|---|---|---|---|---|
| tt | 323 | 541 | 52 | 301 | 122 | 67 |
| ss_hot | 424 | 683 | 63 | 405 | 149 | 67 |
| ss_cold | 385 | 685 | 62 | 375 | 152 | 96 |
| ff_cold | 223 | 390 | 40 | 205 | 95 | 49 |
| ff_hot | 276 | 448 | 44 | 250 | 105 | 49 |

The schematic column is `signoff sim signoff/rx.toml dfe_delay --schematic` on the same commit; the
extracted column and its segments are from the sign-off run. Wiring adds about two thirds to the loop,
most of it on the slicer's inner nodes and the summer outputs (failure log).

![DFE loop layout](doc/dfe_loop_layout.png)

`doc/dfe_loop_layout.png` is generated by `layout/plot_layout.py` from the GDS that `make layout`
builds from `layout/dfe_loop.tcl`.

### The model and the PRBS7 runs

At each corner the prbs bench runs the blocks that the model needs (the receiver's .ac transfer and
.noise spectrum, the tap weights, the slicer's trip point and its sampling gain under kick), and the
model in `rxmodel/` gives the pulse response, the cursors, the peak-distortion eye, the worst-case SNR,
the tap code, the sampling phase and the sensitivity. The transistors then run PRBS7 with that code and
phase. The two eyes are read at the instant where the slicer decides (`doc/datasheet.rst`, where the
eye is read).

| corner | tap code | first postcursor mV, model / transistors | eye mV, model / transistors | difference | sensitivity uA pp | power mW |
|---|---|---|---|---|---|---|
| tt | 14 | 18.1 / 17.9 | 180.4 / 173.8 | 3.8% | 1.94 | 7.50 |
| ss_hot | 17 | 29.2 / 30.5 | 189.8 / 180.4 | 5.2% | 2.09 | 6.03 |
| ss_cold | 26 | 28.1 / 29.8 | 190.1 / 172.7 | 10.1% | 1.66 | 4.71 |
| ff_cold | 10 | 8.8 / 8.6 | 140.7 / 136.4 | 3.2% | 1.87 | 10.0 |
| ff_hot | 7 | 9.8 / 9.6 | 122.9 / 120.0 | 2.4% | 2.40 | 10.9 |

The transistor cursors come from a pulse run with the clock held still. The model's eye is its
worst-case eye times the slicer's sampling gain (0.90 to 0.92), because the slicer's input pair draws
charge from the summer outputs just as it samples. At tt the decision margin (an offset at the input
until the worst 1 or the worst 0 of the run errs) is 96 mV on each side: 192 mV as the slicer decides.

The input range, at tt: PRBS7 at 2, 4, 8, 20 and 200 uA pp, each at a mean of half its swing and with
the model's code for it, decided all 127 bits every time (`make input-range`, recorded in
`doc/input_range.csv` from `signoff sim` on commit fecaca8). The model agrees with the transistor eye
within 4.2% from 2 to 20 uA pp; at 200 uA pp the front end compresses and the linear model does not
hold (datasheet, input range).

Crossings: `signoff/crossings.toml` holds the crossings of process, poly, supply and temperature that
bound each figure, out of 65 runs of the front end's benches and 60 of the DFE loop's. In that run the
bandwidth spans 350 to 514 MHz and the transimpedance 75.9 to 85.6 dBohm over them. Two rows are open there: the
vdda-to-slicer gain reaches 0.315 V/V at fs, high poly, 1.71 V, -40 C, and the slicer kick 12.1% at ff,
high poly, 1.89 V, -40 C.

The TIA runs from vdda rather than through the planned PMOS current source, which did not fit 1.71 V
at ss_cold, so its current follows the corner, and so does the post-amplifier's. Power stays under the
limit at every corner, 10.9 mW at ff_hot.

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
| benches/ | ngspice decks for every row, the PRBS7 command bench and its deck templates, and the benches' Python helpers (simulator runs, bit streams, searches, raw files) |
| benches/blocks/ | design benches of single blocks |
| rxmodel/ | the model alone (`frontend.py`, `pda.py`, `ber.py`, `slicer.py`) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | the DFE loop's Magic script and the layout picture's generator |
| tests/ | unit tests; planted faults in tests/faults/ |
| doc/ | datasheet and its plot script, design review, failure log, input range runs, layout picture |
