lublinkrx receive front end
===========================

lublinkrx turns the current of a photodiode into retimed bits at 1.25 Gb/s NRZ. It is transistor-level
IP in SKY130: a shunt-feedback TIA, a resistor-loaded post-amplifier, an offset-cancellation loop, and a
DFE loop of one tap (summer, 5-bit tap DAC, preamplifier, StrongARM slicer and SR latch) that is drawn in
Magic. The
front end is held to about a third of the baud rate, which buys transimpedance and lowers the noise,
and the DFE tap takes out the first postcursor that this leaves. The tap code is a static pin that the
model of the receiver picks from the pulse response.

Every figure here comes from the sign-off run of commit 9053581 (``.ci/run`` on a clean clone,
2026-12-21) unless it names another run. In that run the DFE loop is simulated from its extraction
(wiring capacitance, no wire resistance) and the other blocks from their schematics with estimated wire
loads.

Block diagram
-------------

::

               iin                                                   tap[4:0]
                |                                                       |
    PD 200 fF --+--[ tia ]--vtia--[ postamp ]--pa_p/pa_n--+--[ dfe_loop ]------------- dout
                |                    ^ vref               |   summer + tap_dac        ^
                +--< sink --[ offset_loop ]<--------------+   preamp + slicer         |
                                     |                        sr_latch                |
                                     |                        clock_buffer <-- clk ---+
                [ tia_dummy ]--------+ (filtered reference)
                [ bias ] <-- ibias (20 uA PTAT; every block is biased from it)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 8 40 42

   * - Pin
     - Type
     - Function
     - Conditions
   * - ``iin``
     - analog in
     - Photodiode current, into the pin. The offset loop sinks its mean.
     - 200 fF photodiode. Runs from 1 to 200 uA pp, mean at half the swing, are on nominal devices.
       With mismatch an untrimmed part can err at the low end, and the sensitivity row, which counts
       3 sigma of offset, gives the swing that such a part needs.
   * - ``clk``
     - digital in
     - Sampling clock. The rising edge samples the slicer input.
     - 1.25 GHz, 0 to the supply, 50 ps edges, 50% duty, from 50 ohm. About 35 fF at the pin.
   * - ``ibias``
     - analog in
     - Bias current, into the pin (a diode-connected NMOS).
     - 20 uA at 27 C, proportional to absolute temperature.
   * - ``tap[4:0]``
     - digital in
     - Tap code, static. Code 0 is no tap; each step adds about one LSB.
     - 0 or the supply. The code comes from the model at the operating point (see Input range).
   * - ``dout``
     - digital out
     - Retimed bit, CMOS. The decision of a clock edge is valid at the next rising edge.
     - 20 fF load.
   * - ``vdda``
     - supply
     - Analog supply: TIA, dummy, post-amplifier, offset loop, bias and summer.
     - 1.71 to 1.89 V.
   * - ``vddd``
     - supply
     - Supply of the preamplifier, slicer, latch and clock buffer, and of the tap DAC's cascode bias.
     - 1.71 to 1.89 V.
   * - ``vss``
     - ground
     - Common ground and substrate.
     -

Operating conditions
--------------------

The rows hold from 1.71 to 1.89 V and from -40 to 85 C. The five corners of the sign-off are tt (1.8 V,
27 C), ss_hot and ss_cold (slow devices, high poly resistance and capacitance, 1.71 V, at 85 and -40 C)
and ff_cold and ff_hot (fast devices, low poly, 1.89 V, at -40 and 85 C). Unless a figure says
otherwise, it is taken at tt with PRBS7 at 1.25 Gb/s, 20 uA pp at a 10 uA mean, and the tap code and
sampling phase that the model picks at that corner.

Where the eye is read
---------------------

Both the transistor eye and the model's eye are read at the instant where the slicer decides. The prbs
bench finds that instant by moving a photocurrent step against one clock edge until the decision flips:
at the flip the slicer input crosses zero at the sampling instant, a fixed delay after the clock
source's edge (``sample_delay_ps``). The clock is then placed so that this instant falls at the model's
sampling phase, and the eye is the lowest 1 less the highest 0 of the slicer-input difference at that
instant over the 127 compared bits.

The step is 160 mV at the slicer input, converted through the measured transimpedance, whatever the
swing, so that it is large against the slicer's decision window; the search brackets the instant and
halves it in six or seven runs.

