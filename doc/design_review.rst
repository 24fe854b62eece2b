.. ===========================================================================
.. design_review.rst   Findings of the plan reviews
.. ===========================================================================

==============================
jolt-baseline plan review
==============================

1 Findings
==========

The findings below come from the review of the plan (Design review of the
channel plan, section 1), each a concrete failing case. Each was fixed in
the plan before design work. The last column names the test or run that
covers it, or says that it is still open because that run does not exist
yet. Figures in it come from the whole ``signoff run`` of the channel that
the README's results section names, with gm extracted, unless the entry
names another run.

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
     - ``residual`` and ``residual_mismatch`` rows (channel bench), and the
       logic bench's case of 196.23 LSB, which ends on code 196 with half
       high (``logic_bench`` row, around the model).
   * - R2
     - Bias decisions at DAC code 255 let a lagging reading settle above the
       span (0.721 MOhm, 10 pF left 10.6 mV).
     - risks residual
     - Upper decisions at DAC code 192 (0.70 V).
     - ``residual`` and ``function`` rows, and the run at 0.72 MOhm with
       10 pF (design notes, section 2.2: 0.034 to 0.154 mV at tt, ss and ff).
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
     - ``gain_error``, ``gain_error_low_baseline`` and ``function`` rows
       at ss and ff.
   * - R5
     - Plain pair with gm·Rs of 30 gave Gm 6.3 % low.
     - blocks gain error
     - Flipped voltage follower around each input device.
     - ``gain_error``, ``gain_error_mismatch`` and ``stability_local``
       rows.
   * - R6
     - Tail and output source noise referred as i·Rs was left out (352 ppm).
     - blocks resolution
     - Tail current set by the linear range, own budget line.
     - ``resolution`` row, with the noise bench's share of each block.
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
     - ``startup`` and ``wake_up`` rows.
   * - R9
     - Supply ramp with pd low left the logic in an arbitrary state.
     - minor
     - pd high during the ramp, unused states decode to reset.
     - ``logic_reset`` row, the Icarus reset test of the gate-level
       netlist, and the supply ramp with pd low (design notes, section 2.4), which
       leaves the logic in a state that depends on the corner.
   * - R10
     - A wait of 0 reused the previous decision.
     - minor
     - A wait below 1 counts as 1.
     - The logic bench's case with wait = 0, which must drive the same
       outputs as wait = 1 at every clock (``logic_bench`` row).
   * - R11
     - A shorted sensor kept 52 uA flowing.
     - minor
     - Bias index back to 0 on err.
     - ``open_sensor`` and ``shorted_sensor`` rows (channel bench at
       1e12 and 1 Ohm, tt) and the same runs at ss and ff (design
       notes, section 2.3), and the logic bench's open and shorted sensor
       cases, which end with err and done high and the bias index at 0
       (``logic_bench`` row).
   * - R12
     - The whole-channel transient might not fit the CI time.
     - risks CI time
     - Time the first run, fall back to d_cosim above 6 minutes.
     - The first channel run at tt, with the logic as 306 kit cells, did not
       finish within signoff's 30-minute limit. The channel bench runs the
       logic in d_cosim with ngspice's default trtol restored, adds the
       logic's kit-cell current in its post step, and the pd bench keeps
       the kit cells (design notes, sections 1.18 and 1.20). The README gives the time
       of the whole run. On a slower machine (2.0 GHz Xeon, 8 cores) the
       whole run took 67 and 74 minutes, and by estimate a 2-core machine of
       that speed would exceed CI's 120 minutes; that stays open as ``ci_time`` in
       ``signoff/pending`` (design notes, section 1.22).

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
     - ``dac_step`` and ``dac_step_mismatch`` rows (dacstep bench).
   * - S3
     - The resolution row is judged with the schematic transconductor.
     - risks resolution
     - Noise bench takes the extracted gm once it is drawn.
     - gm is drawn, and ``channel.toml`` gives it its layout, so every
       channel bench, the noise bench included, simulates the extracted
       gm.
   * - S4
     - At gain 8 a +18 % step from 0.70 V takes sens to 0.825 V, above the
       headroom rule.
     - risks gain error
     - Upper sens level of 0.83 V, gain-8 error at both ends of ±125 mV.
     - The gain bench measures gain 8 at both ends of ±125 mV from
       baselines of 0.70 and 0.60 V (``gain_error`` and
       ``gain_error_low_baseline``).

