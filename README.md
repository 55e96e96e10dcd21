# gamsram

gamsram is a 256-bit synchronous single-port SRAM hard macro in SKY130 1.8 V
devices. It holds 64 words of 4 bits in 16 rows of 16 columns, with a 4:1
column multiplexer in front of each of four sense amplifiers. It serves as the
sample buffer of a wearable biopotential-monitor SoC whose battery rail sags
from 1.95 V to 1.5 V, and it works over 1.5 to 1.95 V and 0 to 70 C.

Each sense amplifier is a StrongARM latch with a signed 4-bit offset trim. A
successive-approximation search in `rtl/trim_controller.sv` sets the four
codes once in production, in trim mode (a read with no wordline raised), and
the tester then holds them on the static TRIM pins. This lets the macro read
across mismatch at 1.5 V.

## 1. Block diagram

The diagram shows the signal flow of one access.

```
 CLK CEN WEN TM A[5:0] D[3:0]
  |   |   |   |    |      |
  v   v   v   v    v      v
 +------------------------------+  RA[5:2], WLENB +-------------+  WL[15:0]
 | timing_control               |---------------->| row_decoder |-----------+
 | input latches, clock buffer, |                 +-------------+           |
 | PRE_B, WLENB, EQB, column    |                                           v
 | selects, SAE chain           |  PRE_B   +-----------+   +---------------------------+
 |                              |--------->| precharge |-->| 16 x 16 bitcell array     |
 |                              |          |   x 16    |   | (256 x bitcell, CR = 2)   |
 |                              |          +-----------+   +-------------+-------------+
 |                              |  RSB, WS, WD                           | BL/BLB x 16
 |                              |--------------------------> +-----------v-------------+
 |                              |                            | column_mux x 4          |
 |                              |  SAE, EQB                  +-----------+-------------+
 |                              |--------------------------> +-----------v-------------+
 +------------------------------+            TRIM[15:0] ---->| sense_bank              |--> Q[3:0]
                                                             | 4 x (SA, trim, latch)   |
                                                             +-------------------------+
```

## 2. Ports

The macro ports are listed below. Every input except TRIM is sampled on the
rising edge of CLK.

| Port     | Direction | Width | Function                                                        |
|----------|-----------|-------|-----------------------------------------------------------------|
| CLK      | input     | 1     | Clock. The high phase is the access, the low phase precharges   |
| CEN      | input     | 1     | Chip enable, active low                                         |
| WEN      | input     | 1     | Write enable, active low                                        |
| TM       | input     | 1     | Trim mode, a read with no wordline raised                       |
| A        | input     | 6     | Address. A[5:2] selects the row, A[1:0] the column of each group |
| D        | input     | 4     | Write data                                                      |
| TRIM     | input     | 16    | Static trim. TRIM[4i+3] is the sign of amplifier i, TRIM[4i+2:4i] its magnitude |
| Q        | output    | 4     | Read data, held until the next read                             |
| VDD, VSS | supply    |       | 1.5 to 1.95 V                                                   |

## 3. Results

The sense bank is drawn and signs off on its own extraction
(`signoff/sense_bank.toml`), and every bench of the macro that holds the
bank simulates that extraction, with the other blocks on their schematics
and estimated wire loads. The table gives each figure with the run that
made it, and the datasheet (`doc/datasheet.rst`) gives every row by corner
with its margin, the cycle, the tester sequence of the trim and what is
still open. The transistor runs are single `signoff sim` runs of one bench
at one corner, made on commit f0e2bd9, whose cells, netlists and benches
are those of this commit, and the logic, flow and model rows name the
document that gives their run. The trimmed-offset figures come from run T2
of `doc/failure-column-position-offset.rst`, which draws the 40 samples as
`signoff run` does. The datasheet's section 6.1 lists every run. The
`.ci/run` of this commit runs every row at every corner again.

| Figure                              | Limit        | Value            | Netlist    | Run                                        |
|-------------------------------------|--------------|------------------|------------|--------------------------------------------|
| Checkerboard bit errors             | 0            | 0                | extracted  | checkerboard, tt, 1.8 V                    |
| Read energy per access              | 4 pJ         | 3.967 pJ         | extracted  | checkerboard, tt, 1.8 V, mean of 64 reads  |
| Pattern bit errors                  | 0            | 0                | extracted  | pattern, ss and slow_n_cold, 1.5 V         |
| Read access, clock edge to Q        | 8 ns         | 3.72 ns          | extracted  | pattern, ss, 1.5 V                         |
| Trimmed offset, every amplifier through each column position | -8 to 8 mV | -6.00 to 6.00 mV | extracted | trim, ss, 1.5 V, 40 samples (T2) |
| Untrimmed offset sigma, amplifier 0 |              | 4.82 mV          | extracted  | trim, ss, 1.5 V, 40 samples (T2)           |
| Code shift-out errors               | 0            | 0                | extracted  | trim, ss, 1.5 V, nominal, with_shift=1     |
| Read SNM, mean minus 3 sigma        | 60 mV        | 227 mV           | schematic  | bitcell, fast_n_hot, 1.5 V, 200 samples, seed 1 |
| Write flips, both ways in 3 ns      | 2            | 2                | schematic  | bitcell, every corner, 1.5 V, 200 samples, seed 1 |
| Read split to 60 mV                 | 1.14 ns      | 0.111 ns         | schematic  | bitcell, slow_n_cold, 1.5 V, 200 samples, seed 1 |
| Wordline to SAE                     | 1.14 ns min  | 1.179 ns         | extracted  | pattern, slow_n_cold, 1.5 V                |
| Wordline peak in trim mode          | 150 mV       | 1.92 mV          | extracted  | trim_mode, ff                              |
| Trim-mode read-back and sign errors | 0            | 0 and 0          | extracted  | trim_mode, ff                              |
| Trim direction, full-scale code     | 1 mV min     | 10.9 mV          | extracted  | trim_direction, ss (other corners in CI)   |
| Standby current (stretch)           | 3 uA         | 1.64 uA          | extracted  | standby, ff, 1.95 V                        |
| Sense delay, SAE to Q               | 1.4 ns       | 0.40 to 1.06 ns  | extracted  | sense, every corner (worst ss), signoff/sense_bank.toml |
| Trim logic failed checks            | 0            | 0                | RTL, model | logic, Icarus (`doc/logic.rst`)            |
| Trim logic unknown after reset      | 0            | 0                | RTL        | logic, Icarus                              |
| Trim logic routing violations       | 0            | 0                | routed     | flow, sky130hd (`doc/flow.rst`)            |
| Trim logic worst slack, slow, fast  | 0 ns min     | 0.843, 0.204 ns  | routed     | flow, 5 % derate                           |
| Model access against transistors    | 10 %         | 1.03 %           | extracted  | model, tt (`doc/model.rst`)                |
| Sense bank area                     |              | 2788 um2         | drawn      | signoff/sense_bank.toml                    |

