=====================
goose-lumen run records
=====================

1 Runs outside CI
=================

The runs below are too long for CI and are kept as make targets. The logic
is always the kit's cell transistors. Each section names the view of the
analog blocks and the commit that its runs were made on.

1.1 Simulator accuracy
----------------------

The runs of this section were made on the schematic with estimated wire
loads, at tt (1.8 V, 27 C).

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

The runs of this section were made on the schematic with estimated wire
loads, at tt (1.8 V, 27 C).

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

1.3 Crossings of the ranges
---------------------------

``make crossings`` runs each block's shortest bench once at four crossings
of the specification's ranges, defined in ``checks/crossings.toml``, which
CI does not run. The corners are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold_1v9``
     - ss
     - 1.9 V
     - 0 C
     - high
   * - ``ff_hot_1v5``
     - ff
     - 1.5 V
     - 70 C
     - low
   * - ``ff_rc_high``
     - ff
     - 1.9 V
     - 70 C
     - high
   * - ``ss_rc_low``
     - ss
     - 1.5 V
     - 0 C
     - low

The block benches were run again on the extracted core with the dummy XR4
(commit 44b70e9), nominal, and give the figures below. ``dnl`` and
``offset`` are judged against their limits by reading, because their rows
take 30 mismatch samples and these runs take none.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_cold_1v9``
     - ``ff_hot_1v5``
     - ``ff_rc_high``
     - ``ss_rc_low``
     - Limit
   * - ``dnl.dnl_lsb``
     - 0.0004
     - 0.0557
     - 0.0556
     - 0.0005
     - 0.5
   * - ``offset.offset_mv``
     - 0.251
     - 0.244
     - 0.536
     - −0.050
     - ±1.3
   * - ``offset.trip_mv``
     - 467.8
     - 375.3
     - 363.5
     - 476.9
     -
   * - ``loop.phase_margin_deg``
     - 88.9
     - 88.7
     - 88.9
     - 88.6
     - at least 60
   * - ``startup.startup_ms``, 0.1 ms ramp
     - 0.029
     - 0.014
     - 0.026
     - 0.020
     - 1
   * - ``startup.startup_ms``, 1 s ramp
     - 0
     - 0
     - 0
     - 0
     - 1
   * - ``leakage.leak_pa``, 70 C
     - 1.480
     - 1.479
     - 1.480
     - 1.480
     - 4
   * - ``node_cap.node_cap_pf``, legs on the dump
     - 1.449
     - 1.267
     - 1.446
     - 1.269
     -
   * - ``node_cap.node_cap_msb_pf``, MSB leg on the node
     - 1.839
     - 1.613
     - 1.899
     - 1.691
     -

Every block works at every crossing. The leakage includes about 0.76 pA
that the extraction adds on XR4 (design note 1.12). The 1 s ramp reads
0 ms because the bias has settled before ``vdd`` reaches 95 %.

The conversions ran at the crossings with the lowest and the highest trip
level, on the extracted core of commit c7cd84e, before XR4 was added. They
are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Photocurrent
     - Code
     - ``code_error_lsb``
     - ``supply_na``
   * - ``ff_rc_high``
     - 250 pA
     - 32
     - 0.504
     - 30.5
   * - ``ff_rc_high``
     - 480 pA
     - 61
     - 0.528
     - 29.8
   * - ``ss_rc_low``
     - 250 pA
     - 32
     - 0.504
     - 29.7
   * - ``ss_rc_low``
     - 480 pA
     - 60
     - −0.472
     - 29.6

Each lies within the ±2 LSB of the corners.

1.4 Headroom of the legs
------------------------

The ``headroom`` bench of ``checks/crossings.toml`` holds every leg and the
pedestal on the node at its trip level plus 167 mV, at ss and 1.5 V, on the
schematic core (commit c7cd84e, operating point). Device a is the unit's
current-setting device (20 um long), device b its drain-side device. The
figures are listed in the next table, in mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 0 C
     - 70 C
   * - Trip level, node
     - 468.6, 635.6
     - 402.4, 569.4
   * - ``iref``, diode source-gate voltage
     - 799.1, 700.9
     - 959.1, 540.9
   * - MSB unit, source-drain voltage
     - 864.4
     - 930.6
   * - MSB device a, source-drain voltage and vdsat
     - 60.0, 36.1
     - 71.1, 45.3
   * - MSB device b, source-drain voltage and vdsat
     - 804.3, 37.3
     - 859.5, 46.8
   * - Smallest margin of device b over legs 0 to 5
     - 767.1
     - 812.6
   * - Pedestal, lower unit's device b margin
     - 752.0
     - 797.8

