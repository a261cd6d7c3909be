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

Every figure below comes from one run of `signoff run signoff/rx.toml` on commit ae6d606
(2026-12-19), at the five corners of the specification, on the schematic: no block is drawn yet, so
nothing here is extracted. The result is the worst corner, with the range over the corners where
there is one. The verdict of that run was SIGNOFF OPEN, with one row open (below).

| row | limit | result | worst corner |
|---|---|---|---|
| transimpedance | at least 74 dBohm | 80.2 dBohm (80.2 to 86.5) | ff_hot |
| bandwidth | 330 to 560 MHz | 498 MHz (458 to 498) | ss_cold |
| input noise, estimate from .noise | at most 250 nA rms | 77 nA (58 to 77) | ff_hot |
| PRBS7 errors, tap code from the model | 0 | 0 of 127 at every corner | all |
| TIA loop phase margin | at least 55 deg | 88 deg (88 to 96) | ss_hot |
| dummy TIA loop phase margin | at least 55 deg | 90 deg (90 to 96) | ss_hot |
| offset loop phase margin | at least 55 deg | 83 deg (83 to 86) | ss_cold |
| offset loop low-pass corner | at most 2 MHz | 370 Hz | ff_cold |
| start-up | at most 50 us | 24.9 us (17.2 to 24.9) | ss_hot |
| DFE loop delay, schematic | at most 720 ps (extracted) | 541 ps (308 to 541) | ss_hot |
| summer plus slicer offset | sigma at most 5 mV | 4.16 mV over 30 seeds | tt |
| power | at most 15 mW at tt | 7.15 mW | tt |
| model eye against transistors | at most 15% at tt | open: the full model is not built yet | |
| sensitivity at 1e-12 (stretch) | at most 8 uA pp | not computed yet | |

The project's own rows, from the same run, guard the tap DAC: the signed weight of every code steps by
0.96 to 1.01 LSB, the LSB is 0.88 to 1.65 mV over corners, a 1 decision at code 16 moves the slicer
input by 28 to 53 mV the right way, and the model's tap code (7 to 19) stays inside the DAC's range.

The stages at each corner, from the `ac` bench of that run (gains at 10 MHz, poles where each stage's
own response is 3 dB down):

| corner | TIA kohm | TIA -3 dB MHz | post-amplifier gain | post-amplifier pole GHz | summer gain | summer pole GHz | chain dBohm | chain MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 6.17 | 498 | 1.87 | 3.76 | 1.39 | 7.3 | 84.1 | 487 |
| ss_hot | 7.08 | 484 | 1.80 | 3.05 | 1.49 | 5.8 | 85.6 | 470 |
| ss_cold | 6.66 | 514 | 2.00 | 3.22 | 1.59 | 6.1 | 86.5 | 498 |
| ff_cold | 5.18 | 502 | 1.78 | 4.89 | 1.27 | 9.6 | 81.4 | 495 |
| ff_hot | 5.47 | 464 | 1.55 | 4.56 | 1.21 | 9.1 | 80.2 | 458 |

The PRBS7 runs of that sign-off, one a corner, with the code and sampling phase that the model picked
from each corner's own pulse response and tap weights:

| corner | tap code | first postcursor mV | tap weight mV | clk pin to sampling instant ps | eye from the pulse response mV | transistor eye mV | power mW |
|---|---|---|---|---|---|---|---|
| tt | 12 | 15.1 | 15.2 | 108 | 313 | 187 | 7.15 |
| ss_hot | 12 | 19.8 | 20.0 | 143 | 357 | 223 | 5.25 |
| ss_cold | 19 | 17.6 | 18.0 | 129 | 371 | 210 | 4.11 |
| ff_cold | 12 | 10.6 | 10.5 | 78 | 232 | 134 | 10.34 |
| ff_hot | 7 | 10.1 | 10.4 | 91 | 199 | 120 | 10.75 |

The transistor eye at the slicer input is 37 to 43% smaller than the peak-distortion eye of the
linear pulse response. This gap is the subject of the model agreement row, which is open. It has not
been broken down yet; compression of the summer at the full swing and the slicer's residual kickback
are the first suspects.

Not run yet: the residual offset at the slicer input over mismatch samples was seen only in a block
bench of the offset loop (6 seeds at tt, -1.55 to +0.24 mV at the post-amplifier output); the
receiver-level runs above are nominal. The DFE loop is not drawn, so its delay is the schematic's.

The TIA runs from vdda rather than through the planned PMOS current source, which did not fit 1.71 V
at ss_cold, so its current follows the corner (0.43 to 1.64 mA in its block bench) and so does the post-amplifier's,
which carries about 0.7 mA a side at tt against a 0.3 mA budget. Power stays at half the limit.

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

The project needs ngspice, the SKY130 kit under `PDK_ROOT` (sky130A), Python 3 with numpy, scipy,
matplotlib and pytest, and the sign-off command `signoff`, which judges every row of the
specification over the corners and the mismatch samples. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list
in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one SPICE subcircuit a block; `dfe_loop.sp` and `rx_frontend.sp` wire them |
| benches/ | ngspice decks for every row, the PRBS7 command bench and its deck templates |
| benches/blocks/ | design benches of single blocks |
| rxmodel/ | the model and the measurement code of the benches (Python) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests; planted faults in tests/faults/ |
| doc/ | design review and failure log |