The trimmed offset is the toggle split of the bitlines, the split that the
cells must put on them for Q to change. It is taken through each of the
four column positions with the one code that the search finds through
position 0, as the tester sequence searches: -4.13 to 4.88 mV through position 0
(row `offset_trimmed`) and -6.00 to 6.00 mV through all four (row
`offset_trimmed_positions`). The split at the amplifier's pins when SAE
rises is printed beside it (`offset_pin_mv`, -7.66 to 1.97 mV through position 0
over the same 40 samples), and differs from it by what the amplifier itself
deposits on its inputs, which a read sees as well
(`doc/failure-extracted-trim-search.rst`). The read split row and the
`wl_to_sae`, `trim_shift`, `trim_direction` and `trim_mode_*` rows are the
project's own.

The read energy is the mean over the 64 reads of the checkerboard in address
order, with each Q driving an inv_2 input and 5 fF. Single reads, and streams
in which every read turns all four Q bits over in another row, cost more, and
a heavier Q load adds its charge. `doc/simulation-cost.rst` gives the CPU time and memory of
every run, `doc/crossings.rst` the blocks at supply and temperature
crossings, and `doc/design_review.rst` the review findings with their runs.

The drawn sense bank is shown below (`make layout-png`). It is 84.00 x
32.91 um, 2788 um2, with 432 fF of extracted wiring. Each amplifier carries
one always-on trim device a weight, with the weight set by channel length
(`doc/trim-scheme.rst`).

![sense bank layout](doc/sense_bank_layout.png)

The model's access-time parameters come from block runs in the `model`
bench (`doc/model.rst`). The model's block runs for the trim step and the
untrimmed sigma, its long records and its planted fault (written, but not
caught by the row) are not done yet, the datasheet is a first cut with open
items, and the CI's CPU time is over its budget. They stand in
`signoff/pending`, with their reasons.

No feedback amplifier or self-biased block exists in the macro, so no
stability or start-up figure applies.

## 4. Use

The project needs these tools on the path:

- `signoff`, the sign-off command. Only a run whose last line is
  `SIGNOFF PASS` is signed off. Any other last line means that some row is
  missed, pending or could not run.
- ngspice 45 and Verilator (the trim controller runs in ngspice through
  `d_cosim`, built by `ngspice vlnggen`).
- Icarus Verilog 13 (`iverilog`, `vvp`) for the trim logic bench and reset
  test.
- Python 3 with numpy and pytest, GNU make.
- A Python with the `klayout` module for `make layout`, named by
  `PYTHON_EXE` (the sense bank is drawn with `klayout.db`).
- The SKY130 kit under `$PDK_ROOT`.
- Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, for the
  trim controller's flow (`scripts/flow.sh`).

On a fresh machine, the typical checkerboard (write and read back every word
at `tt`, 1.8 V) runs with

```
make checkerboard
```

and the tests (unit tests, then `signoff run` on every configuration in
`signoff/`, then the pending list) run with

```
make test
```

`make BENCH CORNER=NAME` runs any other bench at one corner, and `.ci/run`
installs what CI needs and runs `make test`. Sign-off runs four
simulations at once (`JOBS=4`), or as many as there are cores where there
are fewer, because runs that share the memory bus cost more CPU time each
(`doc/simulation-cost.rst`, section 6). `.ci/run` prints its wall and CPU
time at its end.

## 5. Files

The project is laid out as below.

| Path                    | Contents                                                      |
|-------------------------|---------------------------------------------------------------|
| `cells/`                | one hand-written SPICE subcircuit a block                     |
| `netlist/`              | array and top level, generated by `scripts/gen_netlist.py`    |
| `rtl/`                  | the trim controller and the model core in SystemVerilog       |
| `flow/`                 | OpenROAD flow settings and SDC of the trim controller, run by `scripts/flow.sh` (`doc/flow.rst`) |
| `benches/`              | ngspice decks, and stimulus generated by `scripts/gen_stimulus.py` |
| `meas/`                 | measurements run after the decks (SNM, reads, standby)        |
| `signoff/`              | sign-off configuration, the locked limits and the pending list |
| `tests/`                | unit tests, the trim logic benches (`tests/logic/`), planted faults |
| `doc/`                  | design review table, layout, cost and crossing notes, notes on design failures |
| `scripts/`              | netlist and stimulus generators, the sense-bank layout script, the logic bench script |
