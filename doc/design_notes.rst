.. ===========================================================================
.. design_notes.rst    Design failures met while building
.. ===========================================================================

==========================
jolt-baseline design notes
==========================

1 Failures and fixes
====================

Each failure met while building the channel is kept below with its cause and
its fix. Every figure in this document comes from the schematic (the xschem
netlists with estimated wire loads), none from a model or an extracted
layout. A block's figures come from its own bench in ``benches`` (for example
gm_tb, dac_tb, cmp_tb, amp_tb, expbias_tb, expbias_noise, dacstep), run in
plain ngspice at the corner named, unless the paragraph names a bench of
``signoff sim`` (channel, gain, noise, stab, biaswin). stab_gm and stab_amp
were loop-gain benches of one block each, which the channel's stab bench
replaced. Figures of a state that was changed later describe that earlier
state, as the paragraph says.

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

1.5 Transconductor, loops and noise
-----------------------------------

The common-mode loop was made stable by taking the large output gates out of
it. The output sources MOP and MON now sit on a fixed bias, and the loop
moves only small trim sources (0.5 uA each, degenerated by about 400 kOhm),
so the loop's internal node carries about 0.1 pF instead of about 4 pF. The
phase margin is 52 to 92 degrees at gains 32 and 128 over the corners
(stab_gm). At gain 8 the bench's operating point lands in a second state
with the second stage's input pair off, so that loop is not measured there.

The local loops were given more margin by lengthening the shunt and copy
devices to 32/16, which lowers the dominant pole at their gates. The phase
margin is 59 to 87 degrees at gain 128 and 81 to 96 degrees at gain 8.
Degenerating these devices instead cut the local loop gain to between 208
and 383 and Gm·Rs to as low as 0.955, so it was dropped.

The input noise fell from 16.2 to 7.7 uV rms at tt (gm_tb) by degenerating
the pair sinks and the PMOS bias sources with poly resistors and by the
longer copies. The copies (3.8 uV) and shunts (2.7 uV) remain the largest
contributors.

ngspice ignores mult on the kit's res_high_po_0p35. Six units in parallel
written as one instance with mult=6 gave one unit, starved the tails to
1.75 uA and pushed iop to 1.76 V. Parallel resistors are drawn as one
shorter strip or as separate instances.

With the wider swing of the copies, the gain-8 error at the ends of the
125 mV range grew to +1.46 % at ss and -1.13 % at ff, against 1 % for the
transconductor's share of the gain-error budget.

1.6 Logic in d_cosim
--------------------

In the first whole-channel run with the logic in d_cosim, calibration ended
232 us after pd fell instead of about 470 us. The threshold bridges had two
thresholds, and the unknown level between them gave the Verilog two rising
clock edges per cycle. The bridges now switch at vdd/2 with no unknown band.

1.7 Length of the channel transient
-----------------------------------

The first whole-channel transient at tt and 1 MOhm, 720 us with the logic as
306 kit cells and reltol = 1e-4, did not finish within signoff's 30-minute
limit. With the logic in d_cosim the same run took 7 min 22 s on one core at
reltol = 1e-4 and 3 min 56 s at the default 1e-3. The default moved the
gain-8 residual from 0.340 to 0.262 mV, so the channel bench keeps 1e-4.
The kit cells stay in the power-down bench, which needs their leakage and
runs for 100 us only.

1.8 Second stage
----------------

The operating point of the second stage's first bench did not converge, and
ngspice's transient fallback left false states (iop at 0.1 V, or both
outputs at 0 V). The block benches start the solver with nodesets on the
internal nodes and print the differential and common-mode output, so that a
false state shows.

The second stage's common-mode loop crossed at 1.6 MHz with 41 degrees. Its
load devices on the common-mode line were cut to 1/4 of the sense diode and
the fixed loads widened to carry about 5/6 of the pair current, which gives
66 to 69 degrees at 0.56 to 0.75 MHz (stab_amp, gm output stand-in).

At ff the signal loop at gain 8 had 44.9 degrees. Larger Miller capacitors
(10 by 10 um) bring it to 60.5 degrees.

The comparator's kick moved the differential output by about 10 mV at the
decision. A 1.5 pF capacitor between outp and outn and long (L = 4) sense
switches, which keep that capacitor out of the feedback taps, bring it to
1.6 to 2.2 mV with 50 mV on the output. The kick scales with the output, so
it never flips the sign.

Minimum-length gain-decode gates and the vcm switch leaked 198 nA at ff in
power-down. At L = 0.5 and L = 1 the second stage draws 51 nA there.

With the real transconductor in place of the stand-in, the stability bench
finds a second operating point at gain 8: iop and ion near 0.18 V, the input
pair off and both outputs near 0 V. The 416 kOhm of Rd at gain 8 carries
enough current to hold it, and the transconductor's common-mode trim cannot
pull the inputs out. The same bench finds the second stage's common-mode
loop gain negative at DC (-1256 at tt), while a 20 nA kick on the sense node
recovers in a transient within 20 us. With the second stage's common-mode
loop opened, the transconductor's common-mode loop and Rd leave an unstable
open loop, so the return ratio cannot be read as a phase margin.

1.9 Common-mode latch of the second stage
-----------------------------------------

The second operating point at gain 8 and the negative common-mode return
ratio had one cause inside the second stage. With its common-mode loop open,
its output common mode followed its input common mode with a gain of +57 at
gain 128 and +34 at gain 8: a higher input common mode raised the tail node,
the tail current grew through the tail's output resistance, and the stage
nodes fell by 1.26 V/V. Rd carried this back to iop and ion, which the
transconductor's trim held only weakly, so the inner loop was positive with
a gain above 1. In large signal the same loop held the input pair off.

