Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases through it by hand: headroom, range, stability and start-up at the worst corner, the loop budgets
and the run times. Nothing was simulated in the review. A second reading of the plan added the tap DAC
case (row 8a). Rows 9 to 14d come from a review of the first whole circuit, with every netlist and bench
read, short runs at the five corners, 17 crossings of process, passives, supply and temperature, and two
PRBS7 runs at crossings; their failing cases are as measured there. Each case is listed with its fix and
the run that covers it.

Figures in the last column of rows 9 to 14d come from the sign-off run of commit fecaca8 (``.ci/run``
on a clean clone, 2026-12-20), unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the RC ahead of the offset-loop OTA, the OTA's 10 nV/rtHz reaches the TIA input as about
       40 pA/rtHz, limited only by the OTA output pole: 250 to 390 nA rms on its own.
     - serious
     - The dominant RC (under 5 kHz) sits between the OTA and the sink gate; a light 1 MHz RC stays at
       the OTA inputs.
     - ``noise`` prints the offset loop's share (``share_offset_na``) at every corner;
       ``offset_loop`` prints the phase margin and low-pass corner.
   * - 2
     - At ff_hot the poly is 12% low and gm at fixed current falls, so a 77 dBohm typical chain lands
       at 71.5 to 73.4 dBohm, under 74.
     - serious
     - Typical target 80 dBohm, PTAT reference, ff_hot named the worst corner.
     - ``ac`` at every corner prints ``zt_dbohm`` and each stage's gain.
   * - 3
     - The stage poles as first planned give 490 to 545 MHz at tt and over 560 MHz at ff_cold.
     - serious
     - The chain is budgeted as a whole: TIA near 500 MHz, later poles at 2 GHz or above.
     - ``ac`` prints ``bw_mhz`` and the TIA's own ``tia_bw_mhz`` at every corner.
   * - 4
     - The DFE loop budget left out the clock buffer and the tap pair's wait for the latch's last tens
       of mV: about 800 ps from the clk pin, over 720.
     - serious
     - The delay runs from the clk pin of the cell; the budget is buffer 80, slicer 230, latch 150,
       tap step 160 ps.
     - ``dfe_delay`` at every corner prints the four segments.
   * - 5
     - At ss_cold the TIA stack with a current source needs 1.73 V, and a tailed post-amplifier has about
       10 mV for its tail.
     - serious
     - The post-amplifier has no tail. The TIA current source did not fit even with the kit's ss_cold
       thresholds, so the inverter runs from vdda, as the plan allowed.
     - ``ac`` prints ``sat_margin_mv``, the smallest vds - vdsat of the TIA and post-amplifier devices.
   * - 6
     - A quarter-scale dummy with no share of the photodiode has its input pole three times higher and
       45 to 50 degrees of phase margin.
     - serious
     - A 50 fF kit capacitor at the dummy input makes it an impedance-scaled replica.
     - ``dummy_loop`` at every corner.
   * - 7
     - 80 mV of open-loop offset over a 31.6 loop gain leaves 2.7 mV at the slicer, and the OTA's own
       offset is not divided by the loop gain.
     - moderate
     - Loop gain at least 34 dB at the worst corner, OTA input devices of 50 um2.
     - ``startup`` and ``ac`` print the residual at the slicer input (``residual_mv``);
       ``offset_loop`` prints the loop gain.
   * - 8
     - With the clk pin edge at the pulse peak, the slicer samples about 100 ps late, so the transistor
       eye falls 20% under the model's and the tap over-corrects.
     - moderate
     - The prbs bench measures the delay from the clock edge to the sampling instant and places the clock
       so that the slicer samples at the model's phase.
     - ``prbs`` prints ``sample_delay_ps`` (from the clock source's edge) and both eyes at that instant;
       row ``model_eye_agreement``: 3.8% at tt in the sign-off run of commit fecaca8.
   * - 8a
     - A miswired or weak tap DAC passes every row: with the tap dead about 60 mV of eye remains at tt,
       so PRBS7 is still error-free; two swapped bits leave the model's code 19 working; a DAC at half
       current at ss_cold is not seen; and the model did not take the tap weight as an input.
     - serious
     - The ``tap_weight`` bench measures the signed weight of all 32 codes at every corner, with rows on
       the smallest and largest step and the LSB. The prbs bench measures the same weights at its corner
       and gives them to the model, which picks the code from them. A row holds the model's code inside
       the DAC's range.
     - ``tap_weight`` (rows ``tap_step_min``, ``tap_step_max``, ``tap_lsb``) and ``prbs``
       (row ``tap_range``) at every corner.
   * - 9
     - Slicer kickback at the sampling instant: as the 16/0.3 um input pair turns on it draws gate charge
       from the summer outputs, and the slicer-input difference dips 30 to 37% for about 40 ps at the
       sampling instant. In the tt PRBS7 run the eye was 272 mV 60 ps before the instant, 187 mV at it.
     - serious
     - Cancellation devices and neutralising devices held the kick under 8% on the schematic, but in the
       drawn cell their timing moved with the wiring (34% at ss_hot) and they slowed the loop by 60 and
       115 ps at ss_cold, so they went out. The drawn cell couples the clock and the set and reset
       outputs equally into both inputs, and what remains is the pair's own kick.
     - Row ``slicer_kick`` (``kick`` bench) at every corner: -2.5 to 7.6%. At the crossings it reaches
       12.1% (ff, high poly, 1.89 V, -40 C), a row of ``signoff/crossings.toml`` that stands unmet in
       ``signoff/pending``. Row ``model_eye_agreement``: at tt the model's eye, its worst-case eye of
       198.2 mV times the sampling gain of 0.910 from its block run, is 180.4 mV against 173.8 mV on the
       transistors (3.8%); the decision margin reads 192 mV.
   * - 10
     - Decision lost when ck falls: sb = nand(ck, sn) withdraws set as ck falls, so at ss_hot 0.65 mV at
       the slicer left q unchanged and the previous bit repeated.
     - serious
     - The ``min_input`` bench bisects the smallest input of either sign that sets q right from the
       opposite decision. Faster regeneration and a balanced drawing took the window down, but it is
       set by the slicer's regeneration against the time ck is high (failure log: decision window at
       the slow corners).
     - Row ``slicer_min_input`` at every corner: 0.64 mV (tt) to 3.36 mV (ss_cold) against 0.1 mV,
       unmet after three attempts and listed in ``signoff/pending``.
   * - 11
     - No supply rejection in band: vtia followed vdda at 0.355 V/V and the reference at 0.027, so vdda
       reached the slicer-input difference at 0.92 V/V at 1 MHz and 1.03 at 100 MHz (tt).
     - serious
     - The dummy's filter capacitor is split between vdda and vss in the TIA's supply ratio, and a PMOS
       gate from iin to vdda holds the TIA's own ratio flat to 300 MHz.
     - Row ``supply_rejection`` (``supply`` bench, largest gain from 1 to 300 MHz) at every corner:
       0.015 to 0.088 V/V. At the crossings it reaches 0.315 V/V (fs, high poly, 1.71 V, -40 C), unmet and
       listed in ``signoff/pending``.
   * - 12
     - DFE loop delay margin before drawing: inner nodes carried no wire load; loads 2.5 times the listed
       ones took ss_hot from 541 to 627 ps.
     - serious
     - The loop was drawn and its extraction simulated instead of estimates: the slicer lost its
       cancellation and neutralising devices, and its regenerative pair and first inverters were
       re-sized for the drawn wiring.
     - Row ``loop_delay`` of ``signoff/dfe_loop.toml`` on the extracted cell alone: 392 to 687 ps
       (ss_cold); row ``dfe_loop_delay`` in the receiver: 390 to 685 ps. The same receiver bench on the
       schematic gives 223 to 424 ps (``signoff sim signoff/rx.toml dfe_delay --schematic``, same
       commit).
   * - 13
     - Bandwidth at crossings of poly and transistor corners: 571 to 669 MHz where low poly meets tt or
       ss transistors, 340 MHz at ff with high poly, 1.89 V, 85 C.
     - serious
     - The TIA inverter went to longer channels with longer loads, which hold its open-loop gain between
       5.5 and 6.1, and the feedback resistor became one 1.41 um strip.
     - ``signoff/crossings.toml``, the crossings that bound each figure: bandwidth 350 to 514 MHz.
   * - 14a
     - Summer resistors that Magic's res_high_po cannot draw: w = 4, and w = 8 at l = 0.5 um, mostly
       contact head.
     - moderate
     - Loads of two 1 kohm strips a side and degeneration of four 240 ohm strips, all 5.73 um wide.
     - LVS of the drawn cell in ``signoff/dfe_loop.toml``: 106 devices and 14 ports match.
   * - 14b
     - Ideal stand-ins in the DFE benches: B-sources for the bias block and an ideal source behind
       150 ohm for the TIA, and no clk wire.
     - moderate
     - The receiver benches of the loop drive the whole receiver at its pins; the cell-alone bench
       drives its inputs through kit resistors at the post-amplifier's output impedance and its bias
       and clock pins through real source impedances.
     - Rows ``dfe_loop_delay``, ``slicer_offset``, ``slicer_kick``, ``slicer_min_input`` and ``prbs``,
       and ``loop_delay`` of ``signoff/dfe_loop.toml``.
   * - 14c
     - Offset margin: 4.16 mV sigma over 30 seeds, upper 95% bound about 5.6 mV.
     - moderate
     - The slicer's tail kept small so that its pair has gain before the regenerative pair takes over,
       and the summer loads as wide 5.73 um strips (failure log: slicer offset at the higher input common
       mode). The figure is read with the drawn, extracted slicer.
     - Row ``slicer_offset``: 3.79 mV sigma over 30 seeds at tt.
   * - 14d
     - Offset-loop OTA tail 33 mV from triode at ff_hot.
     - moderate
     - Tail and mirror diode at 16/4 um.
     - Row ``ota_tail_margin`` (``ac`` bench): 209 mV or more at the five corners, 107 mV at ff, high poly,
       1.89 V, 85 C in ``signoff/crossings.toml``.

