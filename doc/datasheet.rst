.. ===========================================================================
.. datasheet.rst       Datasheet of the jolt-baseline readout channel
.. ===========================================================================

==============================
jolt-baseline readout channel
==============================

1 Description
=============

jolt-baseline is a duty-cycled readout channel for a chemiresistor in
SKY130. It resolves a change dR on a sensor whose baseline Rb lies anywhere
from 60 kOhm to 10 MOhm. An exponential current bias drives the sensor so
that Vsens = IR·Rb falls near 0.65 V, an 8-bit R-2R DAC stores the baseline
as a code, and a transconductor with a second stage amplifies only the
difference between Vsens and the DAC voltage VAM, by 8, 32 or 128. A
StrongARM comparator and a synthesised calibration search learn both codes
again after every wake-up from power-down, within 500 us at 1 MOhm on a
100 kHz clock. The two codes give Rb, and the output gives dR.

The channel contains five analog blocks and one logic block. The analog
leaves are xschem schematics, the transconductor is also drawn in Magic and
is simulated from its extracted layout, and the logic is SystemVerilog
synthesised to sky130_fd_sc_hd cells.

2 Block diagram
===============

The signal path and the calibration loop are shown below.

::

    ibias ──► expbias ──IR──► sens ──┬── sensor (Rb ∥ 5 pF, dR step)
    bias[6:0] ─┘  └─ ib_dac, ib_gm,  │
                  ib_amp             ▼
    vref ───► dac ───── vam ────► gm ══ iop/ion ══► amp ══ out± ══► pins
    dac[7:0], half ─┘                 (vcm) ◄────────┘  │ amp_gain[1:0]
                                                        ▼
    clk, pd, wait[4:0], gain[1:0] ──► calib ◄──── q ─── cmp ◄── clk
                       └──► bias[6:0], dac[7:0], half, amp_gain[1:0], done, err

The blocks and the views that the sign-off simulates are listed below.

=======  ==================================  ==============================================
Block    View simulated                      Function
=======  ==================================  ==============================================
expbias  schematic                           Sensor current IR = Ib·5^c·1.121^f, bias sinks
dac      schematic                           R-2R DAC, VAM = vref + (code + half/2)·LSB
gm       extracted layout (capacitance)      Transconductor, Gm = 1/Rs, own CMFB
amp      schematic                           Second stage, gains 8, 32 and 128, own CMFB
cmp      schematic                           StrongARM comparator with SR latch
calib    RTL in d_cosim, or kit cells        Calibration search
=======  ==================================  ==============================================

The bias code is bias[6:5] = c (00 is ×1, 01 is ×5, 10 and 11 are ×25) and
bias[4:0] = f. The search counts a linear index L from 0 to 59, with
c = L div 14 (at most 2) and f = L − 14c, so that each step of L raises IR
by 1.112 to 1.135 and index 0 gives 61.2 to 61.4 nA over the corners
(biaswin at tt, ss and ff, schematic, design notes section 1.13).

The drawn transconductor is shown below (``make layout-png``). It is one cell
of 254 × 172 um with its input pair in a common-centroid A B B A
arrangement.

.. figure:: gm_layout.png
   :width: 90 %

   Layout of gm as drawn by ``layout/gm.tcl``.

3 Pins
======

The pins of the channel and their levels are listed below.

==================  =========  ===============================================================
Pin                 Type       Level or range
==================  =========  ===============================================================
vdd, vss            supply     1.62 to 1.98 V
ibias               input      60 nA into the pin, which flows to vss also in power-down
vref                input      0.55 V, driven through at most 100 Ohm
clk                 input      100 kHz, full-swing logic level
pd                  input      high is off, and must be high while vdd ramps
wait[4:0]           input      clocks per bias decision, 0 counts as 1
gain[1:0]           input      00 is 8, 01 is 32, 10 and 11 are 128
sens                analog     sensor from 60 kOhm to 10 MOhm with 5 pF, 0.55 to 0.75 V
outp, outn          output     vcm ± 0.5 V, with vcm = vdd/2
done                output     high when calibration has finished
err                 output     high with done when no bias index puts Vsens in the span
bias[6:0]           output     stored bias code
dac[7:0]            output     stored DAC code
==================  =========  ===============================================================

