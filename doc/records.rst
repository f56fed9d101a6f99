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

.. list-table::
   :header-rows: 1

   * - Figure
     - Project options
     - gmin and abstol / 100
   * - ``leakage.leak_pa`` (70 C)
     - 0.5760
     - 0.5726
   * - ``dnl.dnl_lsb`` (nominal)
     - 0.0012
     - 0.0007
   * - ``dnl.gain_error_pct`` (nominal)
     - 0.1119
     - 0.1041
   * - ``convert.code`` at 480 pA
     - 61
     - 61
   * - ``convert.code_error_lsb`` at 480 pA
     - 0.5276
     - 0.5276
   * - ``convert.supply_na`` at 480 pA
     - 28.084
     - 28.074

The leakage moves by 0.003 pA against its 4 pA limit, the gain error by
0.008 % and the DNL by 0.0005 LSB, and the code does not move, so the
project's options resolve every figure of finding 4. The runs were made on
commit 2fd2e7a.

1.2 Rounding edge at 16 pA
--------------------------

``make edges`` converts 15.9 and 16.1 pA, on either side of the 16 pA test
point (2.016 LSB). With the floor transfer of the first plan, 16 pA lay
0.016 LSB above the step from code 1 to code 2 (finding 1). With the
rounding transfer the steps lie at 1.5 and 2.5 LSB, so both currents sit
near the middle of code 2, about half an LSB from either step. The codes
are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Photocurrent
     - Ideal value
     - Code
     - ``code_error_lsb``
   * - 15.9 pA
     - 2.003 LSB
     - 2
     - −0.0031
   * - 16.1 pA
     - 2.028 LSB
     - 2
     - −0.0283

Both read code 2, as they must. The runs were made on commit 2fd2e7a.

2 Run time
==========

The next table lists the measured run times on this machine, which has
8 cores. The first CI run was made on commit 6d699b2.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - one ``convert`` at tt and 250 pA (``signoff sim`` on the circuits of
       commit 2fd2e7a, ngspice user time, eight simulations at a time)
     - 6.9 CPU minutes
   * - the same conversion by ``make convert`` on commit 8ef6435, while a CI
       run used every core
     - 8.5 CPU minutes
   * - whole CI run (``.ci/run`` in a clean clone, 8 cores)
     - 23.8 minutes wall, 164.6 CPU minutes
   * - the same CI run on commit 8ef6435, with ``make convert`` running
       alongside
     - 30.1 minutes wall, 189.9 CPU minutes
   * - the same CI run on commit 4310e41, alone
     - 32.3 minutes wall, 197.9 CPU minutes

The plan budgets 5 CPU minutes a conversion, so one ``convert`` run is over
its budget (design note 1.7). CI was not run on 2 cores. Half the CPU time
of the three CI runs gives 82 to 99 minutes, the least wall time that
2 cores can reach, against the 120 minutes allowed. The same commit's CPU
time varies by a fifth between runs on this machine.
