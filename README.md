# titrate

titrate sizes, draws and signs off a duty-cycled wake-up clock on the IHP
SG13G2 1.2 V CMOS process: a five-stage current-starved ring oscillator with
its bias generator, enable, a glitch-free clock gate and a Verilog controller.
The first block is `wakeup_clock`, a 40 MHz clock into 50 fF, specified in
`signoff/wakeup_clock.limits.toml`.

## 1 Use

After a clone, two commands are needed.

    make          # virtual environment, netlists and layouts, sign-off
    make test     # the views, then sign-off with every test beside it

The views are written under `build/` by the `titrate` command, which `make`
calls as `titrate netlist DESIGN build/netlist` and `titrate layout DESIGN
build/gds` with DESIGN the sized file, `designs/wakeup_40mhz.sized.toml`. The command has the following subcommands.

| Subcommand                  | Action |
|-----------------------------|--------|
| `titrate netlist DESIGN OUT` | writes the cell netlists of a design |
| `titrate layout DESIGN OUT`  | draws the cell layouts of a design |
| `titrate tables`             | sweeps the device tables at every corner of the limits into `build/tables/`, one progress line per corner |
| `titrate check DESIGN`       | checks the target of a design file and prints the ring stage's gain at its switching point at every corner and at the minimum, nominal and maximum supply |
| `titrate bias-study DESIGN STUDY NAME` | runs the ring with one bias candidate of a study file at every corner and supply and prints its table |
| `titrate size TARGET` | sizes the ring and bias of a target file that holds the `[target]` table alone for least supply current, measures the frequency's sensitivities with ngspice on the result and sizes again until the predicted spread holds, and writes TARGET.sized.toml |
| `titrate mismatch-check SIZED` | compares the predicted frequency spread of a sized design with fixed-seed mismatch samples of its schematic at tt (`--samples`, 100 by default) |
| `titrate size-check SIZED` | runs the whole macro with the target's load at every corner and supply and compares it with the sizer's prediction |
| `titrate bias-check DESIGN` | runs the bias core's loop gain, start-up and bias_ok comparator at every corner and supply and in 40 mismatch samples at tt, prints their tables, and fails when a figure misses its limit |
| `titrate bench-cost DESIGN` | times one run of each sign-off bench at every corner and prints one-core seconds |
| `titrate sleep-budget DESIGN` | sums each device's sleep current over the bias core, the ring and the clock gate, compares the sum with the sleep operating point of the whole schematic, and fails over the sleep row (`--corner`, `--supply`) |
| `titrate picture GDS...` | writes a PNG of each cell layout in the kit's layer colours into `build/pictures/` (`make pictures`) |
| `python -m titrate.rules RULE GDS...` | the project's own layout rules, `guard-ring` and `shielding` (`--cell`), which `make rules` runs on the built cells |
| `python -m titrate.bias_compare SCHEMATIC EXTRACTED` | compares the extracted bias core with its schematic at tt, ss_cold and ff_hot |
| `python -m titrate.ring_compare [EXTRACTED]` | runs the macro with the extracted ring against its schematic ring and sums the extracted capacitance of each ring net |

A table older than `titrate/tables.py`, or swept at another corner, is swept
again. `make check` runs `titrate check` on the sized design. `make test`
starts the sign-off run, runs the check, the layout rules and the tests beside
it, and runs the tests that read the sign-off run's extracted netlists and
bench waveforms once it has ended. It fails when any of the three fails. The tests run the bias
check and the sleep budget themselves.

The sign-off is `signoff run signoff/wakeup_clock.toml`. Only a report whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, a row each with its reason.

## 2 Requirements

The following tools must be installed. `.ci/run` checks for each and installs
the Debian packages and the Python environment itself.

