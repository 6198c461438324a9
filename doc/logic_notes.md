# Self-test sequencer: design notes

## 1. Sequencer (seq)

The sequencer is synthesisable SystemVerilog on sg13g2_stdcell, clocked by the tester's TCK at 1 to 25 MHz. In normal mode every stage and the detector are on and the comparator, ladder and mux are off. A rising TEST, seen through a two-flop synchroniser and an edge detector, starts a run of nine steps. Steps 1 to 7 are the stage and detector steps of the architecture. Steps 8 and 9 read the comparator outputs in two states whose answer is known, so that a stuck output or a stuck decision cannot give a false pass. DONE rises after step 9, every stage returns on, and the flags hold until TRST_N or the next rising TEST. TEST falling or PD rising during a run aborts it to normal mode with every flag cleared and DONE low. TRST_N clears everything at once, the synchroniser and the edge detector included, so a TEST held high when TRST_N is released is taken for a rising edge two TCK cycles later and starts a run. With TEST low, pulse TRST_N low, then hold it high, to clear the flags and return to normal mode without a run.

The table lists the ports.

| port | direction | function |
|---|---|---|
| tck | in | tester clock, 1 to 25 MHz |
| trst_n | in | asynchronous reset, active low |
| test | in | self-test request, synchronised |
| pd | in | power-down of the macro, synchronised, aborts a run |
| inlo, inhi | in | comparator outputs, synchronised (INLO: drop above the low threshold, INHI: drop below the high one) |
| en[5:0] | out | stage enables |
| den | out | detector enable |
| sel[6:0] | out | one-hot sense select (bit 6 is DTAP) |
| cen | out | comparator and ladder enable |
| flag[6:0] | out | pass flags, stage 1 to 6 and the detector |
| done | out | run finished |

Each step holds its controls for a fixed count of TCK cycles and latches its result at the edge that ends it, from the second synchroniser flop. The table lists the steps.

| step | en | den | sel | cen | cycles | result at the step's last edge |
|---|---|---|---|---|---|---|
| 1 to 6 | stage k alone | 0 | VCCk | 1 | 10 | FLAG[k-1] = INLO and INHI |
| 7 | none | 1 | DTAP | 1 | 10 | FLAG[6] = INLO and INHI |
| 8 | none | 0 | VCC1 | 1 | 10 | INLO low and INHI high, else every flag is cleared |
| 9 | none | 0 | none | 1 | 10 | INLO high and INHI low, else every flag is cleared; DONE rises |

Step 8 reads VCC1 with every stage off, where the sense drop is zero, so INLO must be low and INHI high. VCC1 is used because stage 1 has been off since step 2, so its rail has long settled. Step 9 selects no rail with every block off. The comparator's sense sink then pulls SNS towards VSS, far below both thresholds (bias notes, section 4), so INLO must be high and INHI low. This is the only state in which the sense drop lies above the high threshold, and it catches an INHI decision stuck high (section 3). Between them the two checks catch either output stuck high, and the stage steps catch either output stuck low. An earlier step 0, which read both outputs with CEN low, caught nothing that steps 8 and 9 do not, and it was removed (design review, section 5). A step of 10 cycles gives the rail 8 cycles (320 ns at 25 MHz) before the first synchroniser flop samples the comparator.

The table lists the registers, all cleared by TRST_N.

| register | bits | content |
|---|---|---|
| state | 2 | NORMAL, RUN or FINISHED |
| step | 4 | step 1 to 9 |
| count | 4 | TCK cycles within the step |
| test_sync, pd_sync, lo_sync, hi_sync | 2 each | two-flop synchronisers |
| test_last | 1 | synchronised TEST one cycle earlier, for the edge detector |
| flag | 7 | pass flags |
| done | 1 | run finished |

A run from the rising TEST to DONE takes about 3 cycles of synchroniser and edge detection and 90 cycles of steps, about 3.7 us at 25 MHz and 93 us at 1 MHz. In the self-test deck (TRST_N released at 200 ns, TEST at 400 ns) DONE rises at 4.096 us (`signoff sim signoff/nutgbandamp.toml selftest --corner tt`, schematic blocks with the extracted ncore), against 4.256 us with the earlier step 0 and 3.291 us before the check steps were added. The routed sequencer holds 28 flip-flops among 265 cells, fill aside (section 5).

## 2. Bench around the model

