.. ===========================================================================
.. design_review.rst   Findings of the plan reviews
.. ===========================================================================

==============================
jolt-baseline plan review
==============================

1 Findings
==========

The plan was read by reviewers who had no part in it, who worked concrete
cases by hand. Each finding below was fixed in the plan before design work.
The last column names the test or run that covers it, or says that it is still
open because that run does not exist yet. Figures in it come from the whole
``signoff run`` of the channel on the schematic, unless the entry names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Half raised during the search stored a code 0.5 to 1.5 LSB low
       (60 kOhm at tt left 0.96 mV).
     - blocks residual
     - SAR runs with half low, half rises after the last bit.
     - ``residual`` and ``residual_mismatch`` rows (channel bench, met on
       the schematic); the logic bench case of 196.23 LSB is open.
   * - R2
     - Bias decisions at DAC code 255 let a lagging reading settle above the
       span (0.721 MOhm, 10 pF left 10.6 mV).
     - risks residual
     - Upper decisions at DAC code 192 (0.70 V).
     - ``residual`` and ``function`` rows (met on the schematic); the run
       at 0.72 MOhm with 10 pF is open.
   * - R3
     - Calibration at the selected gain multiplied the comparator offset by
       16 at gain 8.
     - risks residual
     - Calibrate at gain 128, apply the gain pins after done.
     - The channel bench steps the gain pins through 128, 32 and 8, and
       ``residual`` takes the worst.
   * - R4
     - pfet_01v8 input pair out of headroom at ss, lvt pair in triode at ff.
     - blocks function
     - lvt pair, drains held low by a local loop, output devices at vcm.
     - ``gain_error`` and ``function`` rows at ss and ff (met on the
       schematic).
   * - R5
     - Plain pair with gm·Rs of 30 gave Gm 6.3 % low.
     - blocks gain error
     - Flipped voltage follower around each input device.
     - ``gain_error``, ``gain_error_mismatch`` and ``stability_local`` rows
       (met on the schematic).
   * - R6
     - Tail and output source noise referred as i·Rs was left out (352 ppm).
     - blocks resolution
     - Tail current set by the linear range, own budget line.
     - ``resolution`` row (pending).
   * - R7
     - Square root taken of an rms noise figure.
     - blocks resolution as measured
     - res_ppm = 6·inoise_total/Vsens·1e6.
     - pytest known answer of 4.33 uV and 43 ppm in the tests of the noise
       script, and the noise bench.
   * - R8
     - Four start-up clocks against 100 us of settling.
     - risks wake-up
     - Six start-up clocks, 50 us start-up limit, boosted bias lines.
     - ``startup`` and ``wake_up`` rows (met on the schematic).
   * - R9
     - Supply ramp with pd low left the logic in an arbitrary state.
     - minor
     - pd high during the ramp, unused states decode to reset.
     - ``logic_reset`` row, the Icarus reset test of the gate-level
       netlist; the start-up run with pd low is open.
   * - R10
     - A wait of 0 reused the previous decision.
     - minor
     - A wait below 1 counts as 1.
     - Logic bench case with wait = 0 (open, the logic bench is not built).
   * - R11
     - A shorted sensor kept 52 uA flowing.
     - minor
     - Bias index back to 0 on err.
     - ``open_sensor`` and ``shorted_sensor`` rows (channel bench at
       1e12 and 1 Ohm); the logic bench cases are open.
   * - R12
     - The whole-channel transient might not fit the CI time.
     - risks CI time
     - Time the first run, fall back to d_cosim above 6 minutes.
     - The first channel run at tt, with the logic as 306 kit cells, did not
       finish within signoff's 30-minute limit. The channel bench runs the
       logic in d_cosim (7 min 22 s at tt), and the pd bench keeps the
       kit cells.

2 Second review
===============

A second reading of the plan found four more cases, listed below in the same
form. The fix of S1 is in the logic: the final bias code is held for 2·wait
more clocks before the first decision of the successive approximation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 1.091 MOhm with 10 pF the sixth bias decision rejects an index,
       and the SAR's MSB sees Vsens still 0.9 to 2 mV high.
     - risks residual
     - The final bias code is held 2·wait more clocks before the SAR.
     - ``residual_settle`` row at 1.091 MOhm with 10 pF (0.387 mV worst);
       the make target ``settle-slow`` at 8.6 MOhm (0.302 mV at tt).
   * - S2
     - A 0.3 % heavy MSB leaves a 1.08 mV gap at the major carry.
     - risks residual
     - Upper bit weights slightly sub-binary.
     - ``dac_step`` and ``dac_step_mismatch`` rows (dacstep bench), still
       missed and pending.
   * - S3
     - The resolution row is judged with the schematic transconductor.
     - risks resolution
     - Noise bench takes the extracted gm once it is drawn.
     - Stays in ``signoff/pending`` until gm is drawn.
   * - S4
     - At gain 8 a +18 % step from 0.70 V takes sens to 0.825 V, above the
       headroom rule.
     - risks gain error
     - Upper sens level of 0.83 V, gain-8 error at both ends of ±125 mV.
     - The gain bench measures gain 8 at both ends of ±125 mV from a
       0.70 V baseline.
