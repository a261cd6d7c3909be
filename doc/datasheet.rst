lublinkrx receive front end
===========================

lublinkrx turns the current of a photodiode into retimed bits at 1.25 Gb/s NRZ. It is transistor-level
IP in SKY130: a shunt-feedback TIA, a resistor-loaded post-amplifier, an offset-cancellation loop, and a
DFE loop of one tap (summer, 5-bit tap DAC, StrongARM slicer and SR latch) that is drawn in Magic. The
front end is held to about a third of the baud rate, which buys transimpedance and lowers the noise,
and the DFE tap takes out the first postcursor that this leaves. The tap code is a static pin that the
model of the receiver picks from the pulse response.

Every figure here comes from the sign-off run of commit 08542f1 (``.ci/run`` on a clean clone,
2026-12-20) unless it names another run. In that run the DFE loop is simulated from its extraction
(wiring capacitance, no wire resistance) and the other blocks from their schematics with estimated wire
loads.

Block diagram
-------------

::

               iin                                                   tap[4:0]
                |                                                       |
    PD 200 fF --+--[ tia ]--vtia--[ postamp ]--pa_p/pa_n--+--[ dfe_loop ]------------- dout
                |                    ^ vref               |   summer + tap_dac        ^
                +--< sink --[ offset_loop ]<--------------+   slicer + sr_latch       |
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
     - 200 fF photodiode. Run from 2 to 200 uA pp with the mean at half the swing (1 to 100 uA).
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
     - Supply of the slicer, latch and clock buffer.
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

At that instant the slicer's input pair is turning on and draws charge from the summer outputs, which
shrinks the input difference for a few tens of ps. The kick is not a pure gain, so the prbs bench reads
the sampled input with the clock running and with it still, for static inputs at plus and minus half the
eye, and the model carries a gain and an offset (0.879 and 0.81 mV at tt). The decision itself is taken
on the whole signal, so the kick lowers the reading but not the margin. The decision margin is a second
reading of the transistor eye that shows this: the prbs bench, run as ``make decision-margin``, adds a
photocurrent offset to the worst 1 and the worst 0 of the PRBS7 run, with eight bits of their history,
until a decision errs, and refers the offset to the slicer input through the DC transimpedance. It is
not part of the sign-off run.

How the loop delay and the smallest input are measured
------------------------------------------------------

The DFE loop delay runs from the clk pin edge, at half the supply, to the end of the tap step on the
summer outputs, with 10 mV at the slicer input and tap code 16. The final value of the step is read at
the next sampling instant, one clock period after the sampling ck edge, and the end point is the last
entry into a band of 10% of the step around it. When ck falls, the slicer's precharge kicks the summer
outputs by about as much as the band. If the output is already inside the band at that moment, the
search ends there, because the kick is the slicer's kickback and not the tap settling. If it is not,
the search runs on to the final value and the kick counts. The benches also print ``settled_ps``, the
last entry with the kick always counted.

Each delay bench times two cases. In the isolated case the latch starts at 0 from an initial condition
and one clock edge is timed. In the running case the latch starts at 1, and a first edge 800 ps before
the timed one decides 0 against about twice the tap weight, so the timed edge meets a slicer and latch
left by a real decision (``running_delay_ps``). The first decision's tap step is still settling at the
timed edge, so the drive of the running case is trimmed for 10 mV at the timed ck edge. The bench of
the drawn cell alone (``loop_delay``) drives the cell through the post-amplifier, whose inputs both sit
at the dummy TIA's reference, and biases it from the bias block, so the summer sees the receiver's
common mode and currents at every corner.

The smallest input that flips q (``min_input``) is found from a real opposite decision in the same way.
At tap code 16 the first edge sees the input less the tap step (or plus it, for the other direction)
and decides the other way, and the input at the tested edge 800 ps later is bisected to 40 uV or
better. The bisection stays 10 mV short of the tap step, so the first decision always has at least
10 mV. A decision counts where q is past half the supply at the next clk pin edge. ``q_level_pct`` is the
distance of q from its rail at that edge, as a share of the supply, for an input 0.1 mV past the
threshold, the worse of the two directions.

Results
-------

Every row of the specification is met at the five corners. The DFE loop takes 345 to 683 ps in the
receiver (ss_cold), and 344 to 691 ps one UI after the opposite decision. The model's eye is within 2.1%
of the transistor eye at tt (1.3 to 9.3% at the other corners), and the stretch row, sensitivity at a BER
of 1e-12 from the model with the slicer's offset and window counted, is 5.9 to 8.6 uA pp against 8, so
it is missed at ff_hot. Of the project's own rows, the smallest input that flips q one UI after the
opposite decision stays over its 0.1 mV target (1.21 mV at tt, 3.46 mV at ss_cold), the level of q at
the next edge for an input 0.1 mV past it misses at ff_hot (14.9% of the supply from its rail), and over
10 mismatch seeds at ss_cold the loop takes 590 to 801 ps, with one seed whose offset is larger than the
bench's 10 mV. All three stand on the pending list. At the crossings of process, poly, supply and
temperature in ``signoff/crossings.toml``, the vdda-to-slicer gain reaches 0.315 V/V (fs, high poly,
1.71 V, -40 C), the slicer's kick 11.1% (ff, high poly, 1.89 V, -40 C), the loop delay 770 ps (ss, low
poly, 1.71 V, 85 C) and the smallest input 3.07 mV (ss, low poly, 1.71 V, -40 C), over their limits and
also on the pending list.