The self-checking testbench (tb/seq_tb.sv) drives rtl/seq.sv into the macro's real-number model, nutgbandamp_model, and moves the knobs of its test states (nutgbandamp_teststate) hierarchically, for example `dut_model.test.ic_ratio[2] = 0.0`. Each case resets the sequencer, sets its knobs, raises TEST and waits for DONE or 200 TCK cycles. A healthy macro must give all seven flags and DONE. A broken one must not give a clean pass, and the bench checks the exact flag pattern that the fault should leave, so a flag latched in the wrong step also counts. Every case must also leave the block controls in normal mode. A monitor counts any TCK cycle in which CEN is high and the select is not one-hot or does not match the one block that is on. The sink check is the one exception, because it selects no rail with every block off. In the model a step with CEN high and no rail selected gives INLO high and INHI low after the sink's settling time (t_sink_ns), where it gave unknown outputs before step 9 was added.

The bench runs every case once with each corner's comparator figures, which the model's task use_corner loads before the cases begin. slow_cold gives the slowest decision and fast_cold the fastest, and V_N is largest at slow_hot and smallest at fast_cold. The table lists the figures and their sources. The trip points are stage 1's over V_N, comparator offset included. The stage decision is the latest crossing of INLO or INHI in steps 1 to 7, and the model applies it to every step with a rail selected.

| figure | tt | slow_cold | slow_hot | fast_cold | source |
|---|---|---|---|---|---|
| V_N | 64.4 mV | 61.7 mV | 85.3 mV | 48.5 mV | plain runs of the bias bench (bias notes, section 5) |
| low trip point over V_N | 0.655 | 0.615 | 0.625 | 0.676 | same runs, with the trip points read with the stage off |
| high trip point over V_N | 1.376 | 1.295 | 1.335 | 1.415 | same runs |
| latest stage decision | 150.5 ns | 273.9 ns | 203.8 ns | 115.2 ns | self-test deck with the bias loops (bias notes, section 8) |
| sink decision, INHI fall | 40.7 ns | 54.1 ns | 62.1 ns | 25.4 ns | self-test deck at tt and slow_cold (bias notes, section 8), wcmp and smux alone at slow_hot and fast_cold (bias notes, section 4) |
| sense drop with no rail selected | 1200 mV | 1080 mV | 1080 mV | 1320 mV | the corner's supply, because the sink holds SNS within 0.2 mV of VSS (bias notes, section 4) |

The stage decisions grew with the bias loops from 57.2 ns (tt) and 143.4 ns (slow_cold), because a stage now overshoots after its enable and its comparator output settles when the loop has taken it back into the window. A healthy stage reads exactly V_N in the model at every corner, so the stage currents of the bias bench (0.97 to 1.07 of nominal over the corners) are not carried. The slowest decision, 273.9 ns at slow_cold, still comes before the first synchroniser flop samples the comparator 320 ns into a step at 25 MHz. A scratch copy with the slow_cold decision set to 330 ns, past that sample, printed `failures = 7` (plain `bash tb/seq_sim.sh seq_bench` run), so the bench does see the decision time. The bench prints one line per case and corner and then `failures = N`, which the seq_bench row holds at zero.

The table lists the cases and their results (`signoff sim signoff/nutgbandamp.toml seq_bench`, model, 1.7 s). Every case gave the same result at all four corners.

| case | TCK | knob | expected | seen at every corner |
|---|---|---|---|---|
| normal_25mhz | 25 MHz | none | all flags, DONE | 1111111, DONE |
| flags_hold_after_test | 25 MHz | TEST low for 20 cycles after DONE | all flags, DONE | 1111111, DONE |
| second_run | 25 MHz | TEST raised again | all flags, DONE | 1111111, DONE |
| normal_1mhz | 1 MHz | none | all flags, DONE | 1111111, DONE |
| test_falls_mid_run | 25 MHz | TEST low in step 3 | abort, flags clear, DONE low | 0000000, DONE low |
| pd_rises_mid_run | 25 MHz | PD high in step 5 | abort, flags clear, DONE low | 0000000, DONE low |
| pd_high_throughout | 25 MHz | PD high before TEST | abort, flags clear, DONE low | 0000000, DONE low |
| trst_n_mid_run | 25 MHz | TRST_N low in step 4 | reset, flags clear, DONE low | 0000000, DONE low |
| run_after_trst_n | 25 MHz | none | all flags, DONE | 1111111, DONE |
| inlo_stuck_high | 25 MHz | stuck_lo = 2'b11 | no flag, DONE | 0000000, DONE |
| inlo_stuck_low | 25 MHz | stuck_lo = 2'b10 | no flag, DONE | 0000000, DONE |
| inhi_stuck_high | 25 MHz | stuck_hi = 2'b11 | no flag, DONE | 0000000, DONE |
| inhi_stuck_low | 25 MHz | stuck_hi = 2'b10 | no flag, DONE | 0000000, DONE |
| dead_stage_3 | 25 MHz | ic_ratio[2] = 0 | FLAG[2] low only, DONE | 1111011, DONE |
| dead_stage_6_1mhz | 1 MHz | ic_ratio[5] = 0 | FLAG[5] low only, DONE | 1011111, DONE |
| runaway_stage_5 | 25 MHz | ic_ratio[4] = 7.3 (stage without its replica) | FLAG[4] low only, DONE | 1101111, DONE |
| dead_detector | 25 MHz | dtap_ratio = 0 | FLAG[6] low only, DONE | 0111111, DONE |
| missing_ladder_current | 25 MHz | ladder_ratio = 0 | no flag, DONE | 0000000, DONE |
| one_rail_per_read | all runs | monitor | no select clash | none |

