.. ===========================================================================
.. design_notes.rst    Design failures met while building
.. ===========================================================================

==========================
jolt-baseline design notes
==========================

1 Failures and fixes
====================

Each failure met while building the channel is kept below with its cause and
its fix. Subsections 1.1 to 1.15 give figures of the schematic (the xschem
netlists, with estimated wire loads on gm until it was drawn). From 1.16 on,
gm is simulated from its extracted layout (capacitance only) wherever a
sentence does not name the schematic; no figure here comes from a model. A
block's figures come from its own bench in ``benches`` (gm_tb, dac_tb, cmp_tb,
amp_tb, expbias_tb, expbias_noise, dacstep), run in plain ngspice at the
corner named, unless the paragraph names ``signoff sim`` or a bench of the
channel's sign-off (channel, gain, noise, stab, biaswin, startup).
stab_gm and stab_amp were loop-gain benches of one block each, which the
channel's stab bench replaced. Figures of a state that was changed later
describe that earlier state, as the paragraph says.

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

The first cut of the DAC steered each ladder leg between a summing node,
held at vref by the output amplifier, and a dump node, held at the summing
node by a second amplifier. Its steps depended on the difference between
those two nodes, so the legs are now switched at their far ends between vref
and vss, and the end of the ladder feeds the summing node (section 1.14).
The next six paragraphs describe the first cut.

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
settling to 12.7 us, so the pair stayed at L = 6. nfet_01v8 has no model bin
at L = 40, so no device in the DAC is longer than 20 um.

A deck-level .save suppressed the noise vectors in the first DAC noise run.
The noise benches save in the control block after the noise analysis.

Doubling the length of the ladder units (section 1.14) doubled Rf and raised
the noise to 4.56 uV at ff with the first cut's output amplifier (dac_tb at
ff, schematic, bias from an ideal 1 uA sink). Load degeneration of 12 units
instead of 6 then put the input pair into triode at ff, where the summing
node fell 11 mV below vref and the span shrank to 182.8 mV (dacstep at ff,
same conditions). A 40/8 pair and 5/10 loads over 8 units gave 3.39 uV at
ff, but 7.76 uV at the ff_passive_high crossing, where the loads' Vgs over
the high resistors left the pair about 0.2 V of drain room. Loads of 10/5,
of the same area and with gm·R near 4, keep 0.37 V across the pair at tt and
give 2.57 to 2.99 uV at every corner and crossing (table in section 1.14).

With a 1 uA output source and two load replicas in the output sink, the
phase margin at ff and code 255 was 38.8 degrees with the transconductor's
input pair on vam, because the degenerated sink then carried only 0.5 uA
(DAC loop-gain run at ff, schematic). A 2 uA source, four replicas and a
nulling resistor of three units give 60.8 degrees there.

In HSPICE mode ngspice solves every point of a DC sweep from its initial
guess again, so dacstep took 2 min 27 s at ff once expbias fed the DAC. The
bench sets noopiter, which skips the Newton attempt that fails at most codes
and goes straight to gmin stepping. The figures stay the same, and the run
takes 1 min 4 s at tt and about 1 min 25 s at ss and ff.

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

The noise bench gave 1980 to 2316 ppm over the corners against 300 ppm with
the first bias. Nearly all of it was 1/f noise of the exponential bias at index 0: the ibias
diode and four chained nfet mirrors of 0.5/10 each add about as much as the
first, 235 uV rms in all from 1 to 100 Hz at 10 MOhm against a 20 uV share.

A low-noise design was then drawn beside the schematic, and the figures of
this section come from its own benches in plain ngspice, not from the
channel. The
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

This candidate was first kept beside the schematic. At ss its bias-window
sweep landed at index 31 on a point with the follower's gate at 0.77 V
instead of about 1.02 V, an unsettled transient fallback of ngspice's
operating point rather than a DC state, and its bias sinks were 5.4 % low at
ff. A start-up injector into either node of the follower loop made that DC
sweep worse (10 to 13 wrong indices), and a longer transient fallback did not
remove the point. Section 1.13 gives the causes, the fixes and the design
that replaced ``expbias`` in the channel.

1.11 Operating point of the stability bench
-------------------------------------------

At ss and gain 8 the stability bench's operating point converged only
through ngspice's transient fallback, after gmin and source stepping failed,
and signoff notes that a node may then float or be unsettled. The margins of
that run (signal loop 75 degrees, common-mode loops above 80 degrees) rest
on that point. The other corners and gains converged by gmin stepping.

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

1.13 Low-noise exponential bias in the channel
----------------------------------------------

``expbias`` is now the single-reference design of section 1.10. The base
current flows into a stack of 16 nfet 1/20 devices in strong inversion, and
a PMOS follower drives their gate line gref, which a power-on boost charges
after a supply ramp. Four units of the same stack (I_N, 4 x ibias) feed the
diode of one group at a time, and each group is one PMOS mirror of identical
units whose segments are switched at their gates.
Group A (x1) uses lvt units of 3 x 0.5/20, group B (x5) pfet 0.5/8, and
groups C and E (x25, fine codes below and from 16) pfet 0.5/4 and 0.5/2. A
pfet switch with its gate at vss joins each group to sens and cascodes its
mirror. The sinks are 16 x ibias (one reference unit, then 1:4 in PMOS and
1:4 in NMOS). The faults of the candidate and those met while mending them
are listed below, with figures from expbias_tb, biaswin and a loop-gain copy
of the bench in plain ngspice at tt, ss and ff, on the schematic.

- pfet_01v8 at W = 0.42, L = 20 (the follower's bias) stops ngspice at ss
  with "Pclm is not positive", and pfet_01v8 at W = 4, nf = 4, L = 4 (the
  sink turn-around) with "Vsat at current temperature is not positive" at
  every corner. The candidate's sinks, 5.4 % low at ff, ran through the
  second, whose model put the sink diode at -0.88 V in a plain run at tt.
  Every PMOS is now a valid size repeated by unit count, and the sinks give
  0.967 to 1.011 uA.
- The follower's bias came from a gate tied to pd. It now comes from a copy
  of ibias (4 x 1/20 in series, about 4 x ibias) into a PMOS diode and two
  mirror units, about 8 x ibias. The copy first shared the sinks' diode line,
  which takes 8 us to fall from vdd after pd falls, and IR then settled in
  31 to 45 us. Its own diode at L = 1 falls in 1 us and IR settles in 27 to
  33 us. With this bias a state with no current in the follower would also
  be a DC solution, so MNSTART lifts gref while nref sits above gref, and
  is reverse biased otherwise.
- The replica that holds nref in power-down ran at a density other than the
  follower's, so nref stepped by 40 mV at release. The follower is now eight
  units of the replica (lvt 0.5/1), which brings the step to 10 mV.
- With CCOMP at 32 x 32 um the reference loop had 46.2 degrees at ff. The
  reference stack's own roll-off near 26 kHz sets the second pole, so a
  larger follower current did not help, and CCOMP at 40 x 40 um gives 61.6
  to 66.5 degrees at 15.6 to 17.5 kHz.
- The candidate trimmed group A and B by unit width (0.5 x 0.955 = 0.4775 um,
  off the 5 nm grid). Every ratio is now a unit count, chosen from the
  group gains of the sweep: A diodes 55, 49, 44, 39 and outputs 14, 22, 35,
  55; B 55, 34, 21, 13 and 70, 79, 89, 100; C 47, 30, 19, 12 and 320, 358,
  402, 449; E 21, 13, 8, 5 and 886, 997, 1125, 1269.
- The steps between groups moved over corners. Group B in lvt at L = 8
  moved the step into x5 by 1.8 %, and pfet at L = 8 by 0.4 %. Group C at
  L = 1 lost 2 % at ss, because its output had 0.38 V less across it than
  its diode, and at L = 4 the step into x25 moves by 0.8 %. Group E at L = 4
  changed by up to 1.2 % in the last 5 us of a 30 us step, and at L = 2 it
  settles.
- The I_N stack drawn as W = 4 with nf = 4 gave 3.7 x ibias in plain ngspice
  and 4.0 x under signoff's ngbehavior=hsa. Four repeated units give 4.0 x
  in both.
- The output switches of C and E were widened to 8 and 40 um, so that every
  group's top index loses at most 0.0062 % from 0.72 to 0.83 V at ss.
- In power-down the base current alone charges the 17 pF of gref, at about
  3 mV/us. In the start-up bench, where pd falls 20 us after the supply
  ramp, gref was still 0.3 to 0.4 V low at release, and the channel settled
  in 58.9 us at ss (startup, signoff sim). Three start-ups were tried in an
  expbias bench with the same ramp. An injector into gref, turned off by a
  detector on gref, gave 48 to 51 us, and injectors into both nref and gref
  gave 41 to 50 us, because the detector's trip follows its load current
  over the corners. A power-on boost gives 26.9 to 27.6 us: while pd is high
  during the first 16 us or more after the ramp, it drives 32 x ibias into
  gref against a short copy of the reference (two 1/20 devices), which holds
  gref within 35 mV of its level. Its enable comes from a long pfet that
  charges 3.2 pF and draws nothing once charged, so the power-down current
  is unchanged.

The bias-window bench now reaches every index as the channel does. One
transient releases pd and steps the index from 0 to 59, with sens forced at
one window edge and then the other, and then holds the top index of each
group at 0.83 V. Each point is sampled twice 5 us apart, and the script
refuses the run if any pair differs by more than 200 ppm, so no figure rests
on an operating point. Its old DC sweep had used gmin = 1e-15 with reltol =
1e-5 and abstol = 1e-14, and with these options the operating point of
``expbias`` alone fails at 14 of the 60 indices at ss, while the default
options converge at all of them.

The noise bench's operating point of the whole channel failed at ss for a
search trial above the window, where sens leaves the transconductor's input
range. The index is now searched on a copy of ``expbias`` with its own
sensor while the channel waits in power-down, and the script leaves res_ppm
out when any operating point of the run came from the transient fallback or
when the final state is wrong.

The figures below come from the schematic, from ``signoff sim`` of the
benches named, without mismatch.

========================  ================  ================  ================
Figure                    tt                ss                ff
========================  ================  ================  ================
biaswin margin_mv         29.43             29.28             29.50
biaswin steps             1.1135 to 1.1340  1.1135 to 1.1349  1.1124 to 1.1330
biaswin ir0_na            61.40             61.37             61.20
expbias_tb settle21_us    27.6              28.4              27.5
expbias_tb settle0_us     32.1              32.9              32.1
expbias_tb sinks, uA      0.989             0.967             1.011
expbias_tb ipd_ua         0.0003            0.0002            0.0005
expbias_tb iactive_ua     1.99              1.98              1.99
expbias_noise, uV         15.38             15.55             15.36
noise res_ppm             166.5             169.7             165.5
startup settle_us         37.8              41.8              39.6
========================  ================  ================  ================

The start-up figure is the channel's (start-up bench, worst of the bias,
both common-mode loops, the DAC and the sinks). The supply current of
1.99 uA at tt is that of the block's own pin, and the three sinks draw
another 2.97 uA through the blocks they bias. The shares of the input noise
in the noise bench (10 MOhm, gain 128, index 1) are listed below in uV rms.

