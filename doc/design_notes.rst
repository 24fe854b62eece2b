.. ===========================================================================
.. design_notes.rst    Design failures met while building
.. ===========================================================================

==========================
jolt-baseline design notes
==========================

1 Failures and fixes
====================

Each failure met while building the channel is kept below with its cause and
its fix.

1.1 Bias-window bench, base current leakage
-------------------------------------------

A 100 MOhm resistor from vdd beside the 60 nA base current adds about 13 nA,
which lifts index 0 out of the window at 10 MOhm. The bench uses 10 GOhm
instead, which adds about 0.2 nA.

1.2 Transconductor, first cut
-----------------------------

The first cut of gm gave Gm·Rs of 0.967, because the input pair's own gain
(pfet_01v8_lvt at L = 1) limited how closely each source followed its gate.
The pair was lengthened to 80/8, which gives 0.995 (gm_tb at tt).

The half-size output copy drifted by about 0.5 % with the signal, because the
shunt device's drain follows the input while the copy's drain sits at vcm.
Both were given nfet cascodes on a shared bias line.

At ss with sens at 0.83 V the tail sources entered triode, with the pair's
sources at 1.45 V, and the local Gm·Rs slope rose to between 1.03 and 1.18.
Wider tails (W/L of 48 per side) bring it to 1.010.

The input noise was 36 uV rms from 1 to 100 Hz. The sinks under the pair
reach the input divided by the pair's gm, and the short nfet copies were
noisy, so the sinks went to L = 16 and the copies to L = 8, giving 16 uV.
Copies at L = 16 took the pair's drain room at ff (the gain fell to 0.41 at
vam = 0.575 V), so they stay at 16/8.

The common-mode loop of this cut was unstable at every corner (phase margin
near -16 degrees). Its two poles, the iop and ion common-mode node loaded by
the second stage's Rd and the gates of the large output devices, lie within
a decade of each other at a loop gain of about 170. The local loops had 26
degrees at tt and 19 at ff, with the second pole at the shunt gates.

1.3 Comparator
--------------

The power-down current of the first comparator cut was 80 nA at ff, because
minimum-length pfet_01v8 devices leak about 25 nA per um at 70 C with the
full supply across them. The clock driver, the pd inverter and the latch-node
buffers were lengthened to L = 0.5, which brings the comparator to 0.84 nA
(cmp_tb at ff).

The offset was 4.53 mV at three sigma with latch devices at L = 0.3. At
L = 0.5 it is 4.40 mV over 30 mismatch seeds at tt, and the input pair
(nfet_01v8, 8/2) dominates. Divided by the gain of 128 during calibration
this is 0.034 mV at the input.

The first comparator bench compared with ``>`` in the ngspice control block,
which redirects output to a file instead. Its control blocks use ``gt`` and
``lt``, and the supply is saved so that the decision threshold follows vdd.

1.4 DAC
-------

The first DAC amplifiers made 17.5 uV of noise on vam. A per-device .noise
breakdown put about 95 % of it in the undegenerated nfet mirror loads, which
were given source degeneration (gm·R near 3) and a larger input pair, for
3.7 uV (dac_tb at tt).

Larger mirror loads (8/20) put the mirror pole near the crossover, and vam
rang for about 8 us after a code step. Degenerated 4/8 loads, a 3.9 pF Miller
capacitor and a 0.5 pF lead capacitor across Rf settle it in 4 to 7 us.

The degeneration lifted the mirror node until the diode-side input device
had only 0.18 V across it, and the dump node sat 1.5 mV from the sum node.
lvt loads and a second stage made of degenerated load copies bring the
systematic difference to between -0.4 and +0.5 mV over the codes.

With the second stage degenerated its gm fell to about 8 uS, and a nulling
resistor of one unit left a right-half-plane zero near 500 kHz. Three units
restore the phase margin.

A dump amplifier pair at L = 12 raised the gain only slightly and slowed the
settling to 12.7 us, so the pair stays at L = 6. nfet_01v8 has no model bin
at L = 40, so no device in the DAC is longer than 20 um.

A deck-level .save suppressed the noise vectors in the first DAC noise run.
The noise benches save in the control block after the noise analysis.

The three upper ladder legs carry series trims that make their weights
sub-binary by about three sigma of their mismatch (MSB +0.45 %), so that the
major carries overlap. This is not enough with mismatch, because any
difference between the dump and sum nodes moves every step by about 0.15 LSB
per mV, and that difference is 1.4 to 2.3 mV in one mismatch seed. The
largest step is 0.90 to 1.01 mV in three of four seeds at tt (dacstep, tt_mm
seeds 1 to 4) against the 0.83 mV of a step that the residual allows, and it
is 0.87 mV at ff without mismatch.