The bench prints `cases = 73` (18 cases at each of four corners and the monitor) and `failures = 0`. The same bench on the first sequencer, which had neither step 8 nor step 9, gave clean passes for inlo_stuck_high and inhi_stuck_high (failures = 2, design failures, section 8).

## 3. Comparator decisions

A stuck output pin is not the only way for a comparator to fail. A decision can stick ahead of the output gating, in which case CEN low still forces the output low, so only a read with CEN high can see it. The model's stuck_lo_decision and stuck_hi_decision knobs place the fault there, and the same testbench runs these cases with `+decision` as the seq_decision bench. Its row, seq_decision, is the project's own and is held at zero failures.

These cases run at the same four sets of corner figures (section 2). The table lists them (`signoff sim signoff/nutgbandamp.toml seq_decision`, model, 1.5 s), and every case gave the same result at all four corners.

| case | knob | expected | seen at every corner |
|---|---|---|---|
| inlo_decision_high | stuck_lo_decision = 2'b11 | no flag, DONE | 0000000, DONE |
| inhi_decision_high | stuck_hi_decision = 2'b11 | no flag, DONE | 0000000, DONE |
| inlo_decision_low | stuck_lo_decision = 2'b10 | no flag, DONE | 0000000, DONE |
| inhi_decision_low | stuck_hi_decision = 2'b10 | no flag, DONE | 0000000, DONE |
| one_rail_per_read | monitor | no select clash | none |

The bench prints `cases = 17` and `failures = 0`. Step 8 catches an INLO decision stuck high and step 9 an INHI decision stuck high. Before step 9 and the sense sink were added, inhi_decision_high gave a clean pass (1111111, `failures = 1`), because no state put the sense drop above the high threshold. CEN switches the ladder current and both comparators together, and a healthy rail carries only its own block's current, near V_N. Such a comparator would let a runaway stage pass, for example a stage without its replica.

## 4. Reset test

The reset test (tb/seq_reset_tb.sv) drives rtl/seq.sv alone. It checks every output bit with `===` against 0 and 1 and against its normal-mode value (en = 6'h3f, den = 1, sel = 0, cen = 0, flag = 0, done = 0) in eight states: at power-up with every input unknown and no clock, held in reset with the clock running, after release, asserted between clock edges in the middle of a run, held there with TEST, INLO and INHI unknown, released again, asserted after a finished run and released after it. The test first makes sure that the run had reached a compare step and that the finished run raised DONE. It prints `unknown_outputs = N`, the count of X or Z output bits over all checks, and `wrong_outputs = N`. A known bit at a wrong level stops the test with an error, and a missing output port fails the compile, so either fails the bench. The run prints `unknown_outputs = 0` and `wrong_outputs = 0` (`signoff sim signoff/nutgbandamp.toml seq_reset`, 1.4 s). A scratch copy without the reset of DONE gave `unknown_outputs = 3` and stopped on 2 wrong bits (plain Icarus run).

## 5. Flow

flow/seq_flow.sh runs the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2) on rtl/seq.sv in its own folder, $SIGNOFF_DIR/seq_flow or build/seq_flow, with at most two threads. It runs `make all` and the flow's KLayout DRC, and then flow/seq_figures.py reads the flow's own reports. The flow's `make lvs` fails as installed, so the script leaves it out and the routed sequencer has no LVS. A missing report, an unparsed line or a failed step stops the script with an error. The reader's short tests (tests/test_seq_figures.py) feed it reports with known counts, setup and hold misses in both orders, and missing or garbled files.