==========  =====  =====  =====
Block       tt     ss     ff
==========  =====  =====  =====
expbias     16.87  17.06  16.85
gm          7.56   8.18   6.85
sensor      4.05   3.86   4.33
dac         2.71   2.57   2.96
amp         0.06   0.06   0.06
cmp         0.00   0.00   0.00
total       19.12  19.48  18.93
==========  =====  =====  =====

The bias has two loops, which were measured in a copy of the bench at index
19 with the loops broken by a probe copy of the netlist. The reference loop
(nref through MPFOL to gref and back through MNREF) has 64.0, 66.5 and 61.6
degrees at tt, ss and ff, broken at the gate of MPFOL. The copy loop (gref
through MNFBC and MPFBD to MPFB) is positive at DC, but the reference loop
holds gref, and its return ratio stays below 0.34 at every frequency, so it
has no unity crossing. Broken at every gate on gref, which opens both loops
at once, the margin is 55.7, 57.9 and 53.9 degrees at 12.5 to 14.3 kHz.

The crossings of the recorded corners were run once each, with biaswin and
expbias_tb from ``signoff sim`` of the crossings configuration, and every
result is within the limits.

===============  =========  ================  ===========  =============
Corner           margin_mv  steps             settle0_us   sinks, uA
===============  =========  ================  ===========  =============
ff_hot_low       29.69      1.1125 to 1.1331  32.2         0.985
ss_cold_high     29.45      1.1135 to 1.1340  32.8         0.996
ss_passive_low   29.28      1.1135 to 1.1348  29.0         0.967
ff_passive_high  29.50      1.1124 to 1.1330  36.8         1.011
===============  =========  ================  ===========  =============

1.14 DAC steps
--------------

The residual allows a DAC step of at most 0.83 mV, against an LSB of
0.78 mV. The first cut missed it with 0.874 mV at ff without mismatch and
0.832 to 1.007 mV over the five tt samples (dacstep, schematic, ideal 1 uA
bias), although its three upper legs carry series trims that make their
weights sub-binary by about three sigma of their mismatch (MSB +0.45 %).

In a copy of the first cut's netlist at ff, an ideal source held the dump
ends of the legs at the summing node's voltage in place of the dump
amplifier, and the largest step fell from 0.874 mV to 0.779 mV (dacstep at
ff, schematic). The second cause of the ff case is therefore the dump
amplifier as well. Its error at ff is not the -0.4 to +0.5 mV measured at
tt but runs from -0.70 mV at code 0 to +1.17 mV at code 255, because the
amplifier sinks the whole ladder current of 1.1 uA at code 0 and none at
code 255, and at ff its input error moves by 1.9 mV over that range. The
largest steps (from codes 247, 251 and 239) lie at high codes, where the
difference is about +1.1 mV.

The same copy with a fixed 1 mV between the two nodes moved the steps by up
to 0.15 LSB, as much at the step from code 0 to 1 as at the MSB. A
difference between the nodes changes the current of each leg on the summing
side by about ΔV/3R whatever its weight, so the error follows the number of
legs on the summing node, and no trim of the upper legs can remove it.

Of the three cures, a larger voltage across the ladder is bounded by the
0.55 V between vref and vss, because the current must leave the summing
node for vam to rise above vref. An offset far below 0.3 mV by area would
need about 300 times the area of the 30/6 pair, which puts hundreds of pF
on the summing node. The present design therefore has no second node. Each
leg is switched at its far end between vref and vss, and the end of the
ladder (the MSB leg and the first series R) feeds the summing node, so that
the ladder still delivers a current into the output amplifier and
VAM = vref + code·vref·Rf/(256·R). vref and vss have no amplifier between
them. The output amplifier's offset and finite gain now move only the
offset and the span, and the dump amplifier with its 3 uA is gone. In
power-down every leg and the termination go to vss, so that vref carries no
current.

The ladder now draws a current from vref that depends on the code, and the
100 Ohm source of vref turns it into a reference that moves with the code.
With the first cut's units (L = 50, R = 522 kOhm) this added 0.031 mV per
100 Ohm to the worst step, which was 0.807 mV at tt with 100 Ohm and
0.783 mV with an ideal vref (dacstep at tt, schematic, ideal bias). Units
of L = 100 halve that current and the error, and the trims became units of
L = 50 in parallel to keep their ratio.

The figures of the present design below come from the schematic, with the
DAC biased by expbias at index 21 and vam loaded by the transconductor's
input gate. dacstep sweeps every code with half low, and hold_mv is the
largest distance of the summing node from vref over the sweep.

.. list-table:: dacstep (schematic)
   :header-rows: 1

   * - Corner
     - max_step_mv
     - min_step_mv
     - span_mv
     - hold_mv
   * - tt
     - 0.7961
     - 0.4582
     - 198.20
     - 0.28
   * - ss
     - 0.7922
     - 0.4565
     - 198.23
     - 0.25
   * - ff
     - 0.7982
     - 0.4596
     - 198.05
     - 0.38
   * - tt, samples 1 to 5
     - 0.7992 to 0.8041
     - 0.2917 to 0.5438
     - 197.77 to 198.79
     - 0.47 to 1.43
   * - ff_hot_low
     - 0.7965
     - 0.4582
     - 198.05
     - 0.38
   * - ss_cold_high
     - 0.7954
     - 0.4579
     - 198.24
     - 0.24
   * - ss_passive_low
     - 0.7955
     - 0.4603
     - 198.17
     - 0.28
   * - ff_passive_high
     - 0.7936
     - 0.4554
     - 197.84
     - 0.54

dac_tb gives the settling time to within 0.1 LSB after a step from code 0
to 128 and back, and the largest error from 8 us after the first of them.
The supply current is 3.7 to 3.9 uA, against the 10 uA budgeted for the DAC.

