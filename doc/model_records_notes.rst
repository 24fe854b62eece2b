The failure at ss and 391.9 kOhm was read from a trace of the same model run
(the comparator's input at each decision of the successive approximation).
The trial at code 96 leaves the output at +1.56 V, 12.2 mV above VAM at the
input. The next trial, code 112, lies 0.29 mV above Vsens, so the settled
output is -37 mV, but the comparator decides 15 us after the code changes,
which is 3.6 times the model's 4.17 us time constant at ss. The output is then still
+7.4 mV on its way down from the rail, bit 4 is kept, and calibration ends
0.68 mV below VAM(112) with half. At ss and 9.26 MOhm calibration also ends
on code 112, 0.593 mV below, just inside the limit; that run was not traced.

The model's recovery is first order. The transistor second stage recovers
more slowly than that from the rail (amp_tb at tt, schematic: 53 mV off its
settled output 15 us after leaving the rail), so the same failure was looked
for on transistors. A whole-channel transient at ss, 391.9 kOhm, 5 pF and a
wait of 2 (``signoff sim signoff/channel.toml channel --corner ss --at
rb=391.9e3 --at csens=5p``, schematic blocks with gm extracted, tree of
commit dfac1f5 with the model's files added) ended on bias code 64 and DAC
code 111 with a residual of 0.025 mV, and read the 1000 ppm step as
996.8 ppm. The wait does not bear on the failing decision, which is the
fourth of the successive approximation. The failure is therefore one of the
model, whose step after the rail differs from that of the transistors, and
it stands open in ``signoff/pending`` as ``model_records``.
