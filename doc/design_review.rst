Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each
finding below is a failing case worked by hand, rephrased in our terms. A second review of the plan added
cases R2-1 to R2-4. A finding marked *pending* has its row in ``signoff/pending`` until the part that covers it
is built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR-1
     - An 8 MHz open-loop crossover gives a closed-loop -3 dB of 10 to 14 MHz once the ripple pole, the port
       pole, the PFD's sampling delay and the integral path are counted, so the calibrated bandwidth misses
       at every corner.
     - high
     - Bandwidth is the closed-loop -3 dB at N = 18. The crossover is set near 6.4 MHz (R 2.7 k, Crip 1.5 pF)
       and A_target comes from the fitted model at 8 MHz closed loop.
     - ``tests/test_model.py`` checks the closed form (1.23 times crossover for one pole at five times
       crossover). The model bench's bandwidth row is pending.
   * - DR-2
     - With the logic on clk_ref alone and no count of feedback edges, band search and lock detection have no
       input and a cold start never locks.
     - high
     - ``divider_counters`` has a Gray-coded feedback counter in transistors, read through two flops.
     - ``benches/divider.sp`` prints ``gray_errors``. The cold start in the logic bench is pending.
   * - DR-3
     - TDC outputs read on the falling edge of clk_ref change within 50 ps of the read when the feedback edge
       moves by up to 2 ns during calibration, which corrupts A.
     - high
     - TDC decoding and the calibration datapath run on clk_fb and capture on its falling edge. Only the
       averaged metric crosses to clk_ref, by request and acknowledge.
     - ``benches/tdc_capture.sp`` sweeps fb over a reference period in 50 ps steps and prints
       ``capture_errors`` (0 at tt, ss and ff). The logic bench case at loop gain 0.6 is pending.
   * - DR-4
     - ``early`` settles between tens of ps and 1 ns after the reference edge that also samples it, so the
       integral path and the lock detector can decide differently.
     - medium
     - ``early`` is sampled on the falling edge of clk_ref, and the half cycle is in the integral path's delay.
     - ``benches/bbpd.sp`` prints decision time against input phase. The flow's slack rows are pending.
   * - DR-5
     - With Kvp from 2 to 4 GHz/V and R at +/-15%, the needed pump code leaves 10 to 31 at ff, the search
       fails and the default code gives 4.5 MHz.
     - high
     - The pump current is vref over a resistor of the same kind as R, so Icp R does not move with rscale. Kvp
       stays within 0.65 to 1.5 times its tt value. An end code within +/-5% of bandwidth is accepted.
     - ``benches/bias.sp`` prints the bias currents at each corner, which follow 1/rscale as the filter R
       follows rscale. The crossed Kvp extremes in the model and the logic bench cases at codes 10 and 31 are
       pending.
   * - DR-6
     - A 1 MHz DAC step once every 2 cycles gives 1.6 to 3.5 ps rms of limit cycle and 10 to 23 ps of lock
       error at cycle 30.
     - high
     - The DAC step is at most 0.5 MHz, with one step per 16 cycles in tracking.
     - The loop bench prints ``dac_step_mhz`` and runs the lock row with the DAC preset off target. The
       jitter row is pending.
   * - DR-7
     - A DAC span of 1.5 band steps leaves 0.85 to 2.7% of overlap against the 3% of band_overlap.
     - high
     - The DAC span is the largest band step plus 5%, with 32 bands and an 11-bit DAC.
     - The vco bench measures the overlap of every adjacent pair; ``tests/test_bands.py`` checks the overlap
       measurement on a known band table in both orders.
   * - DR-8
     - Calibrating at N = 17/18 after locking at N = 19 needs 4.25 GHz, beyond the DAC's reach, and relock can
       loop without end.
     - high
     - Calibration always runs at N = 18. The operating S is set afterwards and the calibrated code is scaled
       by N/18.
     - Cold starts at S = 0 and S = 3 in the model and the logic bench are pending.
   * - DR-9
     - A band search that keeps the highest band below target can leave the DAC at its rail and a 0.25 ns
       static error.
     - high
     - The nearer of the two bracketing bands is kept, the accumulator saturates, and a DAC settled in its
       outer 10% restarts the band search.
     - The saturating accumulator is checked by ``rtl/tb/integral_path_tb.sv``. The band search sweep is
       pending.
   * - DR-10
     - Both swallow bits change together at a modulation edge, so a reload between them gives N = 16 or 19 for
       one period and A grows by about 20%.
     - medium
     - Modulation is one bit, ``mod``, retimed at the divider's reload.
     - ``benches/divider.sp`` toggles ``mod`` at many offsets across a reference period and prints
       ``bad_periods``.
   * - DR-11
     - Repeating the whole model bench inside the loop bench puts CI past its 30-minute aim.
     - medium
     - The loop bench measures only what it needs, and its wall time is recorded at each corner.
     - The loop bench prints ``loop_minutes``.
   * - R2-1
     - Nothing opens the proportional path during the band and DAC searches, so a search at an off-centre band
       reads a locked count and keeps the wrong band.
     - high
     - The pump code is held at 0 during both searches (code 0 leaves vprop at vcm) and restored when the loop
       closes.
     - Pending: the sequencer and searches are not built yet.
   * - R2-2
     - Calibration measures the gain over an 83 to 128 mV swing of vprop, while the bandwidth in service depends
       on the slope at vcm. A curved port can leave the calibrated bandwidth above 9.2 MHz.
     - high
     - The model's oscillator and pump are fitted over the whole calibration swing at each corner, and the
       bandwidth is computed from the slope at vcm, with a budget on the difference.
     - Pending: the fitted model is not built yet. The case holds for this ring: a tt sweep of vprop gave
       3.0 GHz/V from 0.2 to 0.33 V and 1.6 GHz/V from 0.37 to 0.5 V (comment in ``circuits/ring_vco.sp``).
   * - R2-3
     - A reversed or dead integral path passes a lock run that starts from exact preset codes, because the
       proportional path alone removes the 100 ps step.
     - high
     - The polarity of ``early`` and ``dac_code`` is defined in the logic's port table. The lock run starts in
       the acquisition gear with the DAC preset 15 ps of static error away from target, so only a working
       integral path meets the row.
     - The loop bench (``dac_preset`` and ``dac_code_for_target`` are printed). With the detector reversed by
       ``tests/faults/bbpd_swapped.patch`` on a copy, run once at tt outside CI, the error ends at 45.8 ps
       against 0.7 ps, so the row fails.
   * - R2-4
     - ``locked`` rises after the first lock at N = 18, before calibration and the final relock at the
       requested N, so the ADC starts on the wrong clock.
     - high
     - The sequencer's lock state stays internal. The ``locked`` port rises only after the final relock at the
       operating N and falls during any later search.
     - Pending: the sequencer is not built yet.