.. list-table:: dac_tb (schematic)
   :header-rows: 1

   * - Corner
     - Noise, 1 to 100 Hz (uV rms)
     - Settling up, down (us)
     - Error after 8 us (LSB)
     - Supply (uA)
     - Power-down (nA)
   * - tt
     - 2.71
     - 4.19, 4.24
     - 0.00006
     - 3.84
     - 0.06
   * - ss
     - 2.57
     - 4.55, 4.63
     - 0.00008
     - 3.74
     - 0.05
   * - ff
     - 2.96
     - 3.85, 3.89
     - 0.00005
     - 3.93
     - 0.10
   * - ff_hot_low
     - 2.99
     - 3.94, 3.98
     - 0.00008
     - 3.81
     - 0.07
   * - ss_cold_high
     - 2.54
     - 4.46, 4.53
     - 0.00004
     - 3.88
     - 0.07
   * - ss_passive_low
     - 2.75
     - 3.42, 3.46
     - 0.00001
     - 3.74
     - 0.05
   * - ff_passive_high
     - 2.90
     - 5.61, 5.38
     - 0.0053
     - 3.93
     - 0.10

The output amplifier is the DAC's only feedback loop. A probe copy opens it
at the gate of MIS, the summing-node side of the input pair (``probe_netlist.py``
move ``XMIS:2=sum_gate`` with ``--expose sum``), and the injection goes into
sum. Its phase margin, from a private copy of the stab bench's double
injection with the bias from expbias, is given below for the bench's gate
load on vam and for the transconductor with the second stage on vam. The
crossover lies between 185 and 214 kHz.

.. list-table:: DAC output loop, phase margin in degrees (schematic)
   :header-rows: 1

   * - Corner
     - Code 0, gate load
     - Code 255, gate load
     - Code 0, gm on vam
     - Code 255, gm on vam
   * - tt
     - 68.7
     - 66.4
     - 67.8
     - 64.5
   * - ss
     - 70.9
     - 68.5
     - 70.4
     - 67.4
   * - ff
     - 66.6
     - 63.9
     - 64.9
     - 60.8

The bias search leaves Vsens below VAM(192), so the largest step that
calibration reaches with 5 pF lies from code 187 to 188 (0.795 mV at tt,
dacstep); the larger steps above code 192 (0.796 mV from code 251) are
reached only after a reading that lags. The project row ``residual_dac_step``
runs the channel at 987 kOhm, where index 21 (0.7051 uA at tt, expbias_tb)
puts Vsens about 0.17 mV below VAM(188). The channel at tt ended on bias
index 21 and DAC code 187 with a residual of 0.239 mV (channel at tt,
schematic).

Every device size of the DAC has a valid model at ss 0 C, ss 70 C, tt 27 C
and ff 70 C (``model_check.py``, 12 sizes, no failures).

1.15 Transconductor resistor array and gain
-------------------------------------------

In mismatch sample 4 at tt the gain error was 2.0 to 2.1 % at every gain
(gain bench, tt, sample 4, schematic). The resistance of every unit in that
sample put Rs 1.64 % above its nominal 51.75 kOhm and the gain-8 Rd 0.05 %
below its own, so Rd/Rs was 7.866 instead of 8. Each of the two units of Rs
varies by about 0.7 % (one sigma) in its body and 0.3 % in its heads, and
that sample sat near three sigma. Rs is now four parallel strings of eight
units in series (RSA1 to RSD8), each res_high_po_0p35 at L = 25 as in Rd, so
that the value and the ratios 8, 32 and 128 are unchanged. Its mismatch is
about 0.13 % (one sigma), or 0.39 % at three sigma against the 0.7 % that the
gain budget gives to the Rd to Rs ratio. Every unit is a separate instance,
because copies made with m= share one mismatch draw. The loops keep their
margins. The local loop gain is 468 to 1103 at 10 Hz, and the phase margins are
57.9 to 62.2 degrees (local), 56.1 to 92.3 degrees (common mode of gm) over
tt, ss and ff at gains 8 and 128 (stab, schematic). Every gm size has a
valid model at tt 27 C, ss and ff at 0 C and 70 C (``scripts/model_check.py``
on ``build/gm.spice``).

The gain bench now takes the baseline as the parameter ``baseline`` (default
0.70 V), and the project row ``gain_error_low_baseline`` with its mismatch
twin holds 0.60 V. The bench first chose its codes by about 17 DC operating
points of the whole chain. With the exponential bias of that time, those
points failed at ss after Newton, gmin and source stepping, ngspice's
transient fallback left sens between -0.05 and 1.64 V with the bias index at
56, and one run printed a gain error of 100 % from a state that the check
passed, because the check held vcm, the outputs and the second stage's pair
but not sens. The bench now runs two transients from power-down release. The
first, at gain 8, reads IR, vam and the input offset, and Rb is then set so
that sens sits at vam less that offset. The second, at the gain under test,
measures the baseline and both ends of the range. The state check also holds
sens within 10 mV of the baseline, the output at the baseline within 0.25 V
of zero and gm's output common mode within 50 mV of vcm, and err_pct is left
out when any of them fails. A baseline read 80 us after pd fell was still
moving by about 90 uV while IR settled, which split the two gain-128 chords
by 0.24 %, so the bench reads it 115 us after pd falls.

vcm sits 6.5 to 11.6 mV below vdd/2 in every run, because the second stage's
divider has its power-down switch in series, so both benches allow 20 mV.

gm_tb now runs gm between the real expbias and dac, with the base current,
reference and pins as in the channel, and with the second stage and the
comparator as its load. The output currents pass through 0 V sources into
the second stage at gain 8, and sens moves by +125, -125, +62.5 and -62.5 mV
through a source in series with Rb. Rs is measured on a replica of the array
in the bench, 0.1 V across at the level of the pair's sources, and err_pct is
the worst of the four chords of Gm·Rs from the baseline. The input noise of
gm and the second stage is the sum of their devices' shares from .noise at
gain 128 (``scripts/noise_share.py``), because the neighbours' own noise now
reaches sens. The first version of the bench found Rb from an operating point
taken with pd still high at time zero, so IR was zero and sens stayed at
0 V. That point is now taken with pd low.

The figures of gm_tb and the gain bench below come from ``signoff sim`` on
the schematic, with the exponential bias and DAC schematics of the same
tree.

.. list-table:: gm_tb at 0.70 V (schematic)
   :header-rows: 1

   * - Corner
     - err_pct (%)
     - Gm·Rs, ±125 mV
     - Idle current (uA)
     - Power-down current (nA)
     - Noise of gm and amp (uV rms)
   * - tt
     - 0.508
     - 0.9951
     - 22.24
     - 0.15
     - 7.56
   * - ss
     - 0.815
     - 1.0024
     - 21.59
     - 0.06
     - 8.17
   * - ff
     - 0.774
     - 0.9928
     - 22.78
     - 3.12
     - 6.85

At 0.60 V, gm_tb gives an err_pct of 0.53, 0.41 and 1.11 % at tt, ss and ff.

.. list-table:: gain bench without mismatch, err_pct in % (schematic)
   :header-rows: 1

   * - Corner
     - Gain 8, 0.60 V
     - Gain 32, 0.60 V
     - Gain 128, 0.60 V
     - Gain 8, 0.70 V
     - Gain 32, 0.70 V
     - Gain 128, 0.70 V
   * - tt
     - 0.515
     - 0.461
     - 0.471
     - 0.492
     - 0.450
     - 0.466
   * - ss
     - 0.407
     - 0.363
     - 0.375
     - 0.794
     - 0.231
     - 0.225
   * - ff
     - 1.112
     - 0.729
     - 0.714
     - 0.765
     - 0.625
     - 0.631

With mismatch (ten fixed-seed samples at tt, gain bench, schematic) the worst
error over the samples is 0.83, 0.77 and 0.68 % at gains 8, 32 and 128 at
0.60 V, and 0.82, 0.76 and 0.67 % at 0.70 V. The samples draw their values
in netlist order, so a change in a neighbour's netlist gives each sample
other values. With the exponential bias and DAC of the first circuit, the
array already in place and the earlier operating-point version of the bench,
the same samples gave 0.39 to 0.76 % at gain 8 and 0.70 V.

gm_tb ran once at each corner crossing of ``records/crossings.toml``. Every
run found the intended state and met the 3 % of the specification's gain
error row.

.. list-table:: gm_tb at the corner crossings (schematic)
   :header-rows: 1

   * - Crossing
     - err_pct (%)
     - Gm·Rs, ±125 mV
     - Idle current (uA)
     - Noise of gm and amp (uV rms)
   * - ff_hot_low
     - 0.809
     - 0.9925
     - 22.06
     - 6.74
   * - ss_cold_high
     - 0.432
     - 0.9959
     - 22.48
     - 8.39
   * - ss_passive_low
     - 0.478
     - 0.9983
     - 21.62
     - 6.55
   * - ff_passive_high
     - 1.064
     - 0.9898
     - 22.75
     - 8.57

1.16 Transconductor layout
--------------------------

