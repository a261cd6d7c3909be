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
configuration) on a clean clone of commit 08542f1 (2026-12-20), at the five corners of the
specification. The DFE loop (summer, tap DAC, slicer, SR latch and clock buffer) is drawn, and every
receiver bench that runs through it, the PRBS7 bench included, simulates its extraction (wiring
capacitance); the TIA, dummy, post-amplifier, offset loop and bias are simulated from their schematics.
The verdicts of that run: `dfe_loop` SIGNOFF PASS; `rx` and `crossings` SIGNOFF OPEN, with the open rows
below, each on the pending list. The datasheet, `doc/datasheet.rst`, has every row at every corner,
the model's figures and the plots.

| row | limit | result | worst corner |
|---|---|---|---|
| transimpedance | at least 74 dBohm | 77.8 dBohm (77.8 to 83.0) | ff_hot |
| bandwidth | 330 to 560 MHz | 375 MHz (375 to 496) | ss_hot |
| input noise, estimate from .noise | at most 250 nA rms | 103 nA (72 to 103) | ff_hot |
| PRBS7 errors, tap code from the model | 0 | 0 of 127 at every corner | all |
| TIA loop phase margin | at least 55 deg | 84.8 deg (84.8 to 89.4) | ss_hot |
| dummy TIA loop phase margin | at least 55 deg | 84.0 deg (84.0 to 88.1) | ss_hot |
| offset loop phase margin | at least 55 deg | 78.4 deg (78.4 to 82.4) | ss_cold |
| offset loop low-pass corner | at most 2 MHz | 439 Hz | ff_hot |
| start-up | at most 50 us | 17.9 us (12.7 to 17.9) | ss_cold |
| DFE loop delay, receiver, extracted loop | at most 720 ps | 683 ps (345 to 683) | ss_cold |
| summer plus slicer offset | sigma at most 5 mV | 4.21 mV over 30 seeds | tt |
| power | at most 15 mW at tt | 7.77 mW | tt |
| model eye against transistors | at most 15% at tt | 2.1% (model 174.3 mV, transistors 170.7 mV) | tt |
| sensitivity at 1e-12, model, best code (stretch) | at most 8 uA pp | 8.62 uA pp (5.86 to 8.62), missed at ff_hot | ff_hot |

The project's own rows, from the same run:

| row | limit | result | worst corner |
|---|---|---|---|
| DFE loop delay, one UI after the opposite decision | at most 720 ps | 691 ps (344 to 691) | ss_cold |
| DFE loop delay over 10 seeds at ss_cold | at most 720 ps | open: see pending (9 of 10 seeds 590 to 801 ps, one seed undecided) | ss_cold |
| DFE loop delay, drawn cell alone, isolated edge and running clock | at most 720 ps | 683 ps isolated, 692 ps running (345 to 683) | ss_cold |
| slicer kick, static input, clock running | at most 10% | 7.5% (0.0 to 7.5) | ff_cold |
| smallest input that flips q, opposite decision one UI earlier | at most 0.1 mV | open: 3.46 mV (0.99 to 3.46) | ss_cold |
| q at the next edge, 0.1 mV past that input | within 10% of its rail | open: 14.9% (0.02 to 14.88) | ff_hot |
| model eye against transistors at every corner | at most 15% | 9.3% (1.3 to 9.3) | ss_cold |
| vdda to slicer input, 1 to 300 MHz | at most 0.1 V/V | 0.088 V/V (0.014 to 0.088) | ss_cold |
| residual offset at the slicer, loop closed | within 15 mV, 3 sigma of 30 seeds | -8.5 to +7.2 mV | tt |
| offset-loop OTA tail, vds - vdsat | at least 50 mV | 209 mV (209 to 378) | ff_hot |
| tap DAC step, nominal at each corner and 10 seeds at tt | 0.5 to 1.5 LSB | 0.91 to 1.03 nominal, 0.83 to 1.13 over seeds | |
| tap LSB | 0.5 to 2 mV | 0.88 to 1.70 mV | |
| tap step of a 1 decision at code 16, right sign | at least 10 mV | 28.0 mV (28.0 to 58.7) | ff_cold |
| model's tap code | within the DAC | 7 to 26 | ss_cold |

### The slicer

The data slicer is a StrongARM whose regenerative pair and first-inverter PMOS are low-threshold
devices: at ss_cold both outputs fall to about 1 V before they part, where a regular NMOS has 0.2 V of
overdrive and a regular PMOS almost none. A cross-coupled pair on the first inverters' outputs lets
only one side fire, even for a 1 mV input at ff_hot, where the winning output dips to 0.9 V. Its wider output
equaliser, set and reset pull-ups and clock fall reset it before the next edge, so a real opposite
decision one UI earlier moves the loop delay by at most 8 ps (running-clock column), and its 16/0.18 um input pair and 9 um tail set the balance between offset, kick and
speed (failure log). The loop delay is measured to the last entry of the summer output into a band of
10% of the tap step around its value at the next sampling instant (datasheet).

| corner | loop, receiver ps | loop, running clock ps | clock buffer | slicer | latch | summer |
|---|---|---|---|---|---|---|
| tt | 490 | 488 | 57 | 239 | 124 | 71 |
| ss_hot | 676 | 677 | 70 | 331 | 153 | 122 |
| ss_cold | 683 | 691 | 69 | 279 | 154 | 180 |
| ff_cold | 345 | 344 | 45 | 159 | 96 | 45 |
| ff_hot | 410 | 407 | 49 | 209 | 106 | 46 |

