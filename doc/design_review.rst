Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases through it by hand: headroom, range, stability and start-up at the worst corner, the loop budgets
and the run times. Nothing was simulated in the review. A second reading of the plan added the tap DAC
case at the end of the table. Each case is listed with its fix and the run that covers it.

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
     - The prbs bench measures the delay from the clk pin to the sampling instant and places the clock
       so that the slicer samples at the model's phase.
     - ``prbs`` prints ``sample_delay_ps`` and the transistor eye at that instant.
   * - 9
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