gm is drawn by the Magic script ``layout/gm.tcl`` as one cell of 254 × 172 um
(43,546 um²), placed as the gm floorplan describes, and ``signoff/gm.toml``
holds it to the specification's gain-error row. The figures of this section
come from the extracted layout (capacitance only) unless a sentence names the
schematic. DRC finds no error in the PDK's KLayout deck or in Magic's full
rules, and LVS matches the schematic.

The schematic's estimated wire loads (``cwire_*``, 5 to 10 fF) were removed,
because the layout brings the real ones and LVS counts an ideal capacitor as
a difference. Extraction gives 2.31 pF of wiring capacitance in all, most of
it on vdd and vss. The pair's source nodes carry the most of the signal nets,
313 fF on sp and 200 fF on sn, because sp holds the two outer wells of the
A B B A arrangement and sn only the inner one. xp and xn carry 158 and 167 fF
with the local-loop capacitors of section 1.17 (103 and 101 fF before them),
sens and vam 48 and 51 fF, iop and ion 44 and 34 fF.

The failures met while drawing are listed below with their fixes.

The floorplan folded the long resistors (L = 75, 250 and 400) into 25 um
strips in series. Each strip brings its own pair of heads, about 0.7 kOhm in
the PDK model, which would raise RBD to RBC by 2.5 % and RKP to RDB by 3.7 %
against the schematic and move the tail current against the bias sources.
They are drawn as single snakes instead. Magic extracts a snake 2.3 to 3.9 um
shorter than its segments add up, so the segment lengths (26.3, 22.99 and
26.82 um) were chosen to extract as 75.0, 250.03 and 399.96 um.

Magic's rule LU.2 found the lower half of the shunt devices more than 15 um
from a substrate tap. A tap line on local interconnect between the sinks and
the shunts fixed it, and metal 1 still crosses it.

The switches' gate contacts on the unused side were metal-1 islands below the
minimum area (met1.6). Every MOS cell is now generated with its gate contacts
on one side only, which also frees the other ends of the source and drain
strips for straight drops to the vss ring and the cascodes.

Two n-tap rings meeting in a T put diffusion contacts 0.15 um apart
(licon.2). The ring of the output sources now shares one side exactly with
the ring of the bias row.

The via from each Rs bus to its metal-3 spine left a 0.11 um metal-1 notch
between the risers of the two middle strings (m1.2 in both tools). The area
between those risers is filled.

The gain-error row and the channel figures that use gm are given below, as
drawn before the local-loop capacitors of section 1.17, which gives them
again with the capacitors.

.. list-table:: Extracted gm against the schematic
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Extracted
     - Schematic
   * - gm_tb, tt
     - err_pct (%)
     - 0.509
     - 0.508
   * - gm_tb, ss
     - err_pct (%)
     - 0.843
     - 0.815
   * - gm_tb, ff
     - err_pct (%)
     - 0.775
     - 0.774
   * - noise, tt
     - res_ppm
     - 166.46
     - 166.45
   * - gain, tt, gain 8, 0.70 V
     - err_pct (%)
     - 0.492
     - 0.492
   * - gain, tt, gain 8, 0.60 V
     - err_pct (%)
     - 0.515
     - 0.515

The schematic figures of gm_tb are those of section 1.15, with the wire
loads. The noise and gain figures of the schematic come from ``signoff sim``
with ``--schematic`` on the same tree, without them.

With the extracted gm, the fixed-seed samples of the gain bench draw other
values, because the samples draw in netlist order. Sample 4 at tt then ends
in a state with one output of the second stage at 0 V, at gains 8, 32 and
128 and at both baselines, so the bench prints no err_pct (gain bench, tt,
sample 4, extracted gm). At gain 8 gm's output common mode sits 187 to
380 mV below vcm and its trim is at the end of its range (vgp 0.68 V). The
other nine samples give 0.05 to 0.86 % at gain 8. The state shows only under
signoff, whose ngspice start-up file sets ngbehavior=hsa. The same deck in
plain ngspice keeps gm's output common mode within 6 mV of vcm and both
outputs in range. This is the common-mode range of the second stage under
mismatch met in section 1.12. With the capacitors of section 1.17 the samples
draw other values again, and that section gives the range and the figures.

The stability bench first kept the schematic, because its loop-break copy
``build/gm_probe.spice`` was made from the schematic netlist by instance
name, and extraction renumbers the devices and splits them into fingers. The
extracted netlist keeps the schematic's port order and net names (xp, xn,
vgp, cp, cn, iop, ion), so ``scripts/probe_netlist.py`` now moves every gate
on a net (``--gates xp=xp_gate``), except a diode's, and ``make build`` makes
the probe copy from ``build/extracted/gm.spice``. Every stab figure from here
on is of the extracted gm, although signoff's summary line says schematic,
because the probe copy is included by the bench and not listed as a cell.

A probe copy of the extracted netlist was first made that way outside the
tree and run in the stab bench at tt. The local loop on the sens side then
has 40.4 degrees at 1.10 MHz at gains 8 and 128, and the loop on the vam side
58.0 degrees (stab, tt, extracted gm). Without any wiring capacitance the same
copy gives 45.9 and 59.6 degrees, and without the capacitance on sp alone
43.6 degrees, so the wiring costs about 5.5 degrees on the sens side, about
3 of them on sp. That loop's gain stays close to 1 from 0.4 to 1.2 MHz, and
``scripts/phase_margin.py`` reads the first unity crossing. On the schematic
(stab, gain 128) the last crossing of that loop has 44.9 degrees at tt and
42.4 degrees at ff, while the first, at 0.49 and 0.38 MHz, has 101.9 and
97.7 degrees. The local loop on the sens side therefore needs more margin in
the circuit, and its row needs the worst crossing.

1.17 Local-loop margin and common-mode range
--------------------------------------------

Once ``scripts/phase_margin.py`` judged every unity crossing, the local loop
on the sens side (broken at the gates of M2P and M3P) had 40.3 degrees at
1.1 MHz at tt and 37.8 degrees at ff with the extracted gm, and 44.7 and
42.2 degrees on the schematic (stab, gain 128). At ff its gain dipped to 0.9
near 0.4 MHz, rose to 1.6 near 0.7 MHz and crossed again near 1 MHz. By
estimate the second pole near 1.1 MHz is the source node sp, whose 3.5 pF of
pair gate capacitance and 313 fF of wiring work against 1/gm of M1P. The hump
does not come from the sensor node, because with 1 uF added on sens (a copy
of the stab bench, extracted gm, ff) it rises to 1.76 at 0.67 MHz and the
margin falls to 36.1 degrees. The loop on the vam side had 55.5 to 59.5
degrees at 0.54 to 0.64 MHz.

The fix lowers the gain-bandwidth of both local loops. MCXP and MCXN are
nfet_01v8 capacitors of 6 units of 16/16 on xp and xn, the gate area of M2P
and M3P, so that their capacitance follows the shunt gates over the corners.
The loops now cross once, near 0.25 MHz, and the hump after the crossing
peaks at 0.80 at tt and 0.81 at ff. A capacitor on the vam side too keeps the
two halves of gm alike. The capacitors are drawn in the Rs band, 95 um either
side of the axis, with a tap line between their two rows, so the cell keeps
its 254 × 172 um. Extraction gives 2.31 pF of wiring capacitance in all, 158
and 167 fF of it on xp and xn.

The capacitors were sized in three attempts, each with the extracted gm in
the stab bench at tt, ss and ff, gain 128.

- A pfet_01v8_lvt capacitor of 2 units of 20/8 from xp to sp (and xn to sn),
  in the pair's wells, gave 85.6 to 85.9 degrees on the sens side but 45.9
  to 46.6 degrees on the vam side. It was dropped.
- Two units of 16/16 to vss on each side left the hump above 1, with the
  crossing near 0.8 MHz and 61.3 to 71.7 degrees on the sens side. It was
  dropped.
- Four units gave 92.7 to 94.7 and 63.9 to 65.8 degrees, but the hump peaked
  at 0.97 at ff. Six units, drawn, give the figures below.

The table below gives the worst crossing of each local loop of gm after the
change (stab, extracted gm as drawn). Gains 8 and 128 agree within 0.05
degrees.

.. list-table:: Local-loop margins, extracted gm
   :header-rows: 1

   * - Corner
     - Sens side (deg, at MHz)
     - Vam side (deg, at MHz)
     - gm common mode, gain 128 and 8 (deg)
   * - tt
     - 93.4 at 0.25
     - 68.7 at 0.37
     - 55.7, 86.3
   * - ss
     - 91.9 at 0.28
     - 67.4 at 0.39
     - 59.0, 86.7
   * - ff
     - 95.0 at 0.22
     - 69.4 at 0.35
     - 54.2, 92.7