The table lists the settings.

| setting | value |
|---|---|
| synthesis front end | read_slang (SYNTH_HDL_FRONTEND = slang) |
| CORNERS | slow fast |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib |
| TCK period | 40 ns (25 MHz), 0.25 ns uncertainty |
| derate | 0.95 early, 1.05 late (set_timing_derate) |
| input and output delay | 20 % of the period, sg13g2_buf_1 drive, 20 fF load |
| HOLD_SLACK_MARGIN | 0.25 ns |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 (no decap cells) |
| NUM_CORES | 2 |

The inputs are timed against TCK although TEST, PD, INLO and INHI pass through synchronisers and TRST_N is asynchronous. The deck's density rules (global density and coverage per 800 um window) apply to a whole chip after its fill. The script therefore runs the KLayout DRC twice, as installed and with densityRules=false, counts the second and prints the difference as density_markers.

The table lists the figures of the routed sequencer (`signoff sim signoff/nutgbandamp.toml seq_flow`, 208 s of wall time beside two self-test runs).

| figure | value |
|---|---|
| detailed-route violations (5_2_route.log and 5_route_drc.rpt) | 0 |
| antenna violations after routing | 0 |
| KLayout DRC markers, density rules aside | 0 |
| density markers (chip-level rules on a 128 um block) | 15 |
| max slew, capacitance and fanout violations | 0 |
| violations | 0 |
| worst setup slack (slow corner) | 29.190 ns |
| worst hold slack (fast corner) | 0.268 ns |
| worst_slack_ns | 0.268 ns |
| cells, fill aside, of which flip-flops and repair buffers | 265, 28, 105 |
| cell area | 3,975 um2 |

The slack figures are the flow's finish metrics (6_report.json), which take the worst over both corners. A separate OpenSTA session on 6_final.odb with the flow's SPEF, run on an earlier sequencer with a tenth step, gave 28.93 ns setup and 0.97 ns hold at the slow corner, and 30.62 ns setup and 0.25 ns hold at the fast corner. The least hold slack is at a flag register's input at the fast corner. With a hold margin of 0.1 ns the same flow left 0.088 ns, so the margin was raised to 0.25 ns.

## 6. Self-test of the whole macro

Steps 8 and 9 lengthen the self-test deck, which now runs to 4.41 us and reads the flags at 4.36 us. Besides the stage steps it prints the decision time of the step 8 read (the fall of INLO after the select moves from DTAP to VCC1) and of the step 9 read (the later of INLO rising and INHI falling after the select is released), each with its slack to the sampling edge. The table lists the runs (`signoff sim signoff/nutgbandamp.toml selftest --corner CORNER`, schematic blocks with the extracted ncore). The two runs at both corners at once were made with the earlier 4-cycle step 0, and the third column is the run at tt without it.

| figure | tt | slow_cold | tt, without step 0 |
|---|---|---|
| flags_pass | 7 | 7 | 7 |
| latest decision, steps 1 to 7 | 57.2 ns | 143.4 ns | 57.2 ns |
| step 8 decision | 16.7 ns | 18.2 ns | 16.7 ns |
| step 9 decision | 40.7 ns | 54.1 ns | 40.7 ns |
| step 9 latch slack | 281.6 ns | 269.6 ns | 281.6 ns |
| least latch slack | 262.3 ns (step 5) | 176.1 ns (step 5) | 262.3 ns (step 5) |
| DONE | 4.256 us | 4.258 us | 4.096 us |
| run time | 9.7 min | 10.5 min | about 9 min |

In step 9 INLO rises first, when SNS passes the low threshold, and INHI falls 12.6 ns (tt) and 16.4 ns (slow_cold) later. Neither run printed a note of the transient fallback. slow_hot and fast_cold were not run alone after the change; the sign-off runs the bench at every corner.

## 7. Planted fault

The planted logic fault (tests/faults/fault_logic.patch) latches each stage's flag from INLO alone. A stage whose drop lies above the high threshold then passes. In a patched scratch copy of the sequencer with step 9, `signoff sim signoff/nutgbandamp.toml seq_bench` printed `failures = 1`, from runaway_stage_5 (1111111 against 1101111). With the corner figures of section 2 the patched sequencer gave `failures = 4`, runaway_stage_5 at each corner (plain `bash tb/seq_sim.sh seq_bench` run in a scratch copy). Its [[fault]] entry names spec:seq_bench.
