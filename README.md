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
configuration) on a clean clone of commit 829f826 (2026-12-20), at the five corners of the
specification. The DFE loop (summer, tap DAC, slicer, SR latch and clock buffer) is drawn, and every
receiver bench that runs through it simulates its extraction (wiring capacitance); the TIA, dummy,
post-amplifier, offset loop and bias are simulated from their schematics. The result is the worst corner,
with the range over the corners where there is one. The verdicts of that run: `dfe_loop` SIGNOFF PASS;
`rx` and `crossings` SIGNOFF OPEN, with the open rows below, each on the pending list.

| row | limit | result | worst corner |
|---|---|---|---|
| transimpedance | at least 74 dBohm | 77.9 dBohm (77.9 to 83.0) | ff_hot |
| bandwidth | 330 to 560 MHz | 375 MHz (375 to 495) | ss_hot |
| input noise, estimate from .noise | at most 250 nA rms | 99 nA (69 to 99) | ff_hot |
| PRBS7 errors, tap code from the model | 0 | 0 of 127 at every corner | all |
| TIA loop phase margin | at least 55 deg | 84.5 deg (84.5 to 89.2) | ss_hot |
| dummy TIA loop phase margin | at least 55 deg | 84.0 deg (84.0 to 88.1) | ss_hot |
| offset loop phase margin | at least 55 deg | 85.7 deg (85.7 to 87.2) | ss_cold |
| offset loop low-pass corner | at most 2 MHz | 371 Hz | ff_cold |
| start-up | at most 50 us | 25.3 us (17.5 to 25.3) | ss_hot |
| DFE loop delay, receiver, extracted loop | at most 720 ps | 696 ps (377 to 696) | ss_hot |
| DFE loop delay, drawn cell alone, extracted | at most 720 ps | 699 ps (379 to 699) | ss_hot |
| summer plus slicer offset | sigma at most 5 mV | 3.36 mV over 30 seeds | tt |
| power | at most 15 mW at tt | 6.59 mW | tt |
| model eye against transistors | at most 15% at tt | open: the full model is not built yet | |
| sensitivity at 1e-12 (stretch) | at most 8 uA pp | not computed yet | |

The project's own rows, from the same run:

| row | limit | result | worst corner |
|---|---|---|---|
| slicer kick, static input, clock running | at most 10% | 8.3% (-0.7 to 8.3) | ss_cold |
| smallest input that flips q | at most 0.1 mV | open: 3.12 mV (0.74 to 3.12) | ss_cold |
| vdda to slicer input, 1 to 300 MHz | at most 0.1 V/V | 0.084 V/V (0.017 to 0.084) | ss_cold |
| residual offset at the slicer, loop closed | within 15 mV, 3 sigma of 30 seeds | -9.1 to +10.2 mV | tt |
| offset-loop OTA tail, vds - vdsat | at least 50 mV | 209 mV (209 to 378) | ff_hot |
| tap DAC step, nominal at each corner and 10 seeds at tt | 0.5 to 1.5 LSB | 0.91 to 1.03 nominal, 0.83 to 1.13 over seeds | |
| tap LSB | 0.5 to 2 mV | 0.88 to 1.70 mV | |
| tap step of a 1 decision at code 16, right sign | at least 10 mV | 28.2 mV (28.2 to 55.2) | ff_cold |
| model's tap code | within the DAC | 6 to 26 | ss_cold |

The drawn DFE loop, from the same run: 7232 um2, zero DRC errors in Magic and in the kit's KLayout
deck (density and antenna rules were not run), LVS match (106 devices, 14 ports), and 701 fF of extracted
wiring capacitance; wire resistance is not extracted. Its delay against the
schematic, the receiver's `dfe_delay` bench (clk pin to the summer output within 10% of its tap step):

| corner | schematic ps | extracted ps | clock buffer | slicer | latch | summer |
|---|---|---|---|---|---|---|
| tt | 317 | 525 | 49 | 285 | 122 | 69 |
| ss_hot | 416 | 696 | 60 | 383 | 150 | 102 |
| ss_cold | 382 | 670 | 60 | 360 | 152 | 99 |
| ff_cold | 218 | 377 | 39 | 194 | 95 | 49 |
| ff_hot | 268 | 432 | 42 | 236 | 105 | 49 |