At gain 128 the other loops moved by less than 0.6 degrees. The worst figure
of the ``stability_local`` row stays 53.9 degrees at ff, which is the bias
reference loop of expbias, not gm.

The capacitors slow gm's tracking of its input to a time constant of about
0.6 us. A step of sens through Rb settles with Rb·C near 10 us, and gm_tb
reads each chord 29 us after its step, so its err_pct now holds a settling
share: 0.614, 0.802 and 0.907 % at tt, ss and ff (gm_tb, extracted gm),
against 0.509, 0.843 and 0.775 % before. With 80 us segments
(``--at tseg=80u``) gm_tb gives 0.440 % at tt and 0.683 % at ff, both with
the capacitors added to the extracted netlist and without them. The noise
bench gives 166.46, 169.74 and 165.54 ppm at tt, ss and ff (gm 7.57, 8.18 and
6.85 uV), as before, and startup at ss settles in 42.4 us (41.96 us before),
all with the extracted gm. The whole channel at tt and 1 MOhm still wakes in
472 us with a residual of 0.256 mV and reads the 1000 ppm step as 991.9 ppm
(channel, tt, extracted gm), so each decision of the successive approximation
still settles within its clocks.

The common-mode range problem of section 1.12 came back with the extracted
gm in mismatch sample 4 (gain bench, tt, gain 8, 0.70 V, extracted gm before
the capacitors). At the baseline both outputs sat at 0.335 V and iop and ion
at 0.534 V, against a vcm of 0.89 V. The second stage's tail node was at
68 mV, with MTAIL in triode at 5.2 uA instead of 6 uA, its common-mode
sense device was off (cmfb at 1.76 V) and MCMLP and MCMLN carried nothing,
while MLOADP alone carried 2.74 uA against the pair's 2.67 uA. MREP's
threshold sat 12.7 mV from nominal in that draw. A 4 uA push into iop and
ion from 60 to 80 us in the same run did not move the state 40 us later, so
this is the only operating point of that draw, not a latch.

The margin is best read as the steered share, the current of MCMLP (or
MCMLN) over that of MCMLP and MLOADP together, at the baseline of the gain
bench's first transient (gain 8, 0.60 V, extracted gm). It is 0.121, 0.136
and 0.148 at ss, tt and ff. Over 20 samples (``--seed 1`` and ``--seed 2``,
tt) it has a mean of 0.118 and a standard deviation of 0.044, and a fit to
the samples' threshold shifts gives 0.030 of that to MREP, 0.028 to MRT,
0.016 to MLOADP and MLOADN and 0.013 to MTAIL. The stage collapses as above
when the share reaches 0, about 3 sigma below nominal. The share cannot
simply be raised: at ss and gain 8 the stab bench's return ratio of the
second stage's common-mode loop turns negative at DC once the share exceeds
about 0.125 (+692 at 0.121 with the present stage, +2480 at 0.125 with the
tails at 4/4), so the present stage sits at the top of its window at ss.

Three attempts to widen the range were made, each on a private copy of the
second stage with the extracted gm.

- Steering doubled and fixed loads cut (MCMLP and MCMLN at 1.7/2, MLOADP and
  MLOADN at 4.3/2) put the share at 0.298 at tt with a spread of 0.030. All
  20 gain-8 samples of the two sets printed err_pct, with gm's output common
  mode within 13.7 mV of vcm. The return ratio of the second stage's
  common-mode loop was negative at DC at gain 8 (-515 at tt), so
  ``stability_cmfb_amp_gains`` could not be read. It was dropped.
- Four times the area for the replica, the loads and the tails (MREP 3.5/4,
  MLOADP and MLOADN 9.9/4, MRT 4/4, MTAIL 6 units of 4/4) cut the spread of
  the share to 0.018 at 0.121 to 0.146 over the corners. All 20 gain-8
  samples of seeds 1 and 2 printed err_pct, gm's output common mode stayed
  within 18.8 mV of vcm and both outputs at least 0.366 V from the rails.
  The return ratio was -1045 at ss and gain 8. With the tails alone at 4/4
  it stays positive (+608 at a share of 0.102), so the longer replica diode
  and loads turn it. It was dropped.
- The replica diode alone at L = 4 (MREP 3.5/4, loads at L = 2 and 4.45 to
  4.75 um, tails at 4/4) gave a negative return ratio at ss and gain 8 for
  every share tried, 0.080 to 0.131. Twice the replica current instead
  (MRT 8/4, MRP and MRN 8/3, MREP 3.5/2) spread the nominal share from 0.084
  to 0.170 over the corners. Both were dropped.

A common-mode conductance of 1 and 5 uS added on iop and ion (a behavioural
source in a copy of the stab bench, ss, gain 8, third attempt) made that
return ratio more negative, -613 and -5511 against -447. The loop that the
break leaves closed runs through Rd and gm's output common mode, and gm's
trim would have to be far stronger than 5 uS to open it. Halving the trim
degeneration (RKP, RKN, RDA and RDB at L = 200) with the second attempt's
stage gave -1106. A wider range needs a change of topology, for example
steering whose current follows the tail, so that a larger steered share no
longer gives the opened loop a positive gain. The second stage is unchanged.

With the capacitors the samples draw other values again, and every run of
the two sets prints err_pct. The table below gives the worst figures of the
gain bench at tt over gains 8, 32 and 128 at 0.60 and 0.70 V (60 sample runs
in each set, extracted gm).

.. list-table:: Gain bench with mismatch, extracted gm
   :header-rows: 1

   * - Set
     - Worst err_pct (%)
     - Worst at gains 8, 32, 128 (%)
     - Worst output common mode of gm (mV)
     - Least output margin (V)
   * - default seed
     - 0.979 (gain 8, 0.60 V, sample 8)
     - 0.979, 0.837, 0.858
     - -34.3 (gain 8, 0.60 V, sample 2)
     - 0.304
   * - ``--seed 2``
     - 1.013 (gain 8, 0.60 V, sample 20010)
     - 1.013, 0.850, 0.855
     - -28.0 (gain 8, 0.60 V, sample 20007)
     - 0.307

The bench's state check allows 50 mV on gm's output common mode. Without
mismatch the gain bench gives 0.457 to 0.516 % at tt, 0.231 to 0.809 % at ss
and 0.634 to 1.112 % at ff (extracted gm, gains 8, 32 and 128, both
baselines). The rows pass in these draws, but the range is that of section
1.12: a draw whose steered share falls below zero fails as sample 4 did.

1.18 Run time of the long benches
---------------------------------

The channel transient and the gain bench take most of the CPU time of a whole
sign-off run. The figures of this section come from the schematic with the
extracted gm, as ``signoff sim`` simulates it, at ``--samples 0``. The CPU
times were taken while other simulations shared the machine and vary by
about a third with its load, so the counts of accepted time points are given
beside them.

The channel transient at tt, 1 MOhm and 5 pF took 29,518 accepted and 9,024
rejected time points, 125,508 Newton iterations and 610 s on one core, two
thirds of it in device evaluation (channel at tt, plain ngspice on the
deck of ``signoff sim``, with its start-up file). The points fall as the
following table shows.

=====================================  ========  ===============
Phase                                  Points    Points per edge
=====================================  ========  ===============
0 to 23 us, pd high                    527       90 to 300
23 to 495 us, calibration (47 clocks)  24,908    250 to 270
495 to 720 us, after done (23 clocks)  4,083     86 to 99
=====================================  ========  ===============

Within a calibration clock most points lie 1.0 to 2.6 ns after the source's
edge, and at about two thirds of them the fastest node is one of the
comparator's (ck, ckb, dn, ln, rst). The comparator fires at every one of
the 47 clocks, although only 15 of them decide (six bias bits, the
confirmation and eight DAC bits).

The bench clock now stops low 10 us before tread, after 52 pulses at the
default tread of 530 us, because no edge after done decides anything. A
first version also left out the two clocks before pd falls, and then
calibration ended one clock later (wake_us 482.002 against 472.002 us at tt
and ss), so the logic in d_cosim needs an edge while pd is high. Those edges
stay. In the gain bench the comparator's clock of zero height had its
corners every 5 us, and each one cut the step. Its pulse is moved past the
run, and the largest step is 500 ns instead of 200 ns.

The table below compares each run with the unchanged benches. Both ran on
one copy of the built netlists, so a later change of gm does not enter the
comparison. CPU time is that of the whole ``signoff sim`` command, including
the extraction of gm and, for the channel, scripts/logic_current.py.