3 Review of the first circuit
=============================

The first whole circuit was reviewed by reading its netlists, benches,
scripts and documents, by a whole ``.ci/run`` and by one-device decks for
model validity. The findings and their fixes are listed below. Figures in the
last column come from the whole ``signoff run`` of the channel named in the
README's results section, with the extracted gm, unless the entry names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - F1
     - Resolution 1980 to 2316 ppm against 300, nearly all of it flicker
       noise of the chained bias mirrors at index 0.
     - One strong-inversion reference and one PMOS mirror per coarse range,
       kept as the schematic ``xschem/expbias.sch`` (design notes, section 1.13).
     - ``resolution`` row at every corner (169.7 ppm at worst, ss), with the noise bench
       printing each block's share of the input noise.
   * - F2
     - pfet_01v8 at 0.42/20 has no valid model at ss, hidden by signoff's
       ``ng_nomodcheck``.
     - Valid sizes only; the follower is biased from a copy of the
       reference current.
     - ``make modelcheck`` in ``make test``: every device size of the five
       netlists at tt 27 C, ss 0 C, ss 70 C, ff 0 C and ff 70 C with the
       parameter check on, and its pytest cases.
   * - F3
     - The bias-window sweep at ss and index 31 landed on an unconverged
       transient-fallback point.
     - The bias-window bench reaches each index by transients from
       power-down release and from the settled neighbour, two samples 5 us
       apart, and prints no figure from an unsettled point.
     - ``bias_window`` row at every corner (29.28 mV at worst, ss).
   * - F4
     - DAC step 0.874 mV at ff and up to 1.007 mV in mismatch, from the dump
       amplifier's offset and a second cause at ff.
     - Legs switched between vref and vss into one summing amplifier, no
       dump amplifier (design notes, section 1.14).
     - ``dac_step`` (0.798 mV at ff) and ``dac_step_mismatch`` (0.800 mV, tt, sample 5)
       rows, and ``residual_dac_step`` at 987 kOhm (0.259 mV at tt).
   * - F5
     - Rs of two resistor units, 2.0 to 2.1 % gain error in sample 4.
     - Rs of 32 units of Rd's unit, four strings of eight, drawn
       interdigitated in the gm layout (design notes, sections 1.15 and 1.16).
     - ``gain_error_mismatch`` row, 10 samples (0.979 % at worst, sample 8).
   * - F6
     - The stability bench used ideal sinks and an ideal vam, and left out
       the DAC and bias loops.
     - One copy of every block fed by its neighbours, with breaks in gm's
       local and common-mode loops, the second stage, the DAC's summing
       amplifier and the bias's reference loop. Each loop is judged at its
       worst unity crossing.
     - ``stability_local`` (53.9 degrees at worst, ff, bias loop) and the other stability rows at
       every corner and gain.
   * - F7
     - The start-up figure timed each quantity to its own final value, so a
       stuck node counted as settled.
     - Every final level is held to its expected value, and no settling
       time is printed when one is off.
     - ``startup`` row (42.4 us at worst, ss) and the stuck-trace cases of the
       settling script's tests.
   * - F8
     - The active current left out the logic.
     - The channel bench's post step runs the synthesised logic as kit
       cells at the same corner and adds its current.
     - ``active_current`` row (62.9 uA at tt, 0.045 uA of it the logic).
   * - F9
     - Gain measured from a 0.70 V baseline only.
     - The gain bench takes the baseline as a parameter.
     - Project rows ``gain_error_low_baseline`` (1.112 % at worst, ff, gain 8) and
       ``gain_error_mismatch_low_baseline`` (0.979 % at worst, sample 8).
   * - F10
     - Figures from operating points of the transient fallback, and code
       searches by ``op`` without a check.
     - The stab, gain, noise and bias benches print their state (vcm, gm's
       output common mode, the outputs) and leave their figures out when it
       is wrong.
     - The benches at every corner, in the whole run.
   * - F11
     - ``netlist_calib.py`` dropped unknown instances; the reset test bound
       ports by position.
     - Unknown instances are rejected; ports are bound by name and the last
       ``done`` value is checked.
     - pytest cases with an unmapped cell, and ``logic_reset`` with its
       planted fault.
   * - F12
     - Crossings, the run at 0.72 MOhm with 10 pF, the supply ramp with pd
       low and the open and shorted sensor at ss and ff had no record.
     - ``make crossings`` and ``make records``.
     - Design notes, section 2, failures included.