The MSB unit keeps 864 mV across it at 0 C, above the 0.7 V that the
headroom budget asks for. Device a has the least margin, about 24 mV over
its vdsat, and that margin does not depend on the node.

1.5 Looser chgtol
-----------------

``make chgtol CANDIDATE=X`` runs the conversions of the code rows (16, 100,
250 and 480 pA at tt, ss and ff), of ``function_typical`` (0, 21 Iu, 42 Iu
and 1 nA at tt) and ss at 455.5 pA, and the ``leakage``, nominal ``dnl``
and ``offset``, ``loop`` and ``startup`` benches, once at ``chgtol=1e-19``
and once at the candidate. ``lumen/accuracy.py`` accepts the candidate only
when every decision and code is the same, the node before each of the 12
closing edges stays within 50 uV, and every short-bench figure moves by less
than 1 % of its limit.

The first search ran on the schematic core of commit 30a5c08. With the
clock starting at 50 us, ngspice dropped the breakpoint that ends the
clock's rise at 2.05 ms in every run and crossed that edge in one step of
0.07 to 2.8 ns, which moved the node at the I4 edge by up to 235 uV
between settings, and at ``chgtol=1e-17`` a conversion at ss and 250 pA
raised ``valid`` 2 ms early. Both 1e-18 and 1e-17 were rejected there. A
bare pulse source into an RC load loses edges at delays of 20, 25, 30, 50
and 100 us and none at 40 or 62.5 us, so the ``convert`` clock now starts
at 40 us. On that bench both candidates were accepted (worst node 7.0 uV
at 1e-18, 7.7 uV at 1e-17).

The search was then run again on the extracted core with the dummy XR4
(commit 44b70e9 with the parser change of 5c13f8e, eight simulations at a
time), and ``chgtol=1e-17`` is accepted. The conversions are listed in the
next table, with ngspice's CPU time of each.

.. list-table::
   :header-rows: 1

   * - Corner and photocurrent
     - Code
     - Same decisions
     - Worst node shift
     - CPU minutes at 1e-19
     - CPU minutes at 1e-17
   * - tt, 16 / 100 / 250 / 480 pA
     - 2 / 13 / 31 / 60
     - yes
     - 0.5 / 28.9 / 2.6 / 0.3 uV
     - 9.0 / 9.1 / 8.5 / 9.2
     - 3.4 / 3.3 / 3.0 / 3.5
   * - ss, 16 / 100 / 250 / 480 pA
     - 2 / 13 / 32 / 60
     - yes
     - 3.5 / 1.5 / 13.9 / 1.0 uV
     - 7.8 / 7.9 / 8.3 / 7.7
     - 3.6 / 3.5 / 4.2 / 3.3
   * - ff, 16 / 100 / 250 / 480 pA
     - 2 / 13 / 32 / 61
     - yes
     - 1.6 / 2.0 / 3.0 / 0.5 uV
     - 7.5 / 8.5 / 7.9 / 8.1
     - 3.6 / 4.0 / 4.2 / 3.4
   * - tt, 0 / 21 Iu / 42 Iu / 1 nA
     - 0 / 21 / 42 / 63
     - yes
     - 0.6 / 0.9 / 0.4 / 4.4 uV
     - 8.2 / 8.3 / 8.9 / 8.6
     - 3.8 / 4.1 / 3.5 / 2.8
   * - ss, 455.5 pA
     - 57
     - yes
     - 2.3 uV
     - 8.6
     - 3.1

The largest shift of a short-bench figure is the offset at ss, 0.0016 mV
against the 0.013 mV allowed. Leakage, DNL, phase margin and start-up move
by 3 us or less. The CPU times were taken with eight simulations sharing
8 cores, and the same runs took about 40 % less on a lightly loaded
machine.

1.6 Datasheet plots and the model's transfer curve
--------------------------------------------------

The plots of the datasheet were made on commit 9b30b72 at tt, with the
extracted core, the comparator and bias as schematics and the routed logic.
``make datasheet`` ran the conversions and benches listed in the next
table, and wrote ``doc/supply_current.png``, ``doc/startup.png`` and
``doc/array_settling.png``.

