# goose-lumen

goose-lumen is a 6-bit light-to-digital converter IP for SKY130 (sky130A). It
turns a photodiode current of 0 to 500 pA into a code in 6 ms and draws well
under 100 nA from a 1.5 to 1.9 V supply between 0 and 70 C. It is a
charge-balancing current-mode SAR. The photodiode discharges the integration
node directly, a bank of binary-weighted PMOS mirrors sources the trial
current, and an auto-zeroed subthreshold comparator reads the sign of the net
charge after each 0.5 ms window. A half-unit pedestal leg makes the transfer
round to nearest, and code 63 means 500 pA.

![Block diagram](doc/block_diagram.png)

## 1 Results

Every figure below comes from the schematic of the analog blocks, with
estimated wire loads, and the kit's own cell transistors for the logic. No
block is drawn yet, so no figure comes from an extracted layout, and the
model does not exist yet.

The next table lists each row of the specification with its worst figure
over the corners it runs at. All figures come from `signoff run
signoff/lumen.toml` in the CI run of commit 6d699b2, on the schematic. The
CI run of commit 4310e41 gave the same figures.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| `code_error_typical` | ±1 LSB | 0.528 LSB | tt, 480 pA | met |
| `code_error` | ±2 LSB | 0.528 LSB | tt, ss and ff, 480 pA | met |
| `function_typical` | codes 0, 21, 42, 63 exactly | all exact | tt | met |
| `dnl` | 0.5 LSB | 0.294 LSB | tt, worst of 30 mismatch samples | met |
| `gain_error` | reported only | 0.112 % | tt | measured |
| `offset` | ±1.3 mV | 0.748 mV | ff, worst of 30 mismatch samples | met |
| `autozero_stability` | at least 60° | 89.0° | ff | met |
| `leakage` | 4 pA | 0.576 pA | ss, 70 C | met |
| `supply` | 100 nA | 28.4 nA | tt, 1.8 V, 250 pA | met |
| `supply_stretch` | 50 nA | 28.4 nA | tt, 1.8 V, 250 pA | met |
| `startup` | 1 ms | 0.032 ms | ss, 0.1 ms ramp | met |
| `model_agreement` | 1 LSB | none | | pending, no model yet |
| `logic_bench`, `logic_reset` | 0 | none | | pending, no signoff bench yet |
| slack, route and antenna rows | | none | | pending, no flow yet |

The codes at the test currents are 2, 13, 32 and 61 at every corner, for
ideal values of 2.02, 12.60, 31.50 and 60.47 LSB. The last two lie within
0.03 LSB of a rounding step, and the pedestal leg (0.525 units instead of
0.5, design note 1.3) and the gain error put both on the upper code. The
supply current at 250 pA is 22.6 nA at ss (1.5 V, 0 C) and 38.9 nA at ff
(1.9 V, 70 C), from the same run.

Open items stand in `signoff/pending`, which CI prints. Only SIGNOFF PASS is
signed off, and this release does not reach it.

## 2 Set-up and use

The project needs the tools of this machine's image on `PATH` (ngspice,
Yosys with `read_slang`, Icarus Verilog, GNU make and Python 3.11) and the
SKY130 PDK under `$PDK_ROOT`. Sign-off is done by `signoff`, a tool that the
project needs and does not contain. The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine. The first installs the
Python packages, builds the array netlist and the mapped logic, and runs one
conversion of the whole circuit at tt and 250 pA, which prints its code.

    make convert

The second runs the tests: the measurement code, the Icarus testbench of the
logic on the RTL and on the mapped netlist, and the check that the block
benches load the comparator as the logic does.

    make test

CI (`.ci/run`) runs the second, then `signoff run` whole on
`signoff/lumen.toml`, which converts 250 pA at tt among its points.
Raw files are read with spicelib's `RawRead`.

## 3 Layout of the repository

The following table lists where each part lives.

| Path | Contents |
|---|---|
| `circuits/` | hand-written SPICE of each block, and `gen_core.py`, which writes `lumen_core.spice` |
| `rtl/` | `lumen_sar.sv` and its Yosys script |
| `scripts/sar_netlist.py` | writes the mapped logic as the SPICE subcircuit `lumen_sar` under `build/` |
| `layout/` | `lumen_core.py`, the gdstk script that draws the core, and its picture script |
| `benches/` | ngspice decks of the rows |
| `lumen/` | measurement code of the benches |
| `sizing/` | gm/ID sweeps (`make gmid`) |
| `signoff/` | configurations, locked limits and the pending list |
| `checks/` | configuration of the crossing runs (`make crossings`), which CI does not run |
| `tests/` | pytest tests, the logic testbench, cases and planted faults |
| `doc/` | design review, design notes and run records |

## 4 Run time

On this machine (8 cores), one conversion takes 6.9 to 8.5 CPU minutes and
the whole CI run 23.8 to 32.3 minutes, with 164.6 to 197.9 CPU minutes in
all (`doc/records.rst`). A conversion is over the 5 CPU minutes of the
plan's budget, which stays open in `signoff/pending`.
