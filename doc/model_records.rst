Records on the real-number model
================================

.. This file is written by scripts/model_records.py (make model-records).

The records below run the real-number model of the channel, with the
calibration logic as RTL, far longer than CI allows. Every figure comes from
the model, with parameters that the model bench took from block benches on
the schematic (gm as its extracted layout) at each corner. None comes from a
whole-channel transient.

1 Run
-----

The records were made by the run below.

==========  ====================================================================
Item        Value                                                               
==========  ====================================================================
Command     the two commands of make model-records, run by hand after make build
Parameters  build/signoff/model-records/spec/model/CORNER/model_params.txt      
Revision    c1f2916                                                             
Date        2026-12-23                                                          
==========  ====================================================================

2 Calibration over Rb
---------------------

Each corner was calibrated at 200 values of Rb, log-spaced from 60.0 kOhm to 10.000 MOhm, with 5 pF.
The wait pins follow the rule of the model bench: wait + 1 clocks cover five
time constants of Rb·C, and a wait below 1 counts as 1. The residual is the
worst of gains 128, 32 and 8, input-referred, read as the channel bench reads
it. A failure is an err flag, a residual above 0.6 mV or a wake-up
above 3000 us. The summary for each corner is given below.

======  ======  ==========  ==============  ==========  ====================  ===============  ========
Corner  Values  Calibrated  Worst residual  At Rb       Wake-up near 1 MOhm   Longest wake-up  Failures
======  ======  ==========  ==============  ==========  ====================  ===============  ========
tt      200     200         -0.548 mV       8.141 MOhm  472 us at 988.9 kOhm  2452 us          0       
ss      200     200         -0.680 mV       391.9 kOhm  472 us at 988.9 kOhm  2452 us          1       
ff      200     200         -0.540 mV       280.6 kOhm  472 us at 988.9 kOhm  2452 us          0       
======  ======  ==========  ==============  ==========  ====================  ===============  ========

Every failure is listed below.

======  ==========  ==================
Corner  Rb          Failure           
======  ==========  ==================
ss      391.9 kOhm  residual -0.680 mV
======  ==========  ==================

Every twentieth value is listed below, at each corner.

======  ==========  ====  =====  ====  =============  ============
Corner  Rb          Wait  Index  Code  Residual (mV)  Wake-up (us)
======  ==========  ====  =====  ====  =============  ============
tt      60.0 kOhm   1     45     170   -0.200         382         
tt      100.3 kOhm  1     40     117   -0.353         382         
tt      167.8 kOhm  1     36     164   -0.166         382         
tt      280.6 kOhm  1     31     120   -0.333         382         
tt      469.2 kOhm  1     27     171   -0.010         382         
tt      784.6 kOhm  1     22     98    0.392          382         
tt      1.312 MOhm  3     18     125   0.250          562         
tt      2.194 MOhm  5     14     154   0.323          742         
tt      3.669 MOhm  9     9      105   -0.142         1102        
tt      6.136 MOhm  15    5      147   -0.265         1642        
ss      60.0 kOhm   1     45     158   -0.347         382         
ss      100.3 kOhm  1     40     112   0.066          382         
ss      167.8 kOhm  1     36     159   -0.196         382         
ss      280.6 kOhm  1     31     114   0.327          382         
ss      469.2 kOhm  1     27     168   0.117          382         
ss      784.6 kOhm  1     23     199   0.069          382         
ss      1.312 MOhm  3     18     122   -0.013         562         
ss      2.194 MOhm  5     14     151   -0.400         742         
ss      3.669 MOhm  9     9      104   0.227          1102        
ss      6.136 MOhm  15    5      146   0.042          1642        
ff      60.0 kOhm   1     45     163   -0.195         382         
ff      100.3 kOhm  1     40     106   0.097          382         
ff      167.8 kOhm  1     36     153   0.372          382         
ff      280.6 kOhm  1     31     112   -0.540         382         
ff      469.2 kOhm  1     27     158   0.272          382         
ff      784.6 kOhm  1     23     191   -0.400         382         
ff      1.312 MOhm  3     18     116   -0.124         562         
ff      2.194 MOhm  5     14     146   -0.087         742         
ff      3.669 MOhm  9     10     190   -0.358         1102        
ff      6.136 MOhm  15    5      141   0.166          1642        
======  ==========  ====  =====  ====  =============  ============

3 DAC steps
-----------

The model's DAC adds the measured weight of each bit, so its steps over every
code, with half low, follow from the bit weights alone. The transistor DAC's
own steps are the dac_step rows of the channel's sign-off. The steps on the
model are given below.

======  =========  ==========  ==================  ======================  =========
Corner  VAM(0)     Span        Largest step        Smallest step           DNL (LSB)
======  =========  ==========  ==================  ======================  =========
tt      0.55001 V  198.218 mV  0.7825 mV (3 to 4)  0.4328 mV (127 to 128)  0.443    
ss      0.55001 V  198.325 mV  0.7866 mV (2 to 3)  0.3681 mV (127 to 128)  0.527    
ff      0.55001 V  198.012 mV  0.7851 mV (7 to 8)  0.4674 mV (127 to 128)  0.398    
======  =========  ==========  ==================  ======================  =========

4 Reading of the failures
-------------------------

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