The drawn DFE loop has zero DRC errors in Magic and in the kit's KLayout deck, matches its schematic
in LVS, covers 7474 um2 and carries 736 fF of extracted wiring capacitance (wire resistance is not
extracted). Its loop delay on its own (``signoff/dfe_loop.toml``) is 345 to 683 ps, and 344 to 692 ps
with the running clock.

Power is 7.8 mW at tt and 11.3 mW at ff_hot. The decision margin was not read in this run (``make
decision-margin``).

The tables below are generated from that run's ``spec/values.csv`` and run folders. The last column
of the first says what each figure comes from: transistors with the loop extracted, transistors on the
schematic (the tap weight bench holds the summer and DAC at DC), or the model.

.. include:: datasheet_tables.rst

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
   the clock running, so the slicer's kick shows at the instant. Right, the model's linear waveform from
   its pulse response, with the tap as a step that follows each decision by the loop delay of the
   ``dfe_delay`` bench. The bars are the two eyes that the row compares: the model's is its worst-case
   eye times the sampling gain.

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
noise (``snr_wc_db``, 44.1 dB at tt); ``half_eye_snr_db`` is 6 dB under it.

The sensitivity counts the slicer as well as the noise. From the half eye it takes the nominal trip
point, 3 sigma of the summer-plus-slicer offset over 10 fixed seeds at the corner, and half the
decision window, the larger distance from the trip point to either edge found by the ``min_input``
deck with the opposite decision made one UI earlier. At tt these are -0.38 mV, 3 x 4.27 mV at the summer
input and 0.99 mV, 20.7 mV in all at the slicer. The slicer's own noise is left out, because ngspice has
no periodic noise analysis. The figure is given for the best code at each amplitude (6.00 uA pp at tt,
code 4) and for the pin code that the model picks at 20 uA pp (8.14 uA pp, code 14); with the trip point
alone it would be 1.94 uA pp.

The transistor pulse run, with the clock held still, is a cross-check of the model's cursors, and both
are printed at each corner.

Input range
-----------

PRBS7 was run at tt at six swings from 1 to 200 uA pp, each at a mean of half its swing and with the
tap code that the model picks for it (``make input-range``, recorded in ``doc/input_range.csv`` from
``signoff sim`` on commit eb89d11, whose circuits and benches are those of the sign-off run). The
decision margin is the photocurrent offset at which the worst 1 or the worst 0 of the run errs.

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
     - 7.452
     - 6.858
     - 8.0%
     - 0.277 / 0.397
     - 6.02 / 7.96
   * - 2
     - 1
     - 0
     - 17.32
     - 15.49
     - 10.6%
     - 0.765 / 0.863
     - 5.98 / 8.24
   * - 4
     - 3
     - 0
     - 34.29
     - 33.66
     - 1.8%
     - 1.59 / 1.59
     - 6.04 / 8
   * - 8
     - 6
     - 0
     - 68.97
     - 68.66
     - 0.4%
     - 3.18 / 3.18
     - 6.05 / 8.03
   * - 20
     - 14
     - 0
     - 170.7
     - 174.3
     - 2.1%
     - 7.98 / 7.98
     - 6 / 8.14
   * - 200
     - 31
     - 0
     - 583.8
     - 1524
     - 161.0%
     - 92.3 / 51.8
     - 6.14 / 8.43

Every run decided all 127 compared bits. From 1 to 20 uA pp the model's eye is within 11% of the
transistors' (10.6% at 2 uA pp, where the kick's offset part matters most); at 200 uA pp the front end
compresses and the linear model does not hold, as before. The sensitivity that the model gives at each
swing, with the slicer's trip point, offset at 3 sigma and half window, stays at 6.0 to 6.1 uA pp for
the best code and 8.0 to 8.4 uA pp for the pin code. At tt the decision margin is 96 mV on each side at
20 uA pp, an eye of 192 mV as the slicer decides, against 171 mV read at the sampling instant.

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
- Clock jitter, supply noise and mismatch in the PRBS7 runs. Mismatch enters the offset, residual offset,
  tap DAC and loop delay rows, the sensitivity (10 seeds at each corner), and the BER plot's curve at a
  3 sigma offset.
- Patterns longer than PRBS7 (one period of 127 bits after 20 bits of warm-up) and runs of identical
  digits beyond seven. The model leaves out the offset loop's high-pass, whose loop crosses unity near
  0.1 MHz.
- PRBS7 at the crossings of process, poly, supply and temperature in ``signoff/crossings.toml``, and the
  input range at any corner but tt. The decision margin is taken at tt only.
- Tap adaptation and the slicer's offset trim. The tap code is a static pin; the adaptive mode that
  adds sign-sign LMS and the trim is not built yet.
- The ``tap_weight`` row bench holds the summer and DAC schematics at DC; the prbs bench's tap weights
  come from the drawn loop.
