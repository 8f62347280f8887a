# kick_test test controller

## 1. Design

kick_test is the test controller of seskickstart and sits in the 1.8 V tester domain (vddio). It counts tclk cycles from the start of a measurement until power-good arrives as pg_t, and checks the count against a window that the tester loads serially. The RTL is `rtl/kick_test.sv`, synthesised on sky130_fd_sc_hd for a 100 MHz tclk at the slow corner.

pg_t comes from the level shifter and is asynchronous to tclk. It passes through two flip-flops (pg_meta, then pg_sync) before any logic reads it. Every other input is driven by the tester from tclk.

## 2. Ports

The ports are listed below. All of them are at vddio level.

| Port | Dir | Function |
|---|---|---|
| tclk | in | Tester clock, rising edge active, 100 MHz at most |
| trst_n | in | Reset, active low, asynchronous |
| test | in | Test mode, high to operate. Low holds the controller cleared and its outputs low |
| shift | in | Moves the shift chain one place at each tclk edge while no measurement runs |
| sdi | in | Serial data into the chain |
| start | in | Starts a measurement on its rising edge |
| pg_t | in | Power-good in the tester domain, asynchronous |
| done | out | Measurement finished, held until the next start |
| pass | out | Count within the window, valid while done is high |
| sdo | out | Serial data out of the chain, count first |

## 3. Measurement

A measurement begins at the first tclk edge that samples start high after it was low (the start edge). The tester raises en and start on the same edge. The count then rises by one at every edge at which the synchronised pg_t is still low, and the measurement ends at the first edge that finds it high. done rises there, and pass follows the window rule of section 4.

If k is the number of edges after the start edge up to and including the first one that samples pg_t high, the count is k + 1, and done rises two edges after that sample. pg_t rising 42.3 periods after the start edge, for example, gives a count of 44.

The count is 10 bits wide and saturates. A count that reaches 1023 ends the measurement as a time-out with pass low, so a count read as 1023 always means that pg_t was not seen, and a measured count lies between 0 and 1022.

A start is accepted only while the synchronised pg_t is low, because a charged vout would give a short count. A refused start ends at once with done high, pass low and a count of 0. A pg_t that rises less than two periods before the start edge is not yet through the synchroniser and gives a count of 0 or 1. A window whose low bound is 2 or more fails all of these cases. A second rising edge of start during a measurement is ignored, as is shift.

The outcomes are summarised below.

| Case | done | pass | Count |
|---|---|---|---|
| pg_t seen | high | window rule | k + 1, at most 1022 |
| Time-out | high | low | 1023 |
| Start refused | high | low | 0 |

## 4. Window

pass is high when low <= count <= high, with both bounds inclusive. A window with low above high never passes. Both bounds are 10-bit unsigned registers loaded through the shift chain.

## 5. Shift chain

The count and the two window registers form one chain of 30 places. While shift is high and no measurement runs, every tclk edge moves the chain one place towards sdo and takes sdi into place 29. sdo shows place 0, so count bit 0 is on sdo before the first shift.

The places of the chain are listed below.

| Place | Register bit | Bit of a 30-bit frame |
|---|---|---|
| 0 to 9 | count[0] to count[9] | 1 to 10 |
| 10 to 19 | low[0] to low[9] | 11 to 20 |
| 20 to 29 | high[0] to high[9] | 21 to 30 |

A frame of 30 shifts reads out the count and both bounds, least significant bit first, and loads the next window in the same order at the same time. The first 10 bits shifted in only fill the count, which the next start clears. The bounds read back therefore confirm the window that was loaded before the measurement.

## 6. Reset and test mode

trst_n low clears every register at once (synchroniser, count, window, done and pass). It is timed for recovery and removal against tclk, so it must be released with the same input timing as the other inputs.

test low clears the same registers at every tclk edge, so the controller neither counts nor shifts. done, pass and sdo are gated with test, so they are low even before the first edge after power-up. In the field vddio can be off, and with vddio on and test pulled low the controller stays quiet with its outputs low. The window is lost when test falls and must be loaded after test rises.