==================  ===================  =================  ===================
Run                 CPU time (s)         Accepted points    Largest difference
==================  ===================  =================  ===================
channel tt, 1M      751 to 538           29,518 to 27,560   read_ppm +0.050
channel ss, 1M      724 to 460           28,874 to 26,968   read_ppm +0.036
channel ff, 1M      726 to 509           29,671 to 27,644   read_ppm +0.087
channel tt, 60k     653 to 456           28,947 to 26,988   none
channel ss, 60k     671 to 481           28,500 to 26,595   none
channel ff, 60k     486 to 504           28,939 to 26,911   read_ppm +0.001
gain, 18 runs       758 to 496           not printed        err_pct 0.0009 %
==================  ===================  =================  ===================

wake_us, dac_code, bias_code and err_flag are equal in every channel run,
residual_mv agrees within 1e-5 mV and iactive_ua within 0.0001 uA. The gain
runs cover gains 8, 32 and 128 at baselines of 0.60 and 0.70 V at tt, ss
and ff, and every one kept state_ok at 1. An open sensor (1e12 Ohm) and a
shorted one (1 Ohm) still end with err_flag 1 and bias_code 0 at tt, with
wake_us unchanged at 472.002 and 272.002 us (31,731 to 29,811 and 20,994 to
19,034 points, 529 to 478 s and 362 to 307 s). At tt, 0.70 V and gain 128 the
gain bench took 9,194 Newton iterations before and 5,888 after.

The changes above cut the channel transient by about 7 % in time points,
not by the half that a sign-off within 180 CPU minutes needs. Three more
changes were tried on the first 150 us of the channel run at tt (7,910
points, 33,842 iterations). Clock and bridge edges of 0.1 ns instead of 2 and
1 ns gave 5 % fewer iterations, and a largest step of 1 us gave 3 % fewer
points. Neither moved the CPU time beyond its noise, so neither is kept.

ngspice lowers trtol from its default of 7 to 1 for the whole circuit when
the circuit holds XSPICE devices, here the logic in d_cosim and its bridges.
Every other bench, and the channel with the logic as kit cells, runs at the
default. The channel bench therefore sets ``xtrtol`` to 7, which restores
it. The table below compares the runs with and without it, both on the same
frozen netlists (channel, ``signoff sim``, ``--samples 0``, 5 pF).

==================  =================  ===================================
Run                 Accepted points    Largest difference
==================  =================  ===================================
channel tt, 1M      27,560 to 16,004   none
channel ss, 1M      26,968 to 15,563   read_ppm +0.019
channel ff, 1M      27,644 to 16,100   read_ppm -0.039
channel tt, 60k     26,988 to 15,773   none
channel ss, 60k     26,595 to 15,409   none
channel ff, 60k     26,911 to 15,825   read_ppm -0.001
open sensor, tt     29,811 to 16,062   residual_mv +0.32 of 220 (railed)
shorted sensor, tt  19,034 to 11,921   none
==================  =================  ===================================

wake_us, dac_code, bias_code, err_flag and iactive_ua are equal in every
run, and residual_mv agrees within 1e-6 mV where the sensor is connected.
The CPU time of one whole ``signoff sim`` command of the channel fell to
346 to 485 s at 1 MOhm and 60 kOhm at tt, ss and ff, while other runs shared
the machine. The rest of the
time is the comparator firing at every clock of calibration.

1.19 Benches fed by their neighbours
------------------------------------

The stability bench now holds one copy of every block, each fed by its real
neighbours, with loop-break copies of expbias, dac, gm and amp made by
``scripts/probe_netlist.py``. The bias and DAC codes are found with ``op``
the way the channel finds them, and the bench prints the state it reached
(``state_ok``, vcm, gm's and the second stage's output common mode, the
output) and stops before the AC analyses when that state is wrong. Three
failures were met on the way.

The sensor's noise source carries an AC magnitude of its own for the noise
bench. Left on in the stability bench, it added a second excitation to every
injection and gave loop gains that did not close. The bench turns it off
before the first AC analysis.

The reference loop of the low-noise bias closes through the gate line gref,
which drives 53 gates. Breaking it at one gate left the others closing the
loop around the break. The probe copy now moves every gate on the net to the
break port, except the diode whose drain is its gate.

``scripts/phase_margin.py`` took the margin at the first unity crossing. The
local loop on the sens side crosses unity three times between 0.4 and
1.2 MHz, and its first crossing had 101.9 degrees at tt while the last had
44.9 degrees (stab, tt, gain 128, schematic gm). The script now takes the
worst margin over every unity crossing, and its tests give the crossings in
both orders. Section 1.17 gives the fix of that loop.

1.20 Start-up and the logic's current
-------------------------------------

The start-up figure was timed to each quantity's own final value, so a node
stuck at a wrong level counted as settled at once. ``scripts/settle_time.py``
now first holds every final level to its expected value: IR against
Ib·5^c·1.121^f of its index within 20 %, vcm at vdd/2 and gm's output common
mode at vcm within 20 mV, vam at its code within 3 mV, the three bias sinks
at 1 uA within 15 %, the output common mode, and the output following its
input. It prints no settling time when a level is off, and its tests include
a stuck trace.

The channel bench runs the logic as RTL in d_cosim, so the supply current
that ``active_current`` reads left out the logic. Its post step
``scripts/logic_current.py`` now runs the synthesised logic as kit cells at
the same corner, with signoff's own model header, for 45 us with pd released
at 3 us, and adds the mean current from 25 to 45 us, which holds the search
clocks, to the analog current. At tt it adds 0.045 uA (channel, tt, 1 MOhm,
schematic blocks).

After done the comparator still fired every clock, and its kick reached the
outputs while they were read. The comparator's clock now passes a kit-cell
NOR gate with done, and the search registers of ``rtl/calib.sv`` take a
clock gated by a latch once the search has finished. With the earlier blocks
this cut the channel transient at tt from about 7.4 to about 5 minutes
without changing any figure (channel, tt, 1 MOhm, schematic).

1.21 Residual of mismatch sample 4
----------------------------------

The whole CI run with the extracted and compensated gm missed
``residual_mismatch`` in sample 4 at tt: 0.706 mV at gain 8 against 0.6 mV,
with 0.108 to 0.266 mV in the other four samples (channel, tt, 1 MOhm,
samples 1 to 5). The first circuit had given 0.368 mV in the same sample,
but the samples draw in netlist order, and every block has changed since. The sample's outputs were -42.6, -12.97 and -5.65 mV at
gains 128, 32 and 8. They fit an input-referred -0.308 mV plus an
output-referred -3.18 mV within 0.002 mV at gain 32, so the second stage's
own offset in this draw reaches the output at every gain unscaled.
Calibration runs at gain 128, where that offset adds only 0.025 mV at the
input, and at gain 8 it adds 0.40 mV to the -0.31 mV left at the input after
calibration.

gm's outputs are currents, so an offset of the second stage is divided only
by the gain that the pins select, and the lowest gain shows it most. It is
not mended, and the row stands in ``signoff/pending``.

The first attempt was made on a copy of the built netlists. The second
stage's input pair (MINP and MINN, nfet_01v8_lvt 10/3) was made 20/6, four
times the area at the same W/L. Sample 4 then gave 0.589 mV (channel, tt,
1 MOhm, samples 1 to 5, extracted gm), with an output-referred part of
-2.25 mV instead of -3.18 mV. If the pair's share halves with four times
the area, that share was about -1.86 mV in this draw, and the loads and the
replica gave about -1.32 mV. The signal loop lost its margin with the pair's capacitance:
33.8 degrees at ff and 41.8 degrees at tt at gain 8 against 45 (stab, gain
8, extracted gm), with 51.0 degrees at ss. The attempt was dropped. The
figure passed by 0.011 mV only, so a larger pair alone would not give
margin either.

The spread of the second stage's own offset was then measured apart from
the channel's draw, with an operating-point deck in a copy of the tree
(the channel's chain with the extracted gm, tt, 30 fixed-seed samples
through ``signoff sim``, the gain pins stepped through 128, 32 and 8 at the
code found at gain 128). The output-referred part, fitted from each
sample's outputs at gains 8 and 32 and again at gains 8 and 128, was kept
where the two fits agreed within 0.3 mV (27 to 29 of 30 samples; in the
others one operating point disagreed with the other two). Its spread was
1.49 mV rms in the tree as it stands. The samples of that deck are not the
channel's, because the draws follow the netlist's order. The architecture's
residual budget allows the second stage at most 0.6 mV, so that spread is
about seven times too wide for a three-sigma bound. More area for one group
at a time, at the same W/L, gave:

- four times for the loads and their replica diode (MLOADP and MLOADN
  11.2/4, MREP 3.5/4): 1.12 mV rms, so the loads gave about 1.1 mV;
- four times for the steered devices (MCMLP and MCMLN 1.68/4): 1.49 mV
  rms, a share too small to read;