pd must be held high while vdd ramps, because pd is the logic's only reset.
A supply ramp with pd low leaves the logic in a state that depends on the
corner (design notes, section 2.4). While pd is high the logic is held in
reset, so done, err, bias[6:0] and dac[7:0] are low, and the base current
still flows from ibias into its diode to vss and never through vdd. The
channel learns both codes again after each fall of pd.

The internal levels that set the headroom are listed below.

==================  ========================  =============================================
Node                Level                     Rule
==================  ========================  =============================================
sens                0.55 to 0.75 V            bias mirror, cascode and switch fit in vdd − 0.75 V
gm pair sources     0.8 to 1.35 V             Vsens + abs(Vgs) of the lvt pair
vcm, iop, ion       vdd/2 (0.81 to 0.99 V)    gm outputs and second-stage inputs saturated
outp, outn          vcm ± 0.5 V               ±1 V differential is ±7.8 mV at the input at gain 128
sens capacitance    at most 10 pF             Rb·C of at most 10 us at 1 MOhm, 100 us at 10 MOhm
==================  ========================  =============================================

4 Operating conditions
======================

Every figure of section 5 is measured under the conditions below unless its
row names others.

========================  ==================================================
Condition                 Value
========================  ==================================================
Supply                    1.62 to 1.98 V
Temperature               0 to 70 C
Corner tt                 tt devices, 1.80 V, 27 C, nominal resistors and capacitors
Corner ss                 ss devices, 1.62 V, 0 C, resistors and capacitors high
Corner ff                 ff devices, 1.98 V, 70 C, resistors and capacitors low
Base current              60 nA into ibias
Reference                 0.55 V through 100 Ohm into vref
Clock                     100 kHz
Sensor                    Rb from 60 kOhm to 10 MOhm with 5 pF, thermal noise and a dR step
Wait pins                 2 clocks
Outputs                   200 fF on outp and outn, 20 fF on done and err
========================  ==================================================

5 Electrical characteristics
============================

The table below gives each row of the specification at its corners. The
figures come from the report of the whole ``.ci/run`` on a clean clone of
commit 7575296 (51 min 49 s on 8 cores of an AMD EPYC, verdict SIGNOFF
OPEN), as the README's results section records them, and are the worst over
the corners. That record holds the worst figure and its place only, so the
figure at each of the other corners is not listed here. In every row of the
channel benches gm is simulated from its extracted layout (capacitance only)
and the other four analog blocks from their schematics. The channel bench
runs the logic as RTL in d_cosim and adds its kit-cell current, and the
power-down bench runs the logic as kit cells. The rows whose view is model
come from the real-number model with parameters from block benches on the
schematic (gm extracted) at each corner, the logic rows from Icarus, and the
flow rows from calib routed by the stock OpenROAD flow; no other figure
comes from the model.