## 7. Timing

The constraints in `flow/kick_test.sdc` are listed below.

| Item | Value |
|---|---|
| tclk period | 10 ns |
| Clock uncertainty | 0.20 ns setup, 0.05 ns hold |
| Derate | 0.95 early, 1.05 late, cells and nets |
| Input delay of trst_n, test, shift, sdi, start | 1.0 ns min, 3.0 ns max |
| Output delay | 0 ns min, 3.0 ns max, 20 fF load |
| Input drive | sky130_fd_sc_hd__buf_2 |
| pg_t | at most 10 ns to the synchroniser, no hold check |

The flow runs with the corners below. Each slack is then taken by OpenSTA from the routed block with that corner's Liberty alone and the flow's own extraction, which has one nominal RC corner for both.

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

## 8. Verification

`make ctrl` compiles and runs both Icarus benches through `tb/ctrl_sim.py`, which is the command bench ctrl_sim. `make flow` runs the stock OpenROAD flow through `flow/kick_flow.py`, which is the command bench ctrl_flow. Its run folders are placed in `build/ctrl_flow`.

The self-checking testbench `tb/kick_test_tb.sv` records pg_t at every tclk edge, and its reference model gives the end edge, pass and count of each measurement from that record and the rules of sections 3 and 4. Each measurement is read back through a full frame, which also checks the window. The cases are listed below.

| Cases | Content |
|---|---|
| inside, below, above | Counts inside and outside the window, with one count of 44 checked against its fixed value |
| refused, pg_half_before, pg_one_and_half_before | pg_t high before the start edge, and rising 0.6 and 1.6 periods before it |
| never, last_count, first_timeout | pg_t never rising, and counts of 1022 and 1023 against a window up to 1023 |
| low_edge_at, low_edge_below, high_edge_at, high_edge_above, single_count_window | A count of 100 at each bound and one beyond it |
| low_above_high | A window with low above high |
| reset_mid, test_low_mid, test_low_quiet | Reset and test low during a count, and 200 edges of random inputs with test low |
| glitch_between_edges, glitch_across_edge | A 3 ns pg_t pulse between two edges (ignored) and a 5 ns pulse across an edge (ends the count) |
| start_held, second_start, shift_while_counting, restart_from_done | Start and shift misuse, and a second measurement without a new window |
| random_0 to random_39 | pg_t at random phases from 2 to 902 periods, with random windows |

The reset test `tb/kick_test_reset_tb.sv` counts every output that is x or z at each of its sample points: during reset before any tclk edge, with reset held and the tester's inputs unknown, after release, after a reset in the middle of a measurement whose pg_t is unknown, and during 30 shifts after reset. A second instance that is never reset, with test low and every other input unknown, is sampled at the same points.

A planted fault, `tests/faults/kick_window_low_exclusive.patch`, makes the low bound exclusive. The ctrl_bench row of the specification must then fail, and with it applied the testbench printed 8 failures.

## 9. Results

The figures below were printed by ctrl_sim and ctrl_flow on this version, against the limits of the specification.

| Figure | Value | Limit |
|---|---|---|
| failures (646 checks) | 0 | at most 0 |
| unknown_outputs (294 samples) | 0 | at most 0 |
| route_violations | 0 | at most 0 |
| setup_slack_slow_ns | 2.0505 | at least 0 |
| hold_slack_slow_ns | 0.8092 | at least 0 |
| setup_slack_fast_ns | 3.1638 | at least 0 |
| hold_slack_fast_ns | 0.2137 | at least 0 |

The worst setup path at the slow corner runs from test through the output gate to pass, between the input and output delays. The routed block holds 252 cells besides 46 tap cells (36 flip-flops), on a die of 70 by 70 um at 65% utilisation. The flow took between 2.7 and 5.5 minutes on two cores, depending on the load of the machine.