- twice for the pair (MINP and MINN four units of 10/3, MRP and MRN 8/3):
  1.26 mV rms, so the pair gave about 1.1 mV too.

A regular-threshold pair of the same size (nfet_01v8 for MINP, MINN, MRP
and MRN) gave 1.88 mV rms and was not pursued.

The second attempt lowered the loads' share by length, since the loads'
gates sit on the replica's line and not in the signal path. The loads and
the replica diode went to L = 8 (MLOADP and MLOADN 11.2/8), so that the
loads' share falls with the square root of the area and with the lower
gm/Id. With the replica diode at 4.24/8 the output common mode sat 15.3 mV
from vcm (stab, tt, gain 8, extracted gm), and with twice the pair as well the spread fell
to 0.83 mV rms (30 samples as above). But the second stage's common-mode
return ratio at DC turned negative, -423 at tt and gain 8 (stab, extracted
gm), so ``stability_cmfb_amp`` could not be read. The longer loads raise
the stage nodes' common-mode impedance, and the loop that the break leaves
closed (Rd, gm's output common mode, the pair's tail and the replica) then
has a gain above one, as in section 1.17. Tails of 8/8 (MTAIL six units,
MRT one) with the replica diode re-centred at 3.9/8 brought the tt return
ratio back to +1451 (signal loop 71.3, common-mode loop 70.7 degrees), and
the spread was 1.03 mV rms with the pair unchanged; but at ss the return
ratio was -3381 and at ff only +77.5 (stab, gain 8, extracted gm). The attempt was
dropped.

The third attempt changed the first stage's load: the loads (11.2/8) took
their gates from the common-mode feedback diode, so that the feedback
steers all of their current and the replica no longer sets it. The steered
devices were turned off, the diodes MCMDS and MCMDR went to 5/8 and the
tails to 8/8. Every corner then held its output common mode within 37.7 mV
of vcm (stab, gain 8, tt, ss and ff, extracted gm), but the common-mode
return ratio at DC was -546 at tt and -237 at ss, and at ff, where it was
+2212, the common-mode loop crossed unity with -26.9 degrees. With all of
the current steered, the common-mode loop has several times the gain and
needs compensation of its own, and the loop that the break leaves closed
still exceeds one. The attempt was dropped.

Three attempts have been made and none was kept. By this analysis the row
needs a second stage whose own offset stays within the budget's 0.6 mV at
three sigma, 0.2 mV rms, seven times below the present spread. By area
alone that is about fifty times the present input pair and loads, which the
signal loop's margin does not allow with the present compensation, or a
first stage whose common-mode control is built afresh, for example with a
tail whose current does not follow its voltage, so that long loads no longer
give the opened loop a gain above one. The row stays in ``signoff/pending``
with its best figure, 0.706 mV in sample 4 at tt and gain 8 (whole CI run,
gm extracted).

1.22 Run time of the whole sign-off on a slower machine
--------------------------------------------------------

The whole ``.ci/run`` of commit f19d829, on a clean clone with an empty HOME
and 8 cores of a 2.0 GHz Xeon, took 67 min 45 s (4,065 s), against 27 min
45 s for commit 921b025 on the machine of the earlier run, with the same
benches and rows. ``signoff run signoff/channel.toml`` took 3,631 s for its
rows and 198 s for its faults, ``signoff/gm.toml`` about 3 minutes, and the
build and pytest under one minute. The runs of the channel's rows, each timed
from its deck to its log with eight at a time, add up to 386 minutes:

===================  ======  ==================  ===============
Bench                Runs    Time of one run      Sum (min)
===================  ======  ==================  ===============
channel              17      493 to 785 s         193
gain                 78      50 to 82 s           84
stab                 12      155 to 335 s         43
dacstep              8       177 to 290 s         29
biaswin              3       234 to 256 s         12
noise                3       166 to 200 s         9
startup              3       166 to 177 s         8.5
pd                   1       440 s                7.3
===================  ======  ==================  ===============

A run alone on the same machine is faster: the channel at tt and 1 MOhm took
493 s alone against 785 s with seven others beside it, and the gain bench at
tt and gain 8 took 46 s against 60 s (plain ngspice on the deck that
``signoff sim`` wrote). The channel run alone took 15,851 accepted and 4,251
rejected time points and 73,489 Newton iterations; device evaluation took
326 s of its 477 s of analysis, and expanding and parsing the netlist about
20 s more. In the gain run, 19 s of its 55 s went before the first analysis,
most of it on the 920 resistor units of the DAC, gm and the second stage,
and its first transient (120 us, 727 time points) is repeated inside its
second (200 us, 926 points) to null the offset with Rb.

Scaling each bench's sum in the table by the ratio of those two runs alone
to the same runs beside others (0.63 for the channel, 0.74 for the rest), the
whole run needs an estimated 280 CPU minutes when its runs do not share the
machine, so a 2-core machine of this speed would need about 145 minutes,
above CI's limit of 120. This is an estimate from two runs timed alone; no
run on 2 cores was made. Nothing was cut, since every run serves a row. The remedies found,
none built yet, are:

- gating the comparator's clock on the clocks of calibration that decide
  nothing (it fires at all 47 and decides at 15, section 1.18), which takes
  a new output of the logic and would also lower the comparator's kick on
  sens;
- continuing the gain bench's first transient with ``stop`` and ``resume``
  after Rb is set, instead of starting again from power-down, which would
  save about a third of its time points.

The row ``residual_dac_step`` now comes before the gain rows at 0.60 V in
``signoff/channel.toml``, because its channel run, the longest kind, started
last and ran alone for about 9 of its 11 minutes. In the whole ``.ci/run``
of commit 4389238 on the same machine its run started with the other channel
rows, but the whole run took 73 min 57 s (4,437 s; 32,661 s of user and
202 s of system CPU time, ``/usr/bin/time`` around ``.ci/run``), with
4,093 s for the channel's rows. Its runs, timed as above, added up to 508
minutes instead of 386 (channel 671 to 1,016 s, 261 minutes; gain 69 to
111 s, 112 minutes), so the machine ran about a third slower than in the
first run, which outweighed what the order saved. The figures of every row were those of the run of commit
f19d829. The CI time stands in ``signoff/pending`` as ``ci_time``.

The whole ``.ci/run`` of commit 7575296, which adds the model bench (three
corners, and three more for its planted fault), the logic bench and the
flow, took 51 min 49 s (3,109 s) on a clean clone with an empty HOME and 8
cores of an AMD EPYC, with 16,254 s of user and 179 s of system CPU time
(274 CPU minutes, ``/usr/bin/time`` around ``.ci/run``). Of ``make test``'s
3,107 s, the rows of ``signoff/channel.toml`` took 1,812 s and its three
planted faults 1,188 s, and the flow inside it 127 s. Every figure of the
transistor rows equals that of the run of commit 4389238. The 30-minute
aim on 8 cores is not met.

The same ``.ci/run`` was then made on 2 cores of the same machine, on a
clean clone of commit 7618b4a (the product of 7575296 with documents
changed), with ``taskset -c 0,1`` around it, so that ``nproc`` gave 2 and
``signoff`` ran two ngspice at a time and each fault with one core. It was
green and its table of figures was identical to the 8-core run's, but it
took 2 h 17 min 27 s (8,247 s; 14,387 s of user and 148 s of system CPU
time): 6,006 s for the channel's rows, 2,090 s for its three faults and
about 2 minutes for ``signoff/gm.toml``. That is above CI's limit of 120
minutes on 2 cores, by 17 minutes. It replaces the estimate above, about
145 minutes at the Xeon's speed, which came from CPU times alone.

In the 8-core run the faults stage ran its three faults side by side, each
with two cores, after the rows. gain128_tap_short runs the model bench at tt, ss and ff, two
corners and then the third, and each corner took about 9.7 minutes: the
parameter decks of the gain (3.1 min) and of the comparator (3.0 min), both
of which run the whole chain for some hundreds of microseconds, then
expbias (1.9 min), noise (1.1 min), dac (0.3 min) and the transistor step
(0.3 min). The two other faults ended within 2.2 minutes. On 2 cores the
three faults had one core each, so the model bench ran its three corners
one after another and the faults stage took 35 minutes. Shortening the
comparator's ramp of 36 decisions and the gain deck's transient would
shorten the faults stage by two to three times what they save at one
corner; that remedy is not built yet either.

1.23 Logic bench and flow
-------------------------

The first run of the self-checking logic bench reported unknown outputs in
eight cases whose outputs were all known. Icarus 13 returns a wrong
``$isunknown`` of a concatenation of array words inside an automatic
function. The bench now finds unknown bits with a reduction XOR, and the
planted fault ``index_without_reset``, applied to a copy of the tree, still
gives 231 unknown bits in the reset test and 65 failed cases in the logic
bench.