Review of the specification as built
------------------------------------

The receiver of the first datasheet was read block by block and bench by bench against the run folders
of a clean-clone run, the model was checked against the optical receiver tutorial's Table I front end,
and the short benches ran at 17 crossings of process, poly, supply and temperature, with PRBS7 at two of
them. PRBS7 runs at the low end of the input range followed (rows 25 to 27). Rows 19 to 24 belong to the
review of the adaptation plan and come with that mode. Figures in the last column come from the sign-off
run of commit 08542f1 (``.ci/run`` on a clean clone, 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The 1e-12 sensitivity used only the nominal trip point. With the offset at 3 sigma and half the
       decision window it was 5.5 to 7.2 uA pp instead of 1.66 to 2.40, and the pin code served only
       from 7.5 to 9.1 uA pp.
     - serious
     - The model's margin subtracts the nominal trip point, 3 sigma of the summer-plus-slicer offset
       over 10 seeds at the corner, and half the decision window from the ``min_input`` deck with the
       opposite decision one UI earlier. The slicer's own noise is left out, and the bench says so.
     - ``prbs`` at every corner prints each term and both figures: best code 5.9 to 8.6 uA pp (the
       stretch row's 8 uA pp is missed at ff_hot), pin code 8.1 to 10.1 uA pp, against 1.6 to 2.4 uA pp
       from the trip point alone; the terms add up to 20.7 to 22.4 mV at the slicer.
   * - 16
     - The DFE loop took 685 ps of 720 at ss_cold with one isolated edge, nominal devices and the first
       crossing of 90% as its end point; the slicer took 375 to 405 ps against 230 budgeted.
     - serious
     - The slicer was reworked (LVT regenerative devices and first-inverter PMOS, a cross-coupled
       interlock on the first inverters, a 16/0.18 um pair, larger reset devices) and redrawn. The
       delay benches end at the last entry into the 10% band and add a running-clock case and 10
       mismatch seeds at ss_cold.
     - Rows ``dfe_loop_delay`` 345 to 683 ps and ``running_loop_delay`` 344 to 691 ps (ss_cold); the
       cell alone ``loop_delay`` and ``running_loop_delay`` in ``signoff/dfe_loop.toml``. The 560 ps
       design target is missed (README). Row ``dfe_loop_delay_mismatch`` stands unmet in
       ``signoff/pending``: 590 to 801 ps over 9 seeds, and one seed's offset is larger than the 10 mV
       input.
   * - 17
     - At ss, low poly, 1.71 V, -40 C a step to +4 mV at the slicer dipped to -1.5 mV at the sampling
       instant and was decided 0, and the prbs bench found no sampling instant there.
     - serious
     - The reworked slicer, whose kick is 0.04 to 7.5% at the five corners, and a sampling-delay search
       with a step large against the window.
     - ``signoff/crossings.toml`` at that crossing: ``sample_delay`` finds the instant, and
       ``slicer_min_input`` reads 3.07 mV, unmet and listed in ``signoff/pending``.
   * - 18
     - Moderate findings: the window's pending reason did not match its run; the cell-alone delay bench
       drove its inputs 0.3 V low and biased from B-sources; the model was held to the transistors at tt
       only; the tap weights came from schematics of a drawn block; the crossings file claimed its loop
       delay was worst at the locked corners; the slicer's noise was in no figure; the worst-case SNR
       was half-eye over sigma; two supply-gain crossings were not named; a CI run took 31 minutes.
     - moderate
     - The window's reason is restated from its own run. The cell-alone bench runs through the
       post-amplifier at its operating point and the bias block. Row ``model_eye_agreement_corners``.
       The prbs bench's tap weights come from the extraction (the ``tap_weight`` row bench still holds
       the summer and DAC schematics). The crossings file gets the loop delay at ss, low poly, 1.71 V,
       85 C. The slicer's noise is stated as left out. ``snr_wc_db`` follows the tutorial's equation
       (10) and ``half_eye_snr_db`` is the old figure. The supply reason names 0.117 and 0.143 V/V.
     - Row ``model_eye_agreement_corners``: 1.3 to 9.3%. The crossings loop delay reads 770 ps, unmet
       and pending. The sign-off configurations run side by side and print their wall times; the CI
       time is in the README.
   * - 25
     - With the clock running, a 1 after a 0 needed 1.7 mV above the static trip point at tt, and near
       it dout was still between 1.0 and 1.4 V at the next edge; 25 errors in 1016 bits at 0.7 uA pp.
     - serious
     - The slicer forgets in the clock's low phase: a four times wider output equaliser, set and reset
       pull-ups at 6 um and a faster falling ck, and the interlock, which keeps a small input from
       firing both sides.
     - ``min_input`` with the opposite decision made by an edge one UI earlier, both directions:
       0.99 to 3.46 mV (12.5 mV at ss_cold before the rework), unmet against 0.1 mV and pending. Row
       ``slicer_q_level``: q within 1.6% of its rail at the next edge at four corners, 14.9% at ff_hot,
       pending.
   * - 26
     - The sampling gain ran from 0.91 at 20 uA pp to 1.47 at 0.7 uA pp, so the model's eye was 39% high
       at 1 uA pp.
     - moderate
     - The prbs bench reads the sampled input with the clock running and still at plus and minus half
       the eye, and the model carries a gain and an offset.
     - ``prbs``: gain 0.866 to 0.890 and offset 0.74 to 0.97 mV over the five corners.
   * - 27
     - The sampling-delay search stepped the photocurrent by 7.5% of the swing and found nothing at
       1 uA pp and below.
     - moderate
     - A step of 160 mV at the slicer input, through the measured transimpedance, whatever the swing.
     - ``sample_delay`` in ``signoff/crossings.toml``; ``make input-range`` from 1 uA pp.

Review of the reworked slicer
-----------------------------

The reworked slicer was read device by device and bench by bench against the run folders of a
clean-clone run, with waveforms of the loop delay at four corners and one crossing, the kick bench with
a negative step at three corners, and the receiver's delay bench at 60 crossings of process, poly,
supply and temperature. Rows 29 to 31 and 34 are not repaired yet, and row 32 only in part. Figures in
the last column come from the sign-off run of commit 9053581 (``.ci/run`` on a clean clone, 2026-12-21),
unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Against the settled step a push after ck fell held the loop at 770 to 915 ps.
     - serious
     - Preamplifier before the StrongARM, tap drivers, DAC cascode, outp and outn drawn apart.
     - Delay rows: 364 to 622 ps; ``make loop-crossings``: at most 685 ps.
   * - 29
     - The kick bench steps the input one way only; with -2 uA the kick read 12 to 14% where the row
       read 2.5 to 7.5%.
     - serious
     - Open. The kick bench still steps +2 uA only.
     - Row ``slicer_kick``: 1.1 to 3.7%, one sign.
   * - 30
     - The three sign-off runs start side by side with every core each; CI took 205 CPU-minutes and
       104 minutes on two cores.
     - serious
     - Open.
     - The CI time in the README.
   * - 31
     - The model's decision penalty counts the trip point twice where the window's wide side lies
       opposite it; a fixed 0.7 mV of kick is booked as gain; the tap weights are DC.
     - moderate
     - Open.
     - ``prbs`` prints each term at every corner.
   * - 32
     - Statements that no run shows: the loop inside its band before ck falls, the tap's settling blamed
       for the push, the mismatch row blamed on the offset alone, a sample-delay row that cannot fail.
     - moderate
     - The loop delay statements are restated from the runs of the mended loop; the ``sample_delay``
       row is open.
     - README and failure log.
   * - 33
     - ``make`` on a clean clone stopped at the delay bench, because ``signoff sim`` ran the mismatch
       row's seeds at tt.
     - serious
     - ``make`` runs the main benches with ``--samples 0``.
     - ``make`` on a clean clone of commit 9053581.
   * - 34
     - At ss_cold a 1 after a 0 reached dout late, 805 to 880 ps after the edge, with a few mV at the
       slicer.
     - serious
     - Open; no change aimed at it.
     - Row ``slicer_q_level``: 0.7 to 2.7% at the five corners; ``slicer_min_input``: 1.53 to 2.65 mV, open.