The fixed loads of the first stage now take their gate from a replica of
the input pair at 1/6 of its current, so they follow the pair's current and
the input common mode no longer moves the stage nodes. Two 70 nA sinks that
do not follow the pair pull the stage nodes down when the pair starves, so
no state with the pair off can hold. The operating point without nodesets
lands in the intended state at every gain and corner, and every loop has 56
degrees or more (stab).

At ss the transconductor's common-mode trim was pinned at its limit, with
vgp at 0.17 V and iop 80 mV below vcm, and its loop gain at gain 8 was 0.23.
The trim sources and their diodes are pfet_01v8_lvt now, which keeps vgp
between 0.63 and 1.32 V over the corners. Doubling the trim with the
standard devices left vgp at 0.19 V at ss and was dropped.

1.10 Exponential bias noise
---------------------------

The noise bench gives 1980 to 2316 ppm over the corners against 300 ppm.
Nearly all of it is 1/f noise of the exponential bias at index 0: the ibias
diode and four chained nfet mirrors of 0.5/10 each add about as much as the
first, 235 uV rms in all from 1 to 100 Hz at 10 MOhm against a 20 uV share.

A low-noise design is under way beside the schematic, and its figures below
come from its own benches in plain ngspice, not from the channel. The
reference diode is a stack of 16 nfet 1/20 devices, the reference side
carries four times the output current, and each coarse range has one PMOS
mirror whose segments are switched at their gates, so no NMOS chain remains.
Its IR noise times 10 MOhm is 15.4 to 15.7 uV at tt, ss and ff, and its
bias-window margin is 28.3 to 30.4 mV. Four failures were met on the way:

- The diode segments were first switched by NMOS devices in their drains,
  which were off with the mirror line near vdd, so the DC sweep of the bias
  window landed on wrong solutions. Switching each segment at its gate, with
  idle output nodes parked at vdd, removes every floating node.
- Segments of different widths fell into different model width bins, and
  the group gains were wrong by up to three times. Every group is now made
  of identical unit devices, and its ratios are unit counts.
- The step into the x5 range moved from 1.077 at ss to 1.169 at ff with
  lvt devices at L = 4. At L = 8 it stays between 1.118 and 1.122.
- Trimming the x25 range by output width followed the narrow-width
  threshold over temperature. Trimming by unit count holds the step into it
  between 1.11 and 1.14.

IR first took 54 to 98 us to settle after pd falls, against the 50 us of the
start-up row, because the reference follower loop started from a power-down
level 0.37 V away from its working point and rang. In power-down the base
current now runs through a replica that holds the follower's gate and the
reference drain at their active levels, and the follower carries four times
its former current with a larger compensation capacitor, which brings the
settling to 14 to 29 us over the corners. Its minimum-length logic leaked
156 nA at ff, all of it in the PMOS devices, which are now at L = 0.5
(0.3 nA).

The design is kept as ``xschem/expbias_lownoise.sch``, written by
``scripts/gen_expbias_lownoise.py``, and is not in the channel yet. At ss the
bias-window sweep lands at index 31 on a point with the follower's gate at
0.77 V instead of about 1.02 V. Its device currents do not balance there, so
it is an unsettled transient fallback of ngspice's operating point (Newton,
gmin and source stepping all fail), not a DC state. A start-up injector into
either node of the follower loop made the ss sweep worse (10 to 13 wrong
indices), and a longer transient fallback (optran up to 200 us) did not
remove the point. Its bias sinks are also 5.4 % low at ff.

1.11 Operating point of the stability bench
-------------------------------------------

At ss and gain 8 the stability bench's operating point converged only
through ngspice's transient fallback, after gmin and source stepping failed,
and signoff notes that a node may then float or be unsettled. The margins of
that run (signal loop 75 degrees, common-mode loops above 80 degrees) rest
on that point. The other corners and gains converged by gmin stepping.

2 Long runs outside CI
======================

``make settle-slow`` runs the channel bench at tt with Rb = 8.6 MOhm, 10 pF
on sens and a wait of 24 clocks, where sens lags most after the last bias
step. It was run on the schematic before the common-mode range of the
second stage was widened (section 1.12). It calibrated in 2452 us, with the final bias code
held for 2·wait more clocks before the first decision of the successive
approximation, and left a residual of 0.302 mV (limit 0.6 mV). The run took
13 min 44 s on one core. Its read of the dR step (293 ppm) does not apply,
because Rb·C is 86 us and the read window opens 25 us after the step.

1.12 Common-mode range of the second stage under mismatch
---------------------------------------------------------

In mismatch sample 1 at tt the gain error was 98.5 % at gain 8 and 32 % at
gain 128. The first stage takes its load current from the replica, and the
common-mode loop steers only the small remainder through MCMLP and MCMLN,
between 0 and about 1.1 uA in all. The mismatch between the tail and the
loads needed about 1.08 uA, so the output common mode railed at 1.79 V, the
input pair went into triode, Rd pulled iop and ion up to between 1.0 and
1.65 V and the transconductor's trim shut off. The DAC search of the gain
bench then read the wrong sign. MCMLP and MCMLN were doubled to W = 0.84,
which doubles the range, and the fixed loads were narrowed to W = 5.6 to
keep the loop centred. Sample 1 now gives 0.30 % at gain 8 and 0.45 % at
gain 128. Three or four times the transconductor's trim range had not
helped (34.7 % and 24.6 %).

Sample 4 gives 2.0 to 2.1 % at every gain, with the output common mode 70 mV
below vcm. Its copy ratio matches to 0.1 %, and the likely cause, the
mismatch of the two units of Rs, has not been measured.

The sample showed only under signoff, whose ngspice start-up file sets
ngbehavior=hsa. The same deck in plain ngspice gave 0.44 %.