The schematic column is `signoff sim signoff/rx.toml dfe_delay --schematic` on the same commit; the
extracted column and its segments are from the sign-off run. Wiring adds about two thirds to the loop,
most of it on the slicer's inner nodes and the summer outputs (failure log).

![DFE loop layout](doc/dfe_loop_layout.png)

`doc/dfe_loop_layout.png` is generated by `layout/plot_layout.py` from the GDS that `make layout`
builds from `layout/dfe_loop.tcl`.

The stages at each corner, from the `ac` bench of that run (gains at 10 MHz, poles where each stage's
own response is 3 dB down):

| corner | TIA kohm | TIA -3 dB MHz | post-amplifier gain | post-amplifier pole GHz | summer gain | summer pole GHz | chain dBohm | chain MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 5.40 | 449 | 1.49 | 2.47 | 1.50 | 3.71 | 81.6 | 431 |
| ss_hot | 6.27 | 392 | 1.38 | 2.03 | 1.62 | 2.96 | 82.9 | 375 |
| ss_cold | 5.80 | 391 | 1.42 | 2.12 | 1.72 | 3.14 | 83.0 | 376 |
| ff_cold | 4.51 | 513 | 1.45 | 3.15 | 1.35 | 4.85 | 78.9 | 495 |
| ff_hot | 4.76 | 479 | 1.26 | 2.96 | 1.30 | 4.54 | 77.9 | 463 |

The PRBS7 runs of that sign-off, one a corner, with the code and sampling phase that the model picked
from each corner's own pulse response and tap weights:

| corner | tap code | first postcursor mV | tap weight mV | clk pin to sampling instant ps | eye from the pulse response mV | transistor eye mV | power mW |
|---|---|---|---|---|---|---|---|
| tt | 14 | 17.5 | 18.1 | 69 | 215 | 153 | 6.59 |
| ss_hot | 18 | 30.5 | 30.9 | 93 | 227 | 163 | 5.20 |
| ss_cold | 26 | 28.1 | 28.1 | 81 | 223 | 149 | 3.88 |
| ff_cold | 10 | 8.5 | 8.8 | 49 | 167 | 115 | 9.02 |
| ff_hot | 6 | 8.4 | 8.4 | 62 | 146 | 100 | 9.84 |

The transistor eye at the slicer input is 29 to 33% smaller than the peak-distortion eye of the linear
pulse response; it was 37 to 43% before the slicer's kick was reduced. The model agreement row, which
compares a model eye from block parameters with the transistor eye, is open until that model is built.

Crossings: `signoff/crossings.toml` holds the crossings of process, poly, supply and temperature that
bound each figure, out of 65 runs of the front end's benches and 60 of the DFE loop's. In that run the
bandwidth spans 350 to 514 MHz and the transimpedance 75.9 to 85.7 dBohm over them. Two rows are open
there: the vdda-to-slicer gain reaches 0.32 V/V at fs, high poly, 1.71 V, -40 C, and the slicer kick
11.7% at ff, high poly, 1.89 V, -40 C.

The TIA runs from vdda rather than through the planned PMOS current source, which did not fit 1.71 V
at ss_cold, so its current follows the corner, and so does the post-amplifier's. Power stays under half
the limit.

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
make input-range RUN_NAME='...'     # PRBS7 at tt from 2 to 200 uA pp, into doc/input_range.csv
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
| benches/ | ngspice decks for every row, the PRBS7 command bench and its deck templates |
| benches/blocks/ | design benches of single blocks |
| rxmodel/ | the model (`frontend.py`, `pda.py`, `ber.py`) and the benches' measurement code (Python) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | the DFE loop's Magic script and the layout picture's generator |
| tests/ | unit tests; planted faults in tests/faults/ |
| doc/ | datasheet and its plot script, design review, failure log, input range runs, layout picture |
