The failure at ss and 391.9 kOhm was read from a trace of the same model run
(the comparator's input at each decision of the successive approximation).
The trial at code 96 leaves the output at +1.56 V, 12.2 mV above VAM at the
input. The next trial, code 112, lies 0.29 mV above Vsens, so the settled
output is -37 mV, but the comparator decides 15 us after the code changes,
which is 3.6 times the model's 4.17 us time constant at ss. The output is then still
+7.4 mV on its way down from the rail, bit 4 is kept, and calibration ends
0.68 mV below VAM(112) with half. At ss and 9.26 MOhm calibration also ends
on code 112, 0.593 mV below, just inside the limit; that run was not traced.

The model's recovery is first order. The transistor second stage alone
recovers more slowly than that from the rail (amp_tb at tt, schematic: 53 mV
off its settled output 15 us after leaving the rail), so the same failure was
looked for on transistors, in whole-channel transients at ss with 5 pF and a
wait of 2 (schematic blocks with gm extracted). The first, at 391.9 kOhm
(``signoff sim signoff/channel.toml channel --corner ss --at rb=391.9e3 --at
csens=5p``, tree of commit dfac1f5 with the model's files added), ended on
bias code 64 and DAC code 111 with a residual of 0.025 mV and read the
1000 ppm step as 996.8 ppm. Since Vsens on transistors differs a little from
the model's, four more runs moved Rb up through the window in which the
trial of code 112 lies just above Vsens (``--at rb=391.96e3,392.0e3``,
whose mismatch samples were stopped unfinished and are not used, and ``--at
rb=392.1e3,392.2e3 --samples 0``, tree of commit 79e6bc1).
At 391.96, 392.0 and 392.1 kOhm calibration ended on code 111 with residuals
of 0.073, 0.137 and 0.299 mV, so that at 392.1 kOhm code 112 lay about
0.1 mV above Vsens, a third of the margin at which the model fails, and was
still rejected; at 392.2 kOhm it ended on code 112 with 0.298 mV. Every run
ended on bias code 64 and read the step as 996.8 ppm. The wait does not bear
on the failing decision, which is the fourth of the successive
approximation. In the channel the transistors therefore come back from the
rail fast enough for that decision where the model does not; the failure is
one of the model, whose step after the rail is slower than that of the
transistors in the channel, and it stands open in ``signoff/pending`` as
``model_records``.