The flow's report parser first rejected the real run, because the flow's
metrics file keeps six significant digits (4996.86 ns against 4996.8563 ns
in the timing report) and the parser's cross-check allowed 1 ps. It now
allows 1 ps or 2e-6 of the value, whichever is larger, and its tests show
that a disagreement of 0.04 ns still fails.

1.24 Real-number model and its bench
------------------------------------

The model bench met the faults below while it was built. Each figure comes
from ``signoff sim signoff/channel.toml model`` (blocks on the schematic,
gm extracted) unless it names another run.

- A DC sweep of the bias index needed ngspice's transient fallback at some
  points at ss, because under the HSPICE-compatible settings every DC point
  is solved from scratch. The expbias parameter deck now releases pd for
  each index in a transient of 50 us, which agrees with the DC values
  within 0.2 % where both converge.
- Without power-down between indices the low range settles slowly after a
  carry (index 0 after index 21 was still 23 % off after 20 us at ss, index
  12 was 4 % off). This is the design's behaviour, and the model leaves it
  out, as its README section says.
- Icarus 13 compares string case items as vectors of the wrong width, so
  parameter names were misread. The model reads its parameter file with an
  if chain. ``before`` and ``after`` are keywords in SystemVerilog and were
  renamed.
- ngspice's ``meas`` keeps seven digits, so bit weights measured at 0.5 V
  were coarse. The DAC deck now averages VAM − vref.
- ``let code = v(code)[0]`` replaced the node's own vector and lost the code
  step. The vector was renamed.
- Nulling the comparator's offset at gain 8 left about 0.2 mV at the input
  while the bias was still settling. The ramp now spans ±36 mV, 2 mV for
  each decision.
- Codes read at the instant that done rose showed the old index. They are
  read 1 ns later.
- The first DAC decision waits 2·wait + 1 clocks, which the plan's wake-up
  count left out, so the wake-up is 47 clocks (472 us) at 1 MOhm with a wait
  of 2 and 2452 us at 10 MOhm with a wait of 24.

The bench gave read_ppm of 986.3, 986.2 and 985.8 ppm and step_err_pct of
0.55, 0.65 and 0.46 % at tt, ss and ff, with wake10_us of 2452 us. The
planted fault ``gain128_tap_short`` (taps of gain 128 on unit 240 of 256),
applied to a copy of the tree, gave read_ppm of 924.9, 924.9 and 924.3 ppm
and step_err_pct of 0.53, 0.62 and 0.45 %, so ``model_read`` catches it and
``model_agreement`` alone would not. Those runs had the bench's parameter
decks three at a time, and the bench now runs them one at a time, which
does not change a figure.

The records on the model (Records on the real-number model) found one
failure, a residual of -0.680 mV at ss and 391.9 kOhm, which whole-channel
transients on transistors at ss from 391.9 to 392.2 kOhm did not show (at
most 0.299 mV, with the trial of the failing bit as close as about 0.1 mV to
Vsens). It is a fault of the model's recovery from the rail and stands open
in ``signoff/pending``.

2 Recorded runs
===============

The runs below were made once each, outside CI, through ``signoff sim`` with
gm extracted and compensated as section 1.17 describes, unless a subsection
names another state. Failures are kept as they came out. ``make crossings``,
``make records`` and ``make settle-slow`` repeat them.

2.1 Corner crossings
--------------------

Each block's shortest bench ran once at the four crossings that the supply
and temperature ranges allow beside the three corners (``records/crossings.toml``):
ff_hot_low (ff, 70 C, 1.62 V), ss_cold_high (ss, 0 C, 1.98 V),
ss_passive_low (ss transistors with res and cap low) and ff_passive_high (ff
transistors with res and cap high). The bias (biaswin, expbias_tb), the DAC
(dacstep, dac_tb) and gm (gm_tb) are given in sections 1.13, 1.14 and 1.15,
and every figure there was met. The second stage and the comparator gave the
figures below (amp_tb and cmp_tb, gm extracted before the compensation of
section 1.17).

.. list-table:: Second stage and comparator at the corner crossings
   :header-rows: 1

   * - Crossing
     - iamp_ua
     - kick_diff_mv
     - vos_shift_uv
     - wrong_decisions
     - smallest_right_mv
     - tdec_rise_ns
   * - ff_hot_low
     - 34.82
     - 1.50
     - 0.42
     - 0 of 24
     - 1.90
     - 4.37
   * - ss_cold_high
     - 35.34
     - 2.00
     - 0.53
     - 0 of 24
     - 1.34
     - 3.52
   * - ss_passive_low
     - 33.16
     - 1.88
     - 0.83
     - 0 of 24
     - 0.90
     - 7.61
   * - ff_passive_high
     - 36.70
     - 1.45
     - 0.95
     - 0 of 24
     - 3.01
     - 2.85

The differential output reaches ±1.65 V at 1.62 V and ±2.01 V at 1.98 V in
overload, the supply current of the second stage stays within 33 to 37 uA,
and every comparator decision of the gain-8 code staircase was right.

2.2 Channel at 0.72 MOhm with 10 pF
-----------------------------------

The run that the plan asks for (R2) sets Rb = 0.72 MOhm and 10 pF on sens, so
that the reading lags most at the upper bias decisions. Calibration kept
index 41 at tt, ss and ff and met the residual and function limits.

=======  =========  ========  =============  ==============
Corner   dac_code   wake_us   residual_mv    read_ppm
=======  =========  ========  =============  ==============
tt       127        472.0     0.105          976.6
ss       124        472.0     0.034          977.2
ff       116        472.0     0.154          975.0
=======  =========  ========  =============  ==============

2.3 Open and shorted sensor at ss and ff
----------------------------------------

The rows ``open_sensor`` and ``shorted_sensor`` run at tt in CI. At ss and ff
the same runs (Rb of 1e12 and 1 Ohm) gave the results below, with 5 pF and
with 10 pF on sens alike.

==============  =======  =========  =========  ========  =================
Sensor          Corner   err_flag   bias_code  wake_us   sens (V)
==============  =======  =========  =========  ========  =================
open, 1e12 Ohm  ss       1          0          472.0     1.62 (vdd)
open, 1e12 Ohm  ff       1          0          472.0     1.98 (vdd)
short, 1 Ohm    ss       1          0          272.0     0.0000001
short, 1 Ohm    ff       1          0          272.0     0.0000001
==============  =======  =========  =========  ========  =================

Every case ended with err and done high and the bias index back at 0, as at
tt. The outputs sit at the rail of their sign (±1.61 V at ss, ±1.97 V at ff
at gain 128), and the active current falls to 46 to 51 uA because the sensor
current at index 0 is small.

2.4 Supply ramp with pd low
---------------------------

The ramp bench (R9) ramps vdd from 0 to its corner's value in 10 us with pd
held low, the logic as kit cells, and reads the pins 29 us after the ramp.
The logic started in a state that depends on the corner: done and err low
with DAC code 0 and index 0 at tt and ff, and DAC code 192 with index 77 at
ss. sens stayed within 2 mV of 0 V, so the bias had not started. This is
the behaviour that the pin rule excludes: pd must be high while vdd ramps,
as the pin table of the README says.

2.5 Model validity
------------------

``make modelcheck`` writes every device size of the five leaf netlists into
one deck per corner and runs it in plain ngspice with the parameter check on,
at tt 27 C, ss 0 C, ss 70 C, ff 0 C and ff 70 C. Its first run found
pfet_01v8 at 0.42/20 invalid at ss and pfet_01v8 at W = 4, nf = 4, L = 4
invalid at every corner, both in the bias, which section 1.13 replaced. On
the tree of the README it finds 75 sizes and no failure.

2.6 Slow sensor at 8.6 MOhm
---------------------------

``make settle-slow`` runs the channel bench at tt with Rb = 8.6 MOhm, 10 pF
on sens and a wait of 24 clocks, where sens lags most after the last bias
step. It was run on the schematic before the common-mode range of the
second stage was widened (section 1.12). It calibrated in 2452 us, with the final bias code
held for 2·wait more clocks before the first decision of the successive
approximation, and left a residual of 0.302 mV (limit 0.6 mV). The run took
13 min 44 s on one core. Its read of the dR step (293 ppm) does not apply,
because Rb·C is 86 us and the read window opens 25 us after the step.

Repeated on the tree of this section, with the low-noise bias, the run did
not finish within the 20 minutes that the channel bench allows
(``make settle-slow``, tt, while seven other simulations shared the
machine), so no figure of it exists for that tree. The bias's 302 devices
about double the channel's time per point against the first bias.