The StrongARM's input pair takes its gate charge from the preamplifier's outputs rather than from the
summer's, so at that instant the slicer input moves by only a few percent (the kick row). The prbs bench
reads the sampled input with the clock running and with it still, for static inputs at plus and minus half
the eye, and the model carries what remains as a gain and an offset (1.001 and 0.02 mV at tt). The
decision margin is a second reading of the transistor eye: the prbs bench, run as ``make
decision-margin``, adds a photocurrent offset to the worst 1 and the worst 0 of the PRBS7 run, with eight
bits of their history, until a decision errs, and refers the offset to the slicer input through the DC
transimpedance. It is not part of the sign-off run.

How the loop delay and the smallest input are measured
------------------------------------------------------

The DFE loop delay runs from the clk pin edge, at half the supply, to the last entry of the summer output
into a band of 10% of its settled tap step, with 10 mV at the slicer input. The settled value is read
about 4 ns after the edge, with no later clock edge, once the output has stopped moving (the bench fails
if the last nanosecond still moves by a tenth of the band), so the slicer's precharge and anything else
that follows the decision count.

The ``dfe_delay`` bench of the receiver and the ``loop_delay`` bench of the drawn cell alone time eight
cases and print the worst as ``delay_ps``: a decision to 1 and a decision to 0, each at tap code 16 and at
the code that the model picks at that corner from the bench's own runs of the tap weights and the
receiver's transfer, each as an isolated edge and in a running case. In the isolated case the latch
starts from an initial condition and one clock edge is timed. In the running case a first edge 800 ps
earlier makes the opposite decision for real, the drive is trimmed for 10 mV at the timed ck edge, and the
step runs from the level that the first decision settles to (``running_delay_ps`` is the worst of these
four). The cell-alone bench drives the cell through the post-amplifier, whose inputs both sit at the dummy
TIA's reference, and biases it from the bias block, so the summer sees the receiver's common mode and
currents at every corner. Both benches take vdda and vddd apart, so ``make loop-crossings`` can set
each on its own.

The smallest input that flips q (``min_input``) is found from a real opposite decision in the same way.
At tap code 16 the first edge sees the input less the tap step (or plus it, for the other direction)
and decides the other way, and the input at the tested edge 800 ps later is bisected to 40 uV or
better. The bisection stays 10 mV short of the tap step, so the first decision always has at least
10 mV. A decision counts where q is past half the supply at the next clk pin edge. ``q_level_pct`` is the
distance of q from its rail at that edge, as a share of the supply, for an input 0.1 mV past the
threshold, the worse of the two directions.

Results
-------

Every row of the specification is met at the five corners. The DFE loop takes 364 to 622 ps in the
receiver (ss_hot), and 362 to 607 ps one UI after the opposite decision, against the settled tap step
with both decisions, code 16 and the model's code. The model's eye is within 2.1% of the transistor eye
at tt (1.0 to 6.5% at the other corners), and the stretch row, sensitivity at a BER of 1e-12 from the
model with the slicer's offset and window counted, is 5.9 to 9.5 uA pp against 8, so it is missed at
ff_cold and ff_hot.