.. list-table:: Rows of the specification (whole CI run of commit 7575296)
   :header-rows: 1
   :widths: 24 14 12 10 22 10 8

   * - Row
     - Limit
     - Worst
     - Corners
     - Where, view
     - Conditions
     - Status
   * - Bias window margin
     - at least 0 mV
     - 29.28 mV
     - tt, ss, ff
     - ss, schematic
     - 60 kOhm to 10 MOhm
     - met
   * - Residual after calibration
     - at most 0.6 mV
     - 0.348 mV
     - tt, ss, ff
     - ss, gm extracted
     - 60 kOhm and 1 MOhm
     - met
   * - Residual, 5 mismatch samples
     - at most 0.6 mV
     - 0.706 mV
     - tt
     - sample 4, gain 8, gm extracted
     - 1 MOhm
     - missed
   * - Resolution (.noise estimate)
     - at most 300 ppm
     - 169.7 ppm
     - tt, ss, ff
     - ss, gm extracted
     - 10 MOhm, gain 128
     - met
   * - Resolution, stretch
     - at most 200 ppm
     - 169.7 ppm
     - tt, ss, ff
     - ss, gm extracted
     - 10 MOhm, gain 128
     - met
   * - Gain error
     - at most 3 %
     - 0.809 %
     - tt, ss, ff
     - ss, gain 8, gm extracted
     - gains 8, 32, 128
     - met
   * - Gain error, 10 mismatch samples
     - at most 3 %
     - 0.979 %
     - tt
     - gain 8, sample 8, gm extracted
     - gains 8, 32, 128
     - met
   * - Wake-up
     - at most 500 us
     - 472 us
     - tt, ss, ff
     - every corner, gm extracted
     - 1 MOhm, 5 pF
     - met
   * - Active supply current
     - at most 120 uA
     - 62.9 uA
     - tt
     - tt, gm extracted
     - 1 MOhm
     - met
   * - Power-down current
     - at most 1 uA
     - 0.208 uA
     - ff
     - ff, logic as kit cells
     - 1.98 V, 70 C
     - met
   * - Main function at tt
     - 950 to 1050 ppm
     - 991.9 ppm
     - tt
     - tt, gm extracted
     - 1000 ppm step, gain 128
     - met
   * - Main function
     - 950 to 1050 ppm
     - 990.6 ppm
     - tt, ss, ff
     - ff, gm extracted
     - 1000 ppm step, gain 128
     - met
   * - Signal loop phase margin
     - at least 45 deg
     - 57.0 deg
     - tt, ss, ff
     - ff, gain 8, gm extracted
     - gains 8, 32, 128
     - met
   * - gm CMFB phase margin
     - at least 45 deg
     - 54.2 deg
     - tt, ss, ff
     - ff, gm extracted
     - gain 128
     - met
   * - Second-stage CMFB phase margin
     - at least 45 deg
     - 70.0 deg
     - tt, ss, ff
     - ss, gm extracted
     - gain 128
     - met
   * - Local loops phase margin
     - at least 45 deg
     - 53.9 deg
     - tt, ss, ff
     - ff, bias loop, gm extracted
     - gain 128
     - met
   * - Start-up
     - at most 50 us
     - 42.4 us
     - tt, ss, ff
     - ss, gm extracted
     - supply ramp, pd release
     - met
   * - Reset test, unknown outputs
     - at most 0
     - 0
     - none
     - gate level, Icarus
     - after reset
     - met
   * - Logic self-checking bench
     - at most 0
     - 0
     - none
     - model with RTL, Icarus
     - 67 cases
     - met
   * - Model against transistors
     - at most 5 %
     - 0.645 %
     - tt, ss, ff
     - ss, model and transistors
     - 1 MOhm, gain 128
     - met
   * - Wake-up at 10 MOhm, stretch
     - at most 3000 us
     - 2452 us
     - tt, ss, ff
     - every corner, model
     - 10 MOhm, 5 pF, wait 24
     - met
   * - Flow, setup slack
     - at least 0 ns
     - 4996.9 ns
     - slow, fast
     - slow, routed logic
     - 5 % derate
     - met
   * - Flow, hold slack
     - at least 0 ns
     - 0.120 ns
     - slow, fast
     - fast, routed logic
     - 5 % derate
     - met
   * - Flow, routing and DRC violations
     - at most 0
     - 0
     - none
     - routed logic
     - antenna too
     - met

The project holds the channel to rows of its own for cases that the rows
above would not see. Their figures come from the same run.

.. list-table:: Rows of the project (whole CI run of commit 7575296)
   :header-rows: 1
   :widths: 34 14 14 30 8

   * - Row
     - Limit
     - Worst
     - Where, view
     - Status
   * - Residual at 1.091 MOhm with 10 pF
     - at most 0.6 mV
     - 0.151 mV
     - ss, gm extracted
     - met
   * - Residual at 987 kOhm, beside the largest step reached
     - at most 0.6 mV
     - 0.259 mV
     - tt, gm extracted
     - met
   * - Open and shorted sensor
     - err high, bias code 0
     - err 1, code 0
     - tt, gm extracted
     - met
   * - Gain error from a 0.60 V baseline
     - at most 3 %
     - 1.112 %
     - ff, gain 8, gm extracted
     - met
   * - Gain error from 0.60 V, 10 mismatch samples
     - at most 3 %
     - 0.979 %
     - tt, gain 8, sample 8, gm extracted
     - met
   * - Loop phase margins at gains 8 and 32
     - at least 45 deg
     - 53.9 deg
     - ff, gain 8, gm extracted
     - met
   * - Largest DAC step
     - at most 0.83 mV
     - 0.798 mV
     - ff, schematic
     - met
   * - Largest DAC step, 5 mismatch samples
     - at most 0.83 mV
     - 0.800 mV
     - tt, sample 5, schematic
     - met
   * - Model's reading of a 1000 ppm step at 1 MOhm, gain 128
     - 950 to 1050 ppm
     - 985.8 ppm
     - ff, model
     - met

``signoff run signoff/gm.toml`` passed in the same run. The drawn gm has no
DRC error in KLayout or Magic, its LVS matches, and its gain error is
0.907 % at worst (ff, extracted layout).

