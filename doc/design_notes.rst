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