Of the project's own rows, the smallest input that flips q one UI after the opposite decision stays
over its 0.1 mV target (1.53 mV at tt, 2.65 mV at ss_cold), and over 10 mismatch seeds at ss_cold the
loop takes 579 to 632 ps, but one seed does not decide 1 against the bench's 10 mV, because its offset is
larger. Both stand on the pending list. At the crossings of process, poly, supply and temperature in
``signoff/crossings.toml``, the vdda-to-slicer gain reaches 0.315 V/V (fs, high poly, 1.71 V, -40 C) and
the smallest input 2.21 mV (ss, low poly, 1.71 V, -40 C), over their limits and also on the pending list;
the loop delay there is 685 ps (ss, low poly, 1.71 V, 85 C, the model's code 6), the longest of the 48
crossings of ``make loop-crossings`` (``doc/loop_crossings.csv``).

The drawn DFE loop has zero DRC errors in Magic and in the kit's KLayout deck, matches its schematic
in LVS, covers 8975 um2 and carries 911 fF of extracted wiring capacitance (wire resistance is not
extracted). Its loop delay on its own (``signoff/dfe_loop.toml``) is 364 to 621 ps, and 362 to 607 ps
with the running clock.

Power is 8.5 mW at tt and 12.1 mW at ff_hot. The decision margin was not read in this run (``make
decision-margin``).

The tables below are generated from that run's ``spec/values.csv`` and run folders. The last column
of the first says what each figure comes from: transistors with the loop extracted, transistors on the
schematic (the tap weight bench holds the summer and DAC at DC), or the model.

.. include:: datasheet_tables.rst

The offset row's 30 fixed seeds run at tt alone (3.96 mV). The 10-seed figures of the prbs bench at
ff_cold and ff_hot are higher, 5.76 mV at each (model table), and a 30-seed run of the offset bench at
those corners gave 4.54 and 4.62 mV (``signoff sim`` on commit 82d9f62, whose circuits are those of the
sign-off run).

Typical curves
--------------

The plots are generated by ``make datasheet`` (``doc/plot_datasheet.py``) from the folders of the
sign-off run named above, and each says so in its corner.

.. figure:: transimpedance.png

   Transimpedance from the photodiode current to the slicer input at the five corners: the prbs
   bench's .ac run of the transistors (solid) and the model fitted to it (dotted). The dashed line is
   the 74 dBohm limit.

.. figure:: input_noise.png

   Input-referred current noise density from .noise at the five corners, an estimate with the clock
   stopped.

.. figure:: pulse_response.png

   Pulse response at the slicer input at tt, one bit of 20 uA pp: the transistors with the clock held
   still and the model, the model's cursors at its sampling phase, and the first postcursor that the
   tap leaves.

.. figure:: prbs_eye.png

   PRBS7 at tt, the slicer-input difference around each sampling instant. Left, the transistors with
   the clock running; behind the preamplifier the slicer's kick barely shows at the instant. Right, the
   model's linear waveform from its pulse response, with the tap as a step that follows each decision by
   the loop delay of the ``dfe_delay`` bench. The bars are the two eyes that the row compares: the
   model's is its worst-case eye times the sampling gain.

.. figure:: ber.png

   Bit error ratio against input amplitude from the model at tt: tap off, the code picked at 20 uA pp,
   the best code at each input, and the best code with the slicer offset at 3 sigma of the mismatch
   run (the offset row's sigma, referred to the slicer input).

.. figure:: dfe_timing.png

   The DFE loop's delay at each corner on the extracted loop, split into the clock buffer, the slicer,
   the latch and the summer's tap step, against the 720 ps limit.

.. figure:: offset_mismatch.png

   Summer-plus-slicer offset over the 30 fixed seeds of the mismatch run at tt.

.. figure:: dfe_loop_layout.png

   The drawn DFE loop (``make layout-picture``).

The model
---------

The model in ``rxmodel/`` follows Section II of the optical receiver tutorial of Radi et al. The TIA is
its equation (1) in the form of a midband transimpedance, a natural frequency, a quality factor and a
right-half-plane zero. The post-amplifier and the summer are a gain and a pole each. The prbs bench fits
these to its own .ac run of the receiver at the corner (10 MHz to 2.5 GHz), and takes the input-referred
noise spectrum from a .noise run of the same netlist, the signed weight of every tap code from a DC run
of the drawn loop's extraction with q and qb held at the rails, the nominal trip point of the summer and slicer from a bisection on their
decision, and the sampling gain and offset from four transients. From these the model gives the pulse response at
the slicer input, its cursors, the worst-case eye of peak distortion analysis with one tap (the
tutorial's equation 13, the first postcursor left as the residue of the tap), the rms noise at the
slicer input (1 MHz to 10 GHz, the tutorial's equation 14), the worst-case SNR of its equation (10),
the tap code and sampling phase that give the widest eye, and the input at which the bit error ratio
reaches 1e-12 (Q = 7.03). The worst-case SNR is that of the equation (10), the whole eye over the rms
noise (``snr_wc_db``, 44.3 dB at tt); ``half_eye_snr_db`` is 6 dB under it.

The sensitivity counts the slicer as well as the noise. From the half eye it takes the nominal trip
point, 3 sigma of the summer-plus-slicer offset over 10 fixed seeds at the corner, and half the
decision window, the larger distance from the trip point to either edge found by the ``min_input``
deck with the opposite decision made one UI earlier. At tt these are 0.90 mV, 3 x 4.90 mV at the summer
input and 0.35 mV, 23.4 mV in all at the slicer. The slicer's own noise is left out, because ngspice has
no periodic noise analysis. The figure is given for the best code at each amplitude (6.62 uA pp at tt,
code 5) and for the pin code that the model picks at 20 uA pp (8.60 uA pp, code 14); with the trip point
alone it would be 2.01 uA pp.

The transistor pulse run, with the clock held still, is a cross-check of the model's cursors, and both
are printed at each corner.

Input range
-----------

PRBS7 was run at tt at six swings from 1 to 200 uA pp, each at a mean of half its swing and with the
tap code that the model picks for it (``make input-range``, recorded in ``doc/input_range.csv`` from
``signoff sim`` on commit a2c8918, whose circuits are those of the sign-off run). The decision margin is
the photocurrent offset at which the worst 1 or the worst 0 of the run errs.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 12 12 10 14 14

   * - Swing (uA pp)
     - Code
     - Errors
     - Eye, transistors (mV)
     - Eye, model (mV)
     - Difference
     - Decision margin, 1 / 0 (uA)
     - Sensitivity, best / pin code (uA pp)
   * - 1
     - 1
     - 0
     - 8.786
     - 8.928
     - 1.6%
     - 0.108 / 0.516
     - 6.62 / 8.36
   * - 2
     - 1
     - 0
     - 19.09
     - 18.42
     - 3.5%
     - 0.607 / 0.996
     - 6.52 / 8.7
   * - 4
     - 3
     - 0
     - 38.73
     - 38.98
     - 0.7%
     - 1.37 / 1.68
     - 6.47 / 8.45
   * - 8
     - 6
     - 0
     - 77.71
     - 78.3
     - 0.8%
     - 2.95 / 3.36
     - 6.5 / 8.48
   * - 20
     - 14
     - 0
     - 192.3
     - 196.4
     - 2.1%
     - 7.9 / 7.9
     - 6.62 / 8.6
   * - 200
     - 31
     - 0
     - 670.2
     - 1696
     - 153.1%
     - 90.8 / 50.9
     - 6.69 / 8.88

Every run decided all 127 compared bits. These runs are on nominal devices: with mismatch, an untrimmed
part can err at the low end of the range, where its offset is as large as the eye. The sensitivity row,
which counts 3 sigma of the offset, gives the swing that such a part needs. From 1 to 20 uA pp the model's
eye is within 3.5% of the transistors'; at 200 uA pp the front end compresses and the linear model does
not hold. The sensitivity that the model gives at each swing stays at 6.5 to 6.7 uA pp for the best code
and 8.4 to 8.9 uA pp for the pin code. At tt the decision margin is 95 mV on each side at 20 uA pp, an
eye of 190 mV as the slicer decides, against 192 mV read at the sampling instant.

The offset loop sinks the mean photocurrent. Operating-point sweeps of the receiver (design runs on the
circuit of commit fecaca8) hold the slicer input within 5.2 mV of zero at a 100 uA mean at every corner;
at 150 uA the slow corners run out (97 mV at ss_cold, 181 mV at ss_hot).

What was not run
----------------

These were not run, and no figure here covers them:

- Wire resistance of the drawn loop (the extraction is capacitance only), and the kit's density and
  antenna rules. The TIA, dummy, post-amplifier, offset loop and bias are not drawn.
- Noise in the time domain. ngspice's devices are silent in a transient, so every noise figure is an
  estimate from .noise of the receiver with the clock stopped. The slicer's own noise, which only a
  periodic noise analysis would give, is not in it, and the PRBS7 runs have no noise.
- Clock jitter and supply noise in the PRBS7 runs, whose sign-off runs are on nominal devices. With
  mismatch, PRBS7 at 2 uA pp errs on some parts at tt: of the first ten seeds, seeds 5 and 10 made 16 and
  43 errors in 127 bits, and seed 2's run stopped in the bench's decision-window search (design runs of
  the prbs bench in a copy adapted to the kit's mismatch, circuits of commit 937ff15). Mismatch also
  enters the offset, residual offset, tap DAC and loop delay rows, the sensitivity (10 seeds at each
  corner), and the BER plot's curve at a 3 sigma offset.
- Patterns longer than PRBS7 (one period of 127 bits after 20 bits of warm-up) and runs of identical
  digits beyond seven. The model leaves out the offset loop's high-pass, whose loop crosses unity near
  0.1 MHz.
- PRBS7 at the crossings of process, poly, supply and temperature in ``signoff/crossings.toml``, and the
  input range at any corner but tt. The decision margin is taken at tt only.
- Tap adaptation and the slicer's offset trim. The tap code is a static pin; the adaptive mode that
  adds sign-sign LMS and the trim is not built yet.
- The ``tap_weight`` row bench holds the summer and DAC schematics at DC; the prbs bench's tap weights
  come from the drawn loop.
