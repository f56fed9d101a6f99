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
model does not exist yet. The runs are named in the last column.

@RESULTS@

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

CI (`.ci/run`) runs both, then `signoff run` whole on `signoff/lumen.toml`.
Raw files are read with spicelib's `RawRead`.

## 3 Layout of the repository

The following table lists where each part lives.

| Path | Contents |
|---|---|
| `circuits/` | hand-written SPICE of each block, and `gen_core.py`, which writes `lumen_core.spice` |
| `rtl/` | `lumen_sar.sv` and its Yosys script |
| `scripts/sar_netlist.py` | writes the mapped logic as the SPICE subcircuit `lumen_sar` under `build/` |
| `benches/` | ngspice decks of the rows |
| `lumen/` | measurement code of the benches |
| `sizing/` | gm/ID sweeps (`make gmid`) |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | pytest tests, the logic testbench, cases and planted faults |
| `doc/` | design review, design notes and run records |

## 4 Run time

@RUNTIME@