The design target for the extracted loop was 560 ps at the worst corner, to leave room for the
adaptive mode's error slicer, trim DAC and capture flops under 620 ps. It is missed: the best figure is
683 ps at ss_cold (676 ps at ss_hot), against 685 ps before the rework with the old end point and about
810 ps with the new one. Three recorded attempts (failure log): low-threshold regenerative devices and
first inverters with a wider tail and latch pair (687 to 646 ps at ss_hot with the old end point); the
interlock, the reset devices and balanced crossovers (625 ps at ss_hot, but 741 ps at ss_cold once the
end point counted the precharge kick, which a shorter pair and a later ck fall then brought to 683 ps);
and a double-tail latch in the extracted loop with estimated wiring (513 ps at ss_hot, but 4.9 mV of
offset at the slicer and 15 to 20% of kick), not drawn. What remains is the tap step's settling inside
the 10% band before ck falls at the slow corners.

The drawn DFE loop, from the same run: 7474 um2, zero DRC errors in Magic and in the kit's KLayout deck
(density and antenna rules were not run), LVS match, and 736 fF of extracted wiring capacitance; wire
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
| tt | 14 | 18.1 / 17.9 | 174.3 / 170.7 | 2.1% | 6.00 / 8.14 | 7.77 |
| ss_hot | 17 | 29.3 / 30.6 | 185.2 / 177.6 | 4.3% | 6.05 / 9.11 | 6.28 |
| ss_cold | 26 | 28.1 / 29.9 | 183.7 / 168.0 | 9.3% | 5.86 / 8.78 | 4.92 |
| ff_cold | 10 | 8.8 / 8.6 | 135.1 / 133.0 | 1.6% | 7.42 / 8.65 | 10.32 |
| ff_hot | 7 | 9.8 / 9.6 | 118.6 / 117.1 | 1.3% | 8.62 / 10.08 | 11.26 |

The sensitivity at 1e-12 takes from the half eye the nominal trip point, 3 sigma of the offset over 10
seeds at the corner (3.4 to 5.1 mV at the summer input) and half the decision window, before the noise
counts. Together they cost 20.7 to 22.4 mV at the slicer, so the best code needs 5.9 to 8.6 uA pp and the
pin code 8.1 to 10.1 uA pp, where the trip point alone gave 1.6 to 2.4. The slicer's own noise is left
out. The kick is carried as a gain (0.866 to 0.890) and an offset (0.74 to 0.97 mV) read at plus and
minus half the eye. The worst-case SNR of the tutorial's equation (10) is 42.2 to 45.1 dB.

The prbs bench's decision margin is now a make target (`make decision-margin`), and `make input-range`
runs from 1 uA pp: at tt, 1, 2, 4, 8, 20 and 200 uA pp each decided all 127 bits with the model's code
for that swing, the model's eye within 11% of the transistors' up to 20 uA pp (`doc/input_range.csv`,
recorded from `signoff sim` on commit eb89d11, whose circuits and benches are those of 08542f1).

Crossings: `signoff/crossings.toml` holds the crossings of process, poly, supply and temperature that
bound each figure. In that run the bandwidth spans 350 to 514 MHz and the transimpedance 75.9 to 85.6
dBohm over them, and the sampling instant is found at ss, low poly, 1.71 V, -40 C (116 ps). Open there:
the vdda-to-slicer gain (0.315 V/V at fs, high poly, 1.71 V, -40 C), the slicer kick (11.1% at ff, high
poly, 1.89 V, -40 C), the loop delay at ss, low poly, 1.71 V, 85 C (770 ps, running clock 770 ps) and the
smallest input that flips q at ss, low poly, 1.71 V, -40 C (3.07 mV).

`make loop-crossings` runs the loop delay bench at 48 crossings: tt with typical and high poly, ss and ff
with high and low poly, vdda and vddd each at 1.71 and 1.89 V, and -40 and 85 C (`doc/loop_crossings.csv`,
recorded on commit 2e16c79). The longest delay is 700.2 ps (699.7 ps with vdda at 1.89 V, running clock
696.9 ps) at ss, low poly, 1.71 V, 85 C, the corner that holds the loop delay rows in
`signoff/crossings.toml`. The slowest case there is the model's tap code 6, where code 16 takes 598.7 ps.
vddd at 1.71 V adds 49 to 89 ps over 1.89 V at every corner and temperature, while vdda moves the delay
by 2 ps at most. Note that the model's tap code comes from runs at the corner's own vdd. At ss, low poly,
85 C it is code 6 with the model run at 1.71 V and at 1.89 V alike.

The TIA runs from vdda rather than through the planned PMOS current source, which did not fit 1.71 V
at ss_cold, so its current follows the corner, and so does the post-amplifier's. Power stays under the
limit at every corner, 11.3 mW at ff_hot.

The sign-off took 40 minutes (2391 s) in that run (configurations side by side on 8 cores), over the 30 minutes
that the project aims at: the PRBS7 transient, the decision-window and offset-seed runs of the prbs bench
at every corner, and the `min_input` and mismatch runs of the loop are most of it.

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
| benches/ | ngspice decks for every row, the PRBS7 command bench and its deck templates, and the benches' Python helpers (simulator runs, bit streams, searches, raw files) |
| benches/blocks/ | design benches of single blocks |
| rxmodel/ | the model alone (`frontend.py`, `pda.py`, `ber.py`, `slicer.py`) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | the DFE loop's Magic script and the layout picture's generator |
| tests/ | unit tests; planted faults in tests/faults/ |
| doc/ | datasheet and its plot script, design review, failure log, input range runs, layout picture |
