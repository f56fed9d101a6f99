=====================
goose-lumen run records
=====================

1 Runs outside CI
=================

The runs below are too long for CI and are kept as make targets. Every
figure comes from the schematic of the analog blocks with estimated wire
loads and the kit's cell transistors for the logic, at tt (1.8 V, 27 C).

1.1 Simulator accuracy
----------------------

``make -j2 accuracy`` runs ``leakage``, one nominal ``dnl`` sample and
``convert`` at 480 pA twice, with the project's options and with gmin and
abstol 100 times smaller (``gmin=1e-17 abstol=1e-18``). The figures are
listed in the next table.

@ACCURACY@

1.2 Rounding edge at 16 pA
--------------------------

``make edges`` converts 15.9 and 16.1 pA, which lie 0.016 LSB below and
0.016 LSB above the middle of code 2 (2.016 LSB is the 16 pA test point).
The codes are listed in the next table.

@EDGES@

2 Run time
==========

@RUNTIME@