The mismatch residual is not met. In sample 4 the second stage's own offset
reaches the output unscaled and adds 0.40 mV at gain 8, which calibration at
gain 128 does not see. The row stands in ``signoff/pending`` with three
recorded attempts (design notes, section 1.21).

The four planted faults of ``tests/faults/`` were caught in the same run:
the second stage's taps of gain 32 on unit 60 of Rd's strings instead of 64
by ``gain_error`` (6.84 % at ff, gain 32); its taps of gain 128 on unit 240
instead of 256 by the model's reading (924.3 ppm at ff, which
``model_agreement`` alone would not see, since the model and the
transistors move together); a bias index register left out of the reset by
the reset test (231 unknown output bits); and a bus of gm's Rs that misses
the risers of two of its four strings in the layout script, by LVS.

6 Error budgets
===============

6.1 Noise
---------

The resolution row integrates the input-referred noise from 1 to 100 Hz at
Rb = 10 MOhm and gain 128, and takes six times its rms over Vsens. ngspice
has no periodic noise analysis, so the comparator and the logic are quiet
in this estimate. The shares below come from ``signoff sim`` of the noise
bench at tt, ss and ff in the whole CI run of commit 7575296 (its post-step
logs), with gm extracted and the other blocks as schematics. Each block's share is the
root sum of squares of its devices' input noise (ngspice's summary of
``.noise``, added up per block by ``scripts/noise_ppm.py``).

====================================  ==========  ========  ========  ========
Source, uV rms from 1 to 100 Hz       Budget      tt        ss        ff
====================================  ==========  ========  ========  ========
Sensor, 4kTRb                         4.3         4.05      3.86      4.33
expbias, IR noise × Rb                20          16.87     17.06     16.85
gm, pair, Rs and current sources      9.4         7.57      8.18      6.85
dac                                   5           2.71      2.57      2.96
amp and Rd, referred through Gm       3           0.06      0.06      0.06
cmp                                   –           0.00      0.00      0.00
Bench parts outside the blocks        –           0.15      0.14      0.16
Total                                 23.5        19.12     19.48     18.93
Vsens (V)                             0.60        0.6891    0.6888    0.6860
Resolution (ppm), limit 300           235         166.46    169.74    165.54
====================================  ==========  ========  ========  ========

The budget's gm line is the root sum of its 5 uV for the pair and Rs and
8 uV for the tail and output sources. The sensor's share follows the
temperature of each corner (0 C at ss, 70 C at ff). The bias index at
10 MOhm is 1 at every corner, and the bias takes 77 to 79 % of the noise
power.

The input noise density of the same runs is plotted below, with the thermal
noise of a bare 10 MOhm at 70 C for comparison.

.. figure:: plot_noise.png
   :width: 90 %

   Input-referred noise density at 10 MOhm and gain 128 (noise bench, tt, ss
   and ff, whole CI run of commit 7575296, gm extracted).

6.2 DAC step and residual
-------------------------

The residual budget below is input-referred and holds at every gain,
because calibration runs at gain 128 whatever the gain pins select. The
figures that bear on each line are given beside it. A DAC step above 0.83 mV would let the residual
exceed 0.6 mV for an Rb whose Vsens falls beside that step.

.. list-table:: Residual budget, input-referred
   :header-rows: 1
   :widths: 34 10 56

   * - Source
     - Budget (mV)
     - Figure and run
   * - Rounding, LSB/2 with the span held at 0.2 V
     - 0.39
     - 0.388 mV at ff (span 198.05 mV over 255 steps), and half the largest
       step 0.399 mV at ff (dacstep, whole CI run of commit 7575296,
       schematic)
   * - DAC differential nonlinearity
     - 0.05
     - contained in half the largest step above, 0.011 mV at ff
   * - Comparator offset over 128
     - 0.04
     - 0.034 mV from 4.40 mV at three sigma over 30 seeds (cmp_tb, tt,
       schematic, plain ngspice, design notes section 1.3)
   * - Settling at the last decision
     - 0.04
     - not measured alone
   * - Second-stage offset moved by a gain change
     - 0.07
     - 0.40 mV at gain 8 in mismatch sample 4 (whole CI run of commit
       7575296), from an output-referred offset whose spread is 1.49 mV rms
       (design notes, section 1.21); over budget
   * - Total
     - 0.59
     - 0.348 mV without mismatch (ss, 60 kOhm), 0.706 mV in sample 4 (whole
       CI run of commit 7575296)