.. list-table::
   :header-rows: 1

   * - Run
     - Figures
   * - ``convert`` at 250 pA, 27 C, 1.5 / 1.7 / 1.8 / 1.9 V
     - codes 32 / 31 / 31 / 31, supply 27.20 / 28.27 / 28.79 / 29.42 nA
   * - ``convert`` at 250 pA, 1.8 V, 0 / 70 C
     - codes 31 / 32, supply 26.62 / 32.66 nA
   * - ``startup`` at ramps of 0.1 ms and 1 s
     - 0.021 and 0 ms, bias 4.97 nA
   * - ``settling`` (0.1 ms ramp)
     - 46.9 ms to within 0.5 % of 512 pA

250 pA is 31.496 LSB, so at 1.5 V and at 70 C the conversion reads 32,
which is within the code rows but not the 31 that the point's ideal value
rounds to, and ``signoff sim`` exits non-zero there.

The ``settling`` bench was also run at ss and ff on commit 87b6725
(``signoff sim``), with 52.6 ms to within 0.5 % of 509 pA at ss and
42.6 ms to within 0.5 % of 511 pA at ff.

``make transfer`` ran the ``model`` bench at tt and 30 mismatch samples of
the ``dnl`` bench on commit 9b30b72, and wrote ``doc/transfer_curve.png``.
The model's figures over the 30 arrays are listed in the next table. They
come from the model, with array mismatch from the transistor samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst of 30 arrays
     - Median
   * - DNL
     - 0.351 LSB
     - 0.109 LSB
   * - INL
     - 0.179 LSB
     - 0.091 LSB
   * - Gain error
     - 1.03 %
     - 0.12 %
   * - Offset
     - 0.028 LSB
     - 0.014 LSB

The code noise is 0.476 LSB rms over 512 conversions spread over the 30
arrays, and the input-referred noise is 0.285 LSB rms. Both rest on the
``.noise`` estimates of the reset noise (699 uV) and the comparator's
noise (17.6 uV). The worst DNL of the model, 0.351 LSB at the 31 to 32
step of sample 27, equals the ``dnl`` bench's own figure for that sample.
The model's gain error is taken from the span of its 62 code steps, and the
``dnl`` bench's from the sum of the legs against 63 units, so the two
differ.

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
   * - one ``convert`` on the extracted core at ``chgtol=1e-19`` (commit
       44b70e9, ``make chgtol``, eight simulations at a time)
     - 7.5 to 9.2 CPU minutes
   * - the same conversions at ``chgtol=1e-17``
     - 2.8 to 4.2 CPU minutes
   * - whole CI run on commit 5c13f8e (``chgtol=1e-17``, extracted core,
       both configurations, alone)
     - 21.2 minutes wall, 149.7 CPU minutes
   * - the same CI run on commit 04579a8, alone
     - 23.2 minutes wall, 151.0 CPU minutes
   * - whole CI run on commit bcdaf83 (routed logic, ``model`` and
       ``logic`` benches, ``offset`` with the reset pair from kit cells,
       alone, ``/usr/bin/time`` around ``.ci/run``)
     - 62.7 minutes wall, 428.1 CPU minutes
   * - the ``model`` bench in that run (eight conversions and nine block
       runs on eight threads)
     - 7.1 minutes wall
   * - the ``model`` bench alone at tt (``signoff sim -j 1`` on commit
       bcdaf83 with the documents of this record, ``/usr/bin/time``)
     - 6.7 minutes wall, 42.0 CPU minutes

The plan budgets 5 CPU minutes a conversion. At ``chgtol=1e-17`` a
conversion takes 2.8 to 4.2 CPU minutes with every core busy, and about
40 % less on a quiet machine (section 1.5). The CI run of commit 5c13f8e
took 149.7 CPU minutes. With the model's eight conversions counted at
4.2 CPU minutes each, a whole run comes to about 183 CPU minutes, within
the 200 that the budget allows, or about 92 minutes on 2 cores against the
120 allowed. CI was not run on 2 cores. The same commit's CPU time varied
by a fifth between runs on this machine.

The CI run of commit bcdaf83 took 62.7 minutes, more than twice the run of
04579a8 and over the 30 minutes that CI aims at (``ci_time`` in
``signoff/pending``). The 90 ``offset`` runs took about 3 CPU minutes each
(146 s of ngspice user time for a nominal run at tt). They were not timed
alone before their reset pair was driven by kit cells, but the CI run of
04579a8 leaves at most about 0.9 CPU minutes a run for them once its 20
conversions are taken out, so they make up most of the difference. Gear and trapezoidal integration took the same
time on that run.