| Tool            | Use |
|-----------------|-----|
| `signoff`       | the project's sign-off: the kit's KLayout DRC, Magic extraction with netgen LVS, R-C extraction and the benches |
| IHP SG13G2 PDK  | `$PDK_ROOT/ihp-sg13g2`, with its ngspice models and KLayout PCell library SG13_dev |
| ngspice         | schematic simulations of the tests (with `PDK=ihp-sg13g2`, set by `titrate.kit`) |
| Python 3.11     | named by `PYTHON_EXE`; Jinja2, NumPy, SciPy, klayout and pytest are pinned in `pyproject.toml` |
| GNU make        | the build |
| Yosys           | synthesis check of the controller RTL |
| Icarus Verilog  | the controller's testbench (`iverilog`, `vvp`) |
| Verilator       | through `ngspice vlnggen`, the controller as a d_cosim model |
| GNU patch       | applies the planted controller faults to copies of the RTL |

## 3 Layout of the repository

| Path                | Contents |
|---------------------|----------|
| `titrate/`          | the Python package |
| `titrate/templates/`| Jinja2 netlist templates |
| `rtl/`              | controller RTL and its synthesis script |
| `tb/`               | controller testbench |
| `designs/`          | target files and sizes |
| `signoff/`          | sign-off configuration, locked limits and the pending list |
| `benches/`          | ngspice benches of the macro that sign-off runs |
| `tests/`            | pytest tests, with own inputs in `tests/cases/` |
| `doc/`              | design review, bias study, sizer and benches |

Generated netlists and layouts are written under `build/` and never committed.

## 4 Controller

The controller `wakeup_ctrl` (`rtl/wakeup_ctrl.v`) is synthesisable RTL for the always-on domain.
It sequences the bias, then the ring, counts 16 rising edges of `clk_ring` to raise `clk_ready`,
and drives the clock gate so that `clk_out` starts on a whole pulse and stops low. Its ports are
listed in the following table.

| Port      | Direction | Function |
|-----------|-----------|----------|
| reset_n   | input     | active-low asynchronous reset to OFF, held low by the always-on domain at power-up |
| en        | input     | request from the system |
| bias_ok   | input     | from the macro, high once the bias loop carries at least half its current |
| gate_open | input     | from the macro, the state of the gate latch |
| clk_ring  | input     | from the macro, the buffered ungated ring clock |
| bias_en   | output    | to the macro, turns the bias generator on |
| ring_en   | output    | to the macro, releases the ring |
| gate_en   | output    | to the macro, requests the gated clock |
| clk_ready | output    | to the system, high from the fall of `clk_ring` after its 16th rising edge until `gate_open` falls after a stop |

`reset_n` must be asserted only while `en` and `clk_ready` are low, because a reset while the
clock runs cuts a `clk_out` pulse short.

A fall of `en` during the count ends it in STOP, even when `en` has risen again before the 16th
rising edge of `clk_ring`, and the next enable then starts from OFF. When no rising edge of
`clk_ring` samples the drop, the enable raised again waits for the rest of the count and a whole
new start, which fails the 1 us of the ready_every row at ss_hot with the extracted cells.
`clk_ready` rises on the fall of `clk_ring` that follows the 16th rising edge, because the flop
that decides between RUN and STOP at that edge samples an asynchronous flag and needs half a
period to settle. A fall of `en` just after the 16th edge comes too late to stop the count, so
`clk_ready` can still rise after it, but only within t_w of the fall. t_w is half a ring period
plus the controller's clock-to-output time of 3 ns, and it is longest at the lowest ring
frequency, as the following table shows.

| Case                                | Ring frequency | Period   | t_w     |
|-------------------------------------|----------------|----------|---------|
| ss_hot, slowest on the schematic    | 42.35 MHz      | 23.61 ns | 14.8 ns |
| lower end of the freq_corners row   | 28 MHz         | 35.71 ns | 20.9 ns |

The ss_hot figures come from the sign-off run of the re-sized design on the schematic.

A rise of `en` while `clk_ready` is still high from the last enable does not cancel the stop.
`clk_ready` falls once the gate has closed and rises again after a new start from OFF, so after
such a rise of `en` the system must wait for `clk_ready` to fall before it reads the level as
ready.