The DAC sweep of every code with half low gave the figures below (dacstep
at tt, ss and ff in the whole CI run of commit 7575296, DAC and expbias as
schematics, vam loaded by the gate of gm's input device).

==========  ============  ============  ==========  =============  ==========
Corner      Largest step  Least step    Span        DNL            hold
            (mV)          (mV)          (mV)        (LSB)          (mV)
==========  ============  ============  ==========  =============  ==========
tt          0.7961        0.4582        198.20      0.411          0.28
ss          0.7922        0.4565        198.23      0.413          0.25
ff          0.7982        0.4596        198.05      0.408          0.38
==========  ============  ============  ==========  =============  ==========

The least steps lie at the carries into the upper bits, whose legs are
trimmed slightly sub-binary so that no carry steps above the limit under
mismatch. hold is the largest distance of the summing node from vref over
the sweep. The steps of the same runs are plotted below.

.. figure:: plot_dac_steps.png
   :width: 90 %

   Step from each code k to k + 1, half low (dacstep, tt, ss and ff, whole
   CI run of commit 7575296, schematic).

6.3 Gain
--------

The gain error at each setting is split as below. The figures come from the
whole CI run of commit 7575296 unless a line names another run.

.. list-table:: Gain-error budget
   :header-rows: 1
   :widths: 34 10 56

   * - Source
     - Budget (%)
     - Figure and run
   * - Gm against 1/Rs, local loop gain of 100 or more
     - 1.0
     - 0.907 % at ff (gm's own gain-error row, extracted layout); the
       figure holds a share of settling after each chord
   * - Second stage, finite loop gain
     - 0.3
     - not measured alone
   * - Rd to Rs ratio at three sigma
     - 0.7
     - 0.39 % by estimate from the unit mismatch of Rs, four strings of
       eight units (design notes, section 1.15); not a simulation
   * - Total
     - 2.0
     - 0.809 % at ss, gain 8; 0.979 % in mismatch (tt, gain 8, sample 8);
       1.112 % from a 0.60 V baseline (ff, gain 8)

7 Calibration timing
====================

The logic resets while pd is high. After pd falls it retimes the release
through two flops and waits for the bias and both common-mode loops, then
searches the bias index with the DAC at code 192 (0.70 V), confirms at code
0 that Vsens lies above VAM(0), and sets the DAC code by successive
approximation from the MSB with half low. The last bias code is held for
2·wait + 1 more clocks before the first DAC decision. half rises after the
last bit, done rises and amp_gain takes the gain pins. The clocks of each
phase, counted from the first rising edge of clk after pd falls, are listed
below (``rtl/calib.sv``).

==================================================  ==============
Phase                                               Clocks
==================================================  ==============
pd falls, to the first rising edge of clk           0 to 1
Start-up, reset release and settling                6
Bias search, 6 decisions                            6·(wait + 1)
Confirmation at DAC code 0                          wait + 1
First DAC decision, last bias code held             2·wait + 2
Other 7 DAC decisions                               14
Total after the first edge                          29 + 9·wait
==================================================  ==============

The wake-up time is therefore (29 + 9·wait) clocks plus the time from the
fall of pd to the next rising edge of clk. With wait = 2 this is 470 us
after that edge, 472.0 us in the channel bench, where pd falls 2 us before
an edge (whole CI run of commit 7575296 at every corner). With
wait = 24 it is 2450 us after the edge, and the channel bench at 8.6 MOhm
with 10 pF gave 2452 us on an earlier tree (design notes, section 2.6).

The wait pins must cover the sensor's Rb·C, where C is all the capacitance
on sens. A bias step can move Vsens by most of the supply, and the decision
after it is taken wait + 1 clocks later, so the wait is chosen as the
smallest value for which (wait + 1)·T ≥ 5·Rb·C, with T = 10 us, and at least
1. Each bias decision then reads Vsens within 0.7 % of its step, well inside
the 50 mV of lag that the search tolerates, and the last bias code is held
3·(wait + 1) clocks, fifteen time constants, before the first DAC decision.
The model bench and the logic bench choose their waits by this rule. The
table below gives the largest Rb·C that each wait covers and the wake-up it
gives.

=========  ==================  =======================
wait       Rb·C up to (us)     Wake-up (us)
=========  ==================  =======================
1          4                   380 to 390
2          6                   470 to 480
4          10                  650 to 660
8          18                  1010 to 1020
16         34                  1730 to 1740
24         50                  2450 to 2460
31         64                  3080 to 3090
=========  ==================  =======================

A sensor of 10 MOhm with 5 pF (Rb·C = 50 us) needs a wait of 24 and wakes
in 2452 us on the model (model bench, figure ``wake10_us``). An Rb·C above
64 us is beyond what the wait pins can hold by this rule. A wait of at most
2 keeps the wake-up row's 500 us, and covers 1 MOhm with up to 6 pF. The
rule leaves margin, since the channel calibrated at 0.72 MOhm with 10 pF
(Rb·C = 7.2 us) and a wait of 2 within the residual limit (table below). The cases below
were calibrated on transistors.

=============  =======  ======  ==============  ==========  ================================
Rb             C        wait    Residual (mV)   Wake (us)   Run
=============  =======  ======  ==============  ==========  ================================
1 MOhm         5 pF     2       0.256 at tt     472.0       whole CI run of commit 7575296
0.72 MOhm      10 pF    2       0.034 to 0.154  472.0       design notes, section 2.2
1.091 MOhm     10 pF    2       0.151 at ss     –           whole CI run of commit 7575296
8.6 MOhm       10 pF    24      0.302 at tt     2452        design notes, section 2.6
=============  =======  ======  ==============  ==========  ================================

The run at 8.6 MOhm is of an earlier tree, with the schematic gm and the
first bias. Its repeat with the low-noise bias did not finish within the
channel bench's 20 minutes, so the present tree has no figure at 8.6 MOhm.
The run at 0.72 MOhm covers tt, ss and ff.

The wake-up of the channel at tt, 1 MOhm and 5 pF is plotted below. With
the DAC at code 192 the bias search tries indices 32, 16, 24, 20, 22 and 21
and keeps 20, the confirmation holds code 0, and the successive
approximation tries codes 128 to 98 and ends on code 99. The output then
follows the gain pins through 128, 32 and 8 and back to 128, and steps with
dR/Rb = 1000 ppm.

.. figure:: plot_wakeup.png
   :width: 90 %

   Vsens, the bias index and DAC code, and the output after pd falls
   (channel bench, tt, 1 MOhm, 5 pF, whole CI run of commit 7575296, gm
   extracted, logic as RTL in d_cosim). The dashed line marks
   the fall of pd and the dotted line the rise of done.

The codes that calibration chooses over the range of Rb are plotted below
from the sweep that the logic bench writes around the real-number model, at
60 values of Rb with 5 pF. Each Rb runs with the wait that the logic bench
chooses for it by the rule above (1 to 24 clocks), so the wake-up grows from
383 us at 60 kOhm to 2453 us at 10 MOhm. These are figures of the model at its
nominal parameters, not of transistors. At 1 MOhm the model keeps index 21
and the transistors at tt keep index 20 (wake-up plot above). On
transistors index 21 gives 0.7051 uA at tt (expbias_tb, schematic), which
puts Vsens above VAM(192), while the model's index 21 gives the ideal
0.667 uA.

.. figure:: plot_vsens_rb.png
   :width: 90 %

   Vsens after calibration and the bias index kept, against Rb (logic
   bench, real-number model at its nominal parameters in Icarus, whole CI
   run of commit 7575296).

8 Area
======

The areas below are those of the drawn or routed blocks. The other analog
blocks are not drawn.

=====================  ====================  ==========================================================
Block                  Area                  Source
=====================  ====================  ==========================================================
gm                     43,546 um²            layout, 254 × 172 um
calib, routed          6,245.7 um²           die of the OpenROAD flow, core 5,607.9 um² (whole CI run
                                             of commit 7575296)
=====================  ====================  ==========================================================

9 Plots
=======

The plots of sections 6 and 7 are drawn by ``scripts/datasheet_plots.py``
from what a whole ``signoff run signoff/channel.toml`` leaves in
``build/signoff/channel``, with ``make plots`` (PLOTDIR moves them out of
``doc``). The committed plots were drawn from the whole CI run of commit
7575296 (``make plots PLOTRUN=`` its run folder). The script
refuses a trace whose wake-up differs from the channel bench's printed
figure by more than 1 us, and a DAC sweep whose largest step differs from
the printed one by more than 1 uV.
