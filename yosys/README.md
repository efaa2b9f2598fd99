# Yosys mapping check

A small design is synthesised by Yosys and its flip-flops and latches are mapped with `dfflibmap` onto a Liberty file that `settle` has written. The combinational logic stays as Yosys's internal gates, so the kit's own Liberty is never read. The design is `tests/cases/yosys/mapping.v`, with `mapping_top` as its top module.

| Block | Storage | Cell it must map to | Instances |
|---|---|---|---|
| two-stage synchroniser | two rising-edge flip-flops | sky130_fd_sc_hd__dfxtp_1 | 2 |
| 4-bit counter with asynchronous active-low reset | rising-edge flip-flops with clear | sky130_fd_sc_hd__dfrtp_4 | 4 |
| 4-bit register with enable | rising-edge flip-flops with data enable | sky130_fd_sc_hd__edfxtp_1 | 4 |
| transparent latch (`always_latch`) | latch, open while the gate is high | sky130_fd_sc_hd__dlxtp_1 | 1 |

## Running

    yosys/check_mapping.sh [--output FOLDER] [--design FILE] LIBRARY CELL...

LIBRARY is the merged Liberty file and each CELL is a cell that the mapped netlist must contain at least once. The expected cells are always given on the command line, so a cell that drops out of the mapping is visible in the Makefile and never implied by the script. The log (`mapping.log`), the console output of Yosys (`yosys.out`) and the mapped netlist (`mapped.v`) are written to FOLDER, which defaults to `build/yosys`.

| Variable | Default | Use |
|---|---|---|
| `YOSYS` | `yosys` | the program that is run |
| `YOSYS_TIMEOUT` | 300 | seconds before the run counts as failed |

The script exits with 0 when every condition below holds, 1 when one fails or the check cannot run, and 2 on a usage error. A failure message names the library and the cause, and repeats the error that Yosys gave.

## Conditions

The run passes only if all of the following hold:

- Yosys prints no warning. It runs with `-e '.*'`, which turns every warning into an error, and the log is also searched for warnings that bypass that filter.
- No internal flip-flop, latch or memory cell is left after `dfflibmap`.
- `dfflibmap` adds no inverter. The design uses the polarities of the cells (rising clock, active-low clear, active-high data enable and gate), so an inverter points to a wrong `clocked_on`, `clear`, `next_state`, `enable` or output function in the library.
- `hierarchy -check` and `check` find no problem in the mapped netlist.
- No cell is defined twice in the library.
- Every expected cell is placed at least once.
- The script runs to its last line and writes the mapped netlist.

A missing tool, library or design, a Liberty syntax error, a crash and a time-out all fail.

## Behaviour of Yosys 0.69

The following was seen with Yosys 0.69 on the test library `tests/cases/yosys/cells.lib` and on copies of it.

- A flip-flop whose `next_state` is `(D&DE) | (IQ&!DE)` is taken as a direct match for the internal enable flip-flop, so the enable register maps onto sky130_fd_sc_hd__edfxtp_1 with no multiplexer. Without that cell, or with a `next_state` that Yosys does not recognise, the register maps onto dfxtp_1 and a multiplexer without any message. Only the expected cell list catches this case.
- `synth -latches auto` is accepted by `synth`, but `proc` then refuses the value. The script uses `-latches info`, because the one latch of the design is intended.
- A latch inferred from `always_latch` is still reported as a warning unless `-latches info` is given.
- `dfflibmap` leaves an async-load flip-flop (`$_ALDFF_PP_`) unmapped and exits with status 0. The check for leftover internal cells catches it (`tests/cases/yosys/async_load.il`).
- A second definition of a cell is logged by `read_liberty` as a replaced module and not as a warning, so the script looks for that line itself.
- An unknown pin in the `next_state` of edfxtp_1 draws no message, and the enable register then falls back to dfxtp_1 as described above.

## Test inputs

| File | Contents |
|---|---|
| `tests/cases/yosys/mapping.v` | the design |
| `tests/cases/yosys/cells.lib` | a test library with the six cells, their pins, storage groups, functions and areas, and no timing |
| `tests/cases/yosys/async_load.il` | a design holding one async-load flip-flop that `dfflibmap` cannot map |
| `tests/cases/yosys/fake_yosys.sh` | a stand-in for Yosys that sleeps, crashes, prints a warning past the filter or stops early |

The cases are in `tests/unit/test_yosys.cpp`. Copies of the test library with a cell removed or a pin or polarity changed are written by the tests through the project's Liberty writer.

# Simulation of the mapped netlist

The netlist that `check_mapping.sh` writes is simulated twice with Icarus Verilog 13, once with the project's cell models and once with the kit's functional models, and the two traces must agree on every line. The combinational logic is the same Yosys gate logic in both runs, so a difference points to a cell model.

## Running

    yosys/simulate_mapping.sh [--output FOLDER] [--testbench FILE] NETLIST MODEL... --kit KIT_MODEL...

`make check-yosys-simulation` runs it on `build/yosys/$(CORNER)/mapped.v` with `build/verilog/$(CORNER)/*.v` as the project's models and the kit's `primitives.v` and `sky130_fd_sc_hd.v`, and writes to `build/yosys/$(CORNER)/simulation`. The target fails while `build/verilog` holds no model. The testbench defaults to `tests/cases/yosys/mapping_tb.v`, and its top module must be `mapping_tb`.

| Variable | Default | Use |
|---|---|---|
| `IVERILOG` | `iverilog` | the compiler |
| `VVP` | `vvp` | the simulator |
| `SIMULATION_TIMEOUT` | 300 | seconds for each of the four runs before it counts as failed |

The testbench is listed first, then the netlist, then the models. The options of the two compilations are:

| Models | Options |
|---|---|
| project | `-g2012 -Wall -Wno-timescale -s mapping_tb -gspecify -Ttyp` |
| kit | `-g2012 -Wall -Wno-timescale -s mapping_tb -DFUNCTIONAL -DUNIT_DELAY=#1` |

The netlist written by Yosys has no `timescale` and takes the 1 ns / 1 ps of the testbench, which `-Wtimescale` would report. `-Ttyp` selects the typical value of any min:typ:max delay without the warning that iverilog gives otherwise.

The kit's `sky130_fd_sc_hd.v` holds each mapped cell with and without power pins (`USE_POWER_PINS`), each as a timing and a functional model (`FUNCTIONAL`). The netlist has no power pins, so `USE_POWER_PINS` is left undefined. `FUNCTIONAL` selects the model without a specify block, because the timing checks of the other would each draw a warning from iverilog. The functional flip-flops are delayed by `` `UNIT_DELAY ``, which the kit never defines. Undefined, it draws a warning at each use and is taken as empty. `#1` gives the flip-flops a clock-to-Q of 1 ns. The functional dlxtp_1 has no delay. The whole file compiles in about 0.2 s, so it is read as it is.

## Testbench

The inputs come from a 16-bit linear feedback shift register (x^16 + x^14 + x^13 + x^11 + 1, seeded with 0xACE1), stepped once for each bit drawn. Each cycle takes 100 ns:

| Time after the rising edge | Event |
|---|---|
| 25 ns | `async_in`, `enable`, `d`, `gate` and `reset_n` change |
| 50 ns | the clock falls and `latch_d` changes |
| 90 ns | one line is written to the trace |

For the first four cycles `reset_n` is low and `enable` and `gate` are held high, so that every output is known when the trace starts. The trace then holds 256 cycles, numbered from 0. `reset_n` is asserted again at 25 ns into cycle 100 and released at 25 ns into cycle 104, and the counter wraps many times. With the seed above, `enable` is high in 122 of the traced cycles and `gate` in 131.

A trace begins with a header, `cycle stages.meta sync_out count q latch_q`, and each line gives the cycle and the value of each signal in binary, with X and Z bits as they are. `stages.meta` is the output of the first synchroniser flip-flop. It is traced because a dfxtp_1 model with an inverted output leaves `sync_out` unchanged through the two stages.

A path delay of the project's models must settle before the trace is written. The tightest case is from `latch_d` to `latch_q` with the gate open, at 40 ns.

## Conditions

The run passes only if all of the following hold:

- Both compilations end with status 0 and print nothing, so every warning is an error.
- Both simulations end with status 0 and print nothing, and each writes a trace.
- The headers are the same and name the cycle and at least one signal.
- Every line has a cycle number and a value of 0, 1, X or Z bits for each signal.
- Both traces have the same cycles and the same values on every line.
- No value holds an X or Z bit, even where both traces agree.
- The traces hold at least one cycle.

A failure message names the first cycle and signal that differ, with both values. A missing tool, netlist, testbench or model and a time-out also fail.

## Behaviour of Icarus Verilog 13

- With `-gspecify`, every timing check (`$setuphold`, `$width` and the others) draws the warning "Timing checks are not supported", so a model that holds one fails the compilation. Path delays are applied.
- Without `FUNCTIONAL`, the kit's models give the same warning for each of their checks, and "Choosing typ expression" when `-T` is not given.
- A net used without a declaration is a warning under `-Wall`, and an undeclared name on the right of an assignment is an error.

## Test inputs of the simulation

| File | Contents |
|---|---|
| `tests/cases/yosys/mapping_tb.v` | the testbench |
| `tests/cases/yosys/models/` | behavioural models of the four mapped cells with specify path delays of 2 to 3.4 ns |
| `tests/cases/yosys/fake_icarus.sh` | a stand-in for iverilog or vvp that sleeps, prints a message, fails or writes a broken trace |

The cases are in `tests/unit/test_simulation.cpp`. They map the design onto `tests/cases/yosys/cells.lib`, which gives the same netlist as the merged Liberty, and compare the kit's models with themselves through a file that sets the two defines and includes the kit's files. Copies of the kit's file with the output buffer of one cell turned into an inverter must fail at cycle 0 in that cell's signal.
