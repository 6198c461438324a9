# Bias, detector and self-test path: design notes

## 1. Bias distribution (irefdist)

The 50 uA reference sunk from IREF flows through a cascoded PMOS diode of 20 units. Every PMOS of the distribution is the same unit (sg13_lv_pmos, 20 um by 1 um, two fingers) at 2.5 uA, which is 0.125 uA/um and places it in weak inversion. A branch ratio is therefore a unit count, as the table below shows.

| branch | pin | units | current at tt | load |
|---|---|---|---|---|
| reference diode, cascoded | IREF | 20 and 20 | 50 uA | bench sink |
| copy of IREF, cascoded from the IREF pin | internal | 20 and 20 | 50 uA | NMOS diode of the bus driver |
| bus driver | internal | NMOS 1:8 with output cascode, 160-unit PMOS diode | 400 uA | gate bus |
| cascode bias | internal | 2 | 5 uA | two stacked NMOS diodes |
| stages 1 to 6 | IB1 to IB6 | 300 each | 0.75 mA | replica node in ncore or gstage, less its bias loop's sink |
| loop reference | REF (sink) | 40 | 0.1 mA | cascoded NMOS 1:1 under the 20-unit reference string |
| loop bias | VBN | 1 | 2.5 uA | NMOS diode, tails of the six loops |
| detector replica | IBD | 160 | 0.4 mA | replica in det |
| ladder | IBT (sink) | 40 | 0.1 mA | cascoded NMOS 1:1 into the wcmp ladder |

The branch gates add up to some 34,000 um2 of gate area, so the gate bus is not the reference diode itself. A copy of IREF is multiplied by eight in an NMOS mirror and drawn from a 160-unit PMOS diode, and every branch takes its gate from that bus. In a scratch run of irefdist alone in the first cut (tt, replica nodes held at 0.93 V), one stage branch reached 98 % of its nominal current 55 ns after its enable rose, and all branches together took 220 ns. With the bus taken straight from the reference diode the same run took 250 ns and 1.5 us.

The reference is two stacked PMOS diodes, and the copy of IREF is cascoded by a device whose gate is the IREF pin. The copy therefore sits at the same source-drain voltage as the reference at every corner, which the first cut's copy did not: there the NMOS diode stack under it left 0.13 V at slow_cold against the reference's 0.44 V, and every branch read 0.89 of nominal. The IREF pin sits two source-gate voltages below VCC, about 0.13 V at slow_cold and 0.57 V at fast_cold, and the bench's sink must comply down to that voltage. The 1:8 NMOS mirror takes its output cascode gate from two stacked diodes fed with 5 uA, so its output device sits at the drain voltage of its input diode. The 160-unit bus diode carries a 2 um by 2 um rppd between its drain and the bus, which lowers its source-drain voltage by about 0.1 V towards that of the branches.

The table lists each branch current over its nominal value from scratch runs of irefdist alone on the schematic, made before the bias loops with the stage branches at 200 and 300 units, with the replica nodes held at the voltages that the bias bench reads (0.85 and 0.94 V at tt, 0.90 and 0.98 V at slow_cold, 0.82 and 0.93 V at slow_hot, 0.88 and 0.95 V at fast_cold).

| branch | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| stage 1 (0.5 mA) | 1.020 | 0.974 | 1.003 | 1.037 |
| stage 4 (0.75 mA) | 1.008 | 0.937 | 0.978 | 1.029 |
| detector replica | 1.025 | 0.996 | 1.005 | 1.046 |
| ladder | 1.024 | 0.962 | 0.990 | 1.052 |
| first cut, stage 4 | 0.984 | 0.863 | 0.934 | 1.026 |

A gain branch sits 87 mV below VCC at slow_cold, which is 4 kT/q at -20 C, so it runs near the edge of saturation in weak inversion and reads lowest there. Units of 40 um by 2 um raised it to 0.958 but quadrupled the gate area behind the transmission gates and slowed the self-test steps at slow_cold past 250 ns, so the units stay at 20 um by 1 um.

Each branch is switched at its gate. When its enable is high and PD is low, a transmission gate (20 um PMOS, 5 um NMOS) joins its gate to the bus, and otherwise a PMOS pulls the gate to VCC. No switch sits in a branch drain. The enable logic is a NAND of the enable and the inverted PD with an inverter, built from sg13_lv devices. PD also turns off the bus driver. The ladder sink is a cascoded NMOS mirror with stacked input diodes, so its bottom devices see equal drain voltages and its PMOS branch sits near the source-drain voltage of the stage branches. A plain two-device mirror in the same place read 8.7 % high in a scratch run at tt.

Wire-load estimates are placed as capacitors on IREF (40 fF), the bus (200 fF) and each branch output (40 to 60 fF). Every MOS carries its junction areas and perimeters.

### Bias loops (bloop)

Each stage's current is held by a slow loop of its own. The stage's branch feeds its replica node 0.75 mA, about 1.5 times what the replica needs at tt, and the loop sinks the excess until the stage's sense drop equals the drop of REF. REF hangs 20 rsil units of the 2 mA unit below VCC at one twentieth of the unit current, so it is the nominal sense drop V_N, and the stage current becomes a count of rsil units times an IREF ratio. The replica keeps its place in front of the loop, diode-connected through 8 R_B with its rhigh and rsil degeneration, and still feeds the stage's base through rppd, but its drop only sets the loop's starting point. The replica of the gain stage carries 1.8 times the degeneration it had without the loop, so its 0.42 mA at tt leaves the branch room for the highest corner. The loop therefore holds whatever moves the stage against the replica: the hbt corner against the resistor corner, self-heating, supply and the instances' area mismatch. The gain stage's supply feed-forward (a rhigh current from VCC into the replica) is removed.

The loop amplifier takes SENSE (the stage's rail VCCk) and REF through matched NMOS followers (20 um by 8 um), as the comparator does, because both sit within 0.1 V of VCC. Its first stage is an NMOS pair (20 um by 4 um) at 10 uA with a PMOS mirror load (12 um by 2 um), and its second stage a PMOS of the load's size at half the tail current into a VBN-biased load, so that the first stage balances with no systematic offset. A 0.3 pF Miller cap sets the dominant pole. The second stage drives an NMOS sink (20 um by 0.5 um) from the replica node with 800 ohm of rppd in its source, which holds the sink's transconductance near 1.2 mS over its range, so the loop's bandwidth moves little with the corner. While the stage is off, its on node (ONk from irefdist) clamps the sink gate to VSS, so the keep-alive current reaches the replica, in power-down too, and a transmission gate holds the first stage's output at the mirror diode, where the second stage balances, so the loop starts from its working point rather than from the rail. The amplifier stays biased while its stage is off, because floating follower and tail nodes stopped the operating point at -20 C. A loop draws about 45 uA, and the six loops, REF and VBN together about 0.4 mA.

The sink has no hard limit. A stage whose replica opens is then held by the loop through its own base feed and reads nominal, and the notes on fault coverage count that case as an escape.

The loop's start-up and settling are shown by the loop testbench (benches/loop.sp): stage 6 runs, stage 1 is enabled at 1 us and stage 4 at 2 us, and the post script reads each stage's settled ratio, its time from the enable until it stays within 2 % and its peak over the settled value. It refuses a stage that still moves by 0.5 % in the last 0.2 us before the next enable, so a ringing loop fails the run. At enable the sink is off and the replica takes the whole branch, so the stage overshoots to 1.3 to 2.0 times its current before the loop takes it back. The self-test samples its comparator 320 ns after each enable at 25 MHz, when the stage has settled within a few per cent.

Two candidates were compared before the loop was kept. The table lists their figures. The loop's figures come from `signoff sim signoff/crossed.toml bias` and the mismatch rows of the sign-off (schematic blocks with the extracted ncore). The same-density replica was run in a scratch deck of one noise and one gain stage with ideal branch currents (schematic), one npn13G2 Nx = 1 at the stage's own density fed through N R_B, with rsil in its emitter for the stage's 0.5 ohm return. It holds the crossings without a loop but passes its single instance's 10 % area draw to its stage, and it costs 3.6 mW at tt.

| candidate | hbt_fast_res_slow | hbt_slow_res_fast | one sigma over 20 samples | DC power at tt |
|---|---|---|---|---|
| replica at 1/m density, no loop (before) | 1.47 to 1.60 | 0.73 to 0.78 | 3.3 to 5.8 % | 43.77 mW |
| replica at the stage's density, no loop | 1.068 (noise), 1.081 (gain) | 0.992 | 10.4 % (noise), 10.0 % (gain), at tt | about 47.4 mW |
| replica at 1/m density with a bias loop (kept) | 1.072 to 1.074 | 0.997 to 0.999 | 1.7 to 3.0 %, every corner | 45.09 mW |

The kept loop costs 1.32 mW over the design without it (power bench at tt in `make test` of revision 349da2e): the 0.25 mA more in each noise branch and the six loops with REF and VBN, less the gain stages' supply feed-forward. The spread of the kept loop comes from the 20-sample runs of the self-test coverage section (section 7).

## 2. Detector (det)

The detector is described in the RF design notes, section 4. For the bias path it is two npn13G2 Nx=1 instances at 0.1 mA each with no DC degeneration, whose bases hang from a replica of four Nx=1 instances that IBD (0.4 mA) biases. The collector is fed from VCC through five rsil units in series, the DTAP tap, and a PMOS diode whose first copy carries the same current, so DTAP carries 0.4 mA and gives the stages' nominal drop V_N across five units. A second copy on a tap of its own feeds the subtracting fold into DET, so the tap current and its spread are those that the window was set for. DTAP carries a 40 fF wire-load estimate for its run to the mux. While the detector's branch is off, a PMOS ties the collector to DTAP so that the fold is off, and a long PMOS keeps about 0.5 uA in the replica, which holds the npn13G2 self-heating network away from its zero-current stall. Both take the branch's on node OND from irefdist on the pin DEN of det, so they act while DEN is low or PD is high. With PD low OND follows DEN, and the self-test steps and normal mode see the detector as before.

## 3. Sense mux (smux)

Seven sg13_lv PMOS pass switches (4 um by 0.13 um) connect VCC1 to VCC6 and DTAP to SNS, each driven through its own inverter from SEL1 to SEL7. Every sensed rail sits within 0.1 V of VCC, so a PMOS alone conducts well, and a disabled switch sees its gate at VCC with both terminals below it. The comparator input draws no DC current, so the switch resistance adds no error. A scratch run at tt selected each input in turn and read it at SNS exactly. SNS carries a 60 fF wire-load estimate.

## 4. Window comparator (wcmp)

The ladder is 27 rsil units of the project's unit (2 um by 8 um) in series from VCC, carrying the 0.1 mA of IBT. The low threshold is taken 13 units down and the high threshold at the bottom of the ladder, the IBT pin itself. One twentieth of the 2 mA unit current through 13 and 27 units gives drops of 0.65 V_N and 1.35 V_N, so the half-width is w = 0.35 and both edges are ratios of unit counts and of branch counts in irefdist.

The half-width stays at w = 0.35, set from the spread that the bias bench measured (section 5). Over 20 mismatch samples a stage's current spreads by 3.3 to 5.8 % (one sigma) at the four corners, so three sigma is at most 18 %. The largest corner offset of a stage is 7 % (0.93 of nominal, gain stages at slow_cold), and the trip points, comparator offset included, spread by 0.9 to 1.2 mV (one sigma) over the same samples, which is 6 % of V_N at three sigma at fast_cold. Those add up to 31 %, inside 35 %. The detector's tap spreads further (section 10). A window of w = 0.40 would give the detector more room. Before the bias loops it would also have passed a noise stage that had lost half of its instances (0.55 to 0.58 of nominal), and with the loops that stage reads nominal whatever the window (section 7). A window of w = 0.30 would leave the stages no margin at three sigma. The taps can move without other changes (w = 0.30 is 14 and 26 units, w = 0.45 is 11 and 29 units).

Both inputs sit within 0.1 V of VCC, which is too high for an NMOS pair with PMOS loads and out of reach of a PMOS pair. Three matched NMOS source followers (40 um by 2 um) therefore shift SNS and both thresholds down by one gate-source voltage. Each comparator is an NMOS pair (40 um by 2 um) with a PMOS mirror load (10 um by 2 um), a PMOS common-source second stage and a NOR with the inverted CEN, so INLO and INHI are CMOS levels and are forced low while CEN is low. INLO is high when SNS is below the low threshold, and INHI is high when SNS is above the high threshold. A rppd resistor sets a 16 uA reference that CEN switches, and the followers, tails and second stages mirror it. The comparators draw about 0.1 mA while CEN is high.

The table lists the comparator's figures from scratch runs of wcmp alone on the schematic at tt, with IBT from an ideal 0.1 mA sink.

| figure | value | run |
|---|---|---|
| low and high threshold drops | 41.89 mV and 87.00 mV | operating point |
| systematic offset, low and high | +0.28 mV and -0.21 mV | DC sweep of SNS |
| offset sigma over 20 seeds, low and high | 0.9 mV and 1.3 mV | DC sweeps with the mos mismatch library |
| delay for 5 mV overdrive | 9 ns to 49 ns, by edge | transient with 0.5 ns steps of SNS |
| settling after CEN rises | 37 ns | same transient |
| outputs after CEN falls | low within 0.3 ns | same transient |

The largest offset, three sigma of 1.3 mV, is 6 % of V_N, against the 5 % share in the budget.

A weak NMOS sink (0.5 um by 2 um) from SNS to VSS is mirrored from the comparator's own reference, so it is off while CEN is low. It carries one sixteenth of the reference, 1.0 uA at tt and 0.6 uA at slow_cold. With no rail selected and CEN high it pulls SNS to within 0.2 mV of VSS, which gives the sequencer's step 9 a state whose drop lies above both thresholds (logic notes, section 1). The sink is sized for speed against error. SNS carries the mux's 60 fF wire-load estimate and the follower's gate, and the sink moves it past both thresholds well inside the 320 ns of a step. On a selected rail the sink current flows through the pass switch and the sense resistor, so the rail reads a little more drop than it carries. The switch adds 0.43 to 0.57 mV, a stage's sense resistor 0.02 mV at most and the detector's five-unit tap up to 0.18 mV.

The table lists the sink's figures from scratch runs of wcmp and smux alone on the schematic, with IBT from an ideal 0.1 mA sink, VCC1 fed through two rsil units and DTAP through five units carrying 0.4 mA.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| INLO rise after the select is released | 26.5 ns | 37.1 ns | 40.2 ns | 18.4 ns |
| INHI fall after the select is released | 39.0 ns | 54.0 ns | 62.1 ns | 25.4 ns |
| SNS with no rail selected | 0.09 mV | 0.001 mV | 0.18 mV | 0.08 mV |
| error on a selected stage rail | 0.57 mV (0.9 % of V_N) | 0.44 mV (0.7 %) | 0.59 mV (0.7 %) | 0.55 mV (1.1 %) |
| error on DTAP | 0.71 mV (1.1 % of V_N) | 0.52 mV (0.8 %) | 0.72 mV (0.8 %) | 0.72 mV (1.5 %) |
| sink current with CEN low | 0.1 nA | | | |

The error raises every sense drop as the comparator sees it, so it moves the window towards the low edge by about 1 % of V_N and costs the high edge the same amount (section 5).

## 5. Bias bench

The bias testbench steps the whole macro through the self-test's own states. For each state it first reads the comparator's trip points: the rail is selected with its stage off, the ladder and comparator on, and a bench current drawn through the sense resistor is swept by DC analysis from zero to 1.6 times the stage's nominal current in steps of 1 %. The sense drops at which INLO and INHI flip are that sample's own trip points, comparator offset included, read through the same resistor, switch and comparator. The stage's bias loop would cancel a probe on a running stage, so the edges are read this way. Every other stage runs throughout, because with the other stages near their keep-alive current the operating point failed at slow_cold_high and in single mismatch samples at slow_cold and slow_hot. A rail carries its own stage's current alone, so the other stages do not move its reading. The bench then enables the stage (or the detector) with its branch and loop, starting from the solved trip-point state, reads its sense drop at no probe current, and takes the margin of each edge as its distance from that drop, in percent of V_N. V_N is the drop of a separate rsil unit that carries 2 mA in the bench. A run is one mismatch sample and keeps it through all seven states. The bench prints each edge, each stage's ic_ratio, the detector's dtap_ratio, each branch's drain voltage (vd_ib_1 to vd_ib_6, vd_ib_d), window_margin_pct (the least edge of all seven states) and the lowest and highest stage ratio (stage_ratio_min and stage_ratio_max). It sets rshunt=1e12, because one mismatch sample at tt otherwise failed gmin and source stepping at an off stage. A dead or runaway stage gives a negative edge, and a flip missing from the sweep, a broken comparator or ladder, leaves the run without its figures, which fails it. A stage is enabled by a DC sweep of its EN pin from 0 V to the supply in 100 steps from the solved trip-point state, and the drop is read at the last step. The detector is enabled in a 1 us transient from that state in which DEN rises at 20 ns, and its drop is read at 990 ns, where it must lie within 0.1 mV of its value at 790 ns (it settles with a time constant of about 70 ns in sample 9 at slow_cold). A plain operating point of the detector's state, solved from scratch, failed at hbt_slow_res_slow_cap_fast in CI and in mismatch sample 9 at slow_cold (gmin stepping, source stepping and the transient start all failed), and a DC sweep of DEN lost its point on the way up in that sample, while the transient reaches the state in both. A sweep that stops short of the full enable or a drop that has not settled keeps the sentinels, and the run fails. In one .ci/run of revision 9646660 in a fresh clone this bench gave every figure in 90 of its 91 runs (four plain runs, 20 samples at each of the four corners, and the seven crossings); in sample 9 at slow_hot the sweep of EN6, then in 20 steps, lost its point at EN6 = 0.59 V. In 100 steps every one of the 20 samples at slow_hot gives its figures (`signoff sim signoff/nutgbandamp.toml bias --corner slow_hot --samples 20`, least window margin 9.23 % in sample 2, 29.6 % in sample 9). Entering every state by a 2 us transient instead solved that sample (29.6 %) but lost samples 10 and 11 at tt, where the transient stopped on a timestep too small during the enable's rise, so it was not kept. The transient reads the same tap ratio as the operating points of the earlier bench to five digits where both solve (tt plain). The trip points of one sample moved by up to 0.33 mV (0.5 % of V_N) between the two ways of entering the states (samples 1 and 2 at slow_cold, the .ci/run of 9646660 against runs of 97d3da2), with the stage and tap ratios equal to five digits, because each trip sweep starts from an operating point solved after the state before it and a flip is resolved to a 1 % probe step; the edges repeat to about half a percent of V_N. A run takes 6 to 8 minutes on one core (signoff sim, tt, slow_hot, fast_cold and hbt_slow_res_slow_cap_fast). Every run named in this paragraph simulates the extracted ncore (capacitance only) with every other block as its schematic.

The table lists the plain runs of the sign-off (bias_corners in `signoff run signoff/nutgbandamp.toml` of `make test` in a fresh clone of revision 7c95f05, schematic blocks with the extracted ncore), with the sense sink of section 4.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| V_N (gauge) | 64.4 mV | 61.7 mV | 85.3 mV | 48.5 mV |
| low and high trip points, stage 1 | 42.1, 88.9 mV | 38.0, 80.4 mV | 53.3, 114.3 mV | 32.5, 68.5 mV |
| ic_ratio, stages 1 to 3 | 1.015 to 1.016 | 1.018 | 0.978 | 1.031 to 1.032 |
| ic_ratio, stages 4 to 6 | 1.035 to 1.045 | 0.930 to 0.937 | 0.954 to 0.958 | 1.041 to 1.060 |
| dtap_ratio | 1.014 | 0.934 | 0.962 | 1.072 |
| least stage margin, least detector margin | 33.2 %, 36.1 % | 28.3 %, 32.1 % | 33.2 %, 33.9 % | 35.1 %, 34.2 % |
| window_margin_pct | 33.2 % | 28.3 % | 33.2 % | 34.2 % |

The trip points sit at 0.65 and 1.38 of V_N at tt and at 0.67 and 1.41 at fast_cold, because the ladder current follows irefdist's own error at that corner (section 1).

The table compares the plain run at tt of the macro without the sink and with it (`signoff sim signoff/nutgbandamp.toml bias --corner tt --samples 0`, schematic blocks with the extracted ncore).

| figure | without the sink | with the sink |
|---|---|---|
| low and high trip points, stage 1 | 42.76, 89.48 mV | 42.14, 88.87 mV |
| low and high trip points, DTAP | 42.58, 89.19 mV | 42.10, 88.59 mV |
| ic_ratio, stages 1 to 3 | 1.015 to 1.016 | 1.015 to 1.016 |
| ic_ratio, stages 4 to 6 | 1.035 to 1.045 | 1.035 to 1.045 |
| dtap_ratio | 1.011 | 1.014 |
| least low edge, least high edge | 35.1 %, 34.2 % | 36.1 %, 33.2 % |
| window_margin_pct | 34.2 % (stage 4, high edge) | 33.2 % (stage 4, high edge) |

Both trip points move down by 0.5 to 0.6 mV, the drop across the pass switch, so every high edge loses about 1 % of V_N and every low edge gains as much. The run without the sink reads dtap_ratio 1.011, where an earlier table of this section gave 1.032 for the same command.

The table lists the 20 fixed-seed mismatch samples at each corner from the same sign-off run (the locked bias_window row at tt and the project's rows at the other corners, schematic blocks with the extracted ncore), with the HBT, MOS and resistor mismatch libraries.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| stages 1 to 3, current over nominal | 0.915 to 1.133 | 0.924 to 1.121 | 0.889 to 1.069 | 0.922 to 1.168 |
| stages 4 to 6, current over nominal | 0.954 to 1.176 | 0.853 to 1.054 | 0.882 to 1.063 | 0.954 to 1.208 |
| one sigma of a stage's current | 4.0 to 5.2 % | 3.7 to 4.6 % | 3.3 to 4.2 % | 4.3 to 5.8 % |
| dtap_ratio | 0.856 to 1.142 | 0.792 to 1.049 | 0.817 to 1.076 | 0.904 to 1.211 |
| one sigma of dtap_ratio | 7.1 % | 6.4 % | 6.5 % | 7.6 % |
| one sigma of stage 1's low and high trip points | 0.5, 1.3 mV | 0.6, 1.3 mV | 0.6, 1.4 mV | 0.5, 1.3 mV |
| least stage margin | 20.3 % | 17.4 % | 24.5 % | 21.2 % |
| least detector margin | 21.1 % | 18.3 % | 20.2 % | 22.1 % |
| window_margin_pct | 20.3 % (sample 19) | 17.4 % (sample 15) | 20.2 % (sample 10) | 21.2 % (sample 19) |
| highest gain-branch drain voltage | 0.947 V | 0.997 V | 0.946 V | 0.945 V |

The stages spread far less than in the first cut, whose gain stages ran from 0.87 to 1.30 of nominal at tt with a least margin of 5.5 %. A stage sets the least margin at tt, slow_cold and fast_cold and the detector at slow_hot. The samples do not pair with those of the runs before the sink, because the added device changes the draws that each seed gives to the others.

## 6. Faults that the window catches

The figures of this section were read before the bias loops were added. Section 7 gives the coverage of the present design.

Each fault below was planted in a scratch copy and read by the plain bias bench (schematic), before the sense sink was added. The sink adds 0.4 to 0.7 mV to every reading, which moves a low stage about 1 % of V_N towards the window (the noise stage with half its instances from -4.5 % to about -3.8 % at slow_cold, by arithmetic, not rerun). A fault is claimed as caught at three sigma only where its edge lies outside the window by more than three sigma of a healthy stage's spread at that corner (at most 18 %).

| fault | current over nominal | least edge | caught |
|---|---|---|---|
| noise stage with two of its four instances | 0.565 (tt), 0.574 (slow_cold), 0.582 (slow_hot), 0.553 (fast_cold) | -9.5, -4.5, -4.6, -13.4 % | at nominal only |
| gain stage with one of its three instances lost | 0.751 (tt), 0.669 (slow_cold), 0.744 (fast_cold) | +8.4, +4.5, +6.3 % | no |
| gain stage with two of its three instances lost | 0.41 (tt) | -25.3 % | at three sigma |
| stage without its base feed | 0.00 (tt) | -66 % | at three sigma |
| stage without its replica | 7.3 (tt) | below -61 % | at three sigma |
| dead detector (both detector instances missing) | 0.00 (tt) | -66 % | at three sigma |

The planted fault of the sign-off, fault_circuit, wires the emitter of one gain replica instance to VSS past its degeneration. The gain stages then run at 0.24 of nominal, and bias_corners reads -41.5 % at tt (`signoff sim signoff/nutgbandamp.toml bias --corner tt --samples 0` in a patched scratch copy).

## 7. Self-test coverage

Each stage's bias loop holds its sense drop at REF whatever the stage's own devices do, as long as the loop can reach REF. The loop lowers a stage's current by sinking more of its branch current, and it can raise it only until the sink is off and the replica takes the whole branch, 1.5 times its nominal current. A fault that the loop absorbs therefore reads nominal and passes the self-test at every corner, whatever the half-width of the window. The window sees a stage fault only where the loop loses control. The detector has no loop, so its tap reads its junction current directly.

The faults are listed in the table below. Each is a patch of one block, kept with the test cases as an analysis input, and was applied to a scratch copy of the design, one copy and one run folder per fault. A fault made in gstage applies to stages 4 to 6 at once, and stage 4 is read.

| fault | block | instances removed | state read |
|---|---|---|---|
| noise stage with two of its four instances | ncore | XQ13, XQ14 of stage 1 | stage 1 |
| noise stage with one instance lost | ncore | XQ14 of stage 1 | stage 1 |
| gain stage with one instance lost | gstage | XQ3 | stage 4 |
| noise stage with its base feed open | ncore | XRb1 | stage 1 |
| gain stage with its base feed open | gstage | XRb | stage 4 |
| noise stage with its replica open | ncore | XQr11 to XQr14 | stage 1 |
| gain stage with its replica open | gstage | XQr1 to XQr3 | stage 4 |
| one of the two detector junctions dead | det | XQD2 | detector |

Every copy was run by the plain bias bench at the four corners (`signoff sim signoff/nutgbandamp.toml bias --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 2`). The ncore faults were run with `--schematic`, because the simulated ncore is otherwise its extracted layout and would not take the edit. The other faults were run with the extracted ncore. The healthy design was run both ways, and the two runs gave the same ratios and edges to four digits, as a capacitance-only extraction must at DC. None of these runs printed a note of the transient fallback.

The spread of a healthy stage is one sigma of its ic_ratio (of dtap_ratio for the detector) over the 20 fixed-seed samples of the sign-off's mismatch run at each corner (`signoff sim signoff/nutgbandamp.toml bias --corner CORNER --samples 20 -j 2`, schematic blocks with the extracted ncore). A fault is caught at three sigma where its reading lies beyond the nearer trip point by more than three sigma of the faulty stage's healthy spread at that corner. Otherwise its escape rate is the probability that a reading drawn from a normal distribution, with the faulty reading as mean and the healthy sigma, lies between the two trip points of the same run. With the edges e_lo and e_hi in units of V_N, that is Phi(e_lo/sigma) + Phi(e_hi/sigma) - 1, where Phi is the standard normal distribution function. The method gives a faulty stage the spread of a healthy one, so it leaves out the wider spread of a stage with fewer instances.

The table lists the healthy spread at each corner. In these runs, made with an earlier bench that solved each state's operating point from scratch, sample 9 at slow_cold found no operating point in the detector's state (gmin stepping, source stepping and the transient fallback all failed), so its spread is taken over the other 19 samples. The present bench enters each state from the solved trip-point state (section 5), and that sample's deck, rerun alone with it, gives a least window margin of 27.3 % (dtap_ratio 0.877, stages 0.950 to 0.985 of nominal); the spreads were not recomputed with it.

| corner | samples | stage 1 | stages 1 to 3 | stage 4 | stages 4 to 6 | dtap_ratio | least window_margin_pct |
|---|---|---|---|---|---|---|---|
| tt | 20 | 2.4 % | 1.7 to 2.4 % | 2.1 % | 2.1 to 2.4 % | 6.3 % | 25.7 % |
| slow_cold | 19 | 2.5 % | 1.5 to 2.5 % | 2.1 % | 2.1 to 2.4 % | 5.6 % | 23.3 % |
| slow_hot | 20 | 1.9 % | 1.4 to 1.9 % | 1.7 % | 1.7 to 1.9 % | 5.8 % | 24.5 % |
| fast_cold | 20 | 3.0 % | 2.2 to 3.0 % | 2.7 % | 2.7 to 3.1 % | 6.8 % | 22.6 % |

A stage spreads by 1.4 to 3.1 % and the detector's tap by 5.6 to 6.8 % (one sigma). The stages spread less than the 3.3 to 5.8 % measured before the bias loops (section 5).

The table lists each state's reading over V_N, with its low and high edges in % of V_N in parentheses (negative outside the window), for the healthy design and for each fault. The ncore faults come from schematic runs and the others from runs with the extracted ncore.

| state | ncore | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| healthy, stage 1 | both | 1.037 (+38.2, +33.9) | 0.977 (+36.1, +31.9) | 1.001 (+37.6, +33.4) | 1.068 (+39.3, +34.7) |
| healthy, stage 4 | both | 1.038 (+38.2, +33.8) | 0.976 (+36.1, +31.9) | 1.001 (+37.6, +33.4) | 1.070 (+39.5, +34.5) |
| healthy, detector | both | 1.014 (+36.0, +36.4) | 0.934 (+31.7, +36.3) | 0.962 (+33.7, +37.5) | 1.072 (+40.1, +33.8) |
| noise stage, two of four instances | schematic | 1.029 (+37.4, +34.6) | 0.971 (+35.6, +32.4) | 0.996 (+37.1, +34.0) | 1.058 (+38.2, +35.7) |
| noise stage, one instance lost | schematic | 1.035 (+37.9, +34.1) | 0.975 (+36.0, +32.0) | 1.000 (+37.5, +33.6) | 1.065 (+39.0, +35.0) |
| gain stage, one instance lost | extracted | 1.034 (+37.9, +34.1) | 0.916 (+30.0, +38.0) | 0.994 (+36.9, +34.1) | 1.067 (+39.2, +34.8) |
| noise stage, base feed open | schematic | 0.000 (-65.5, +137.5) | 0.000 (-61.5, +129.5) | 0.000 (-62.5, +133.5) | 0.000 (-67.5, +141.5) |
| gain stage, base feed open | extracted | 0.000 (-65.5, +137.5) | 0.000 (-61.5, +129.5) | 0.000 (-62.5, +133.5) | 0.000 (-67.5, +141.5) |
| noise stage, replica open | schematic | 6.696 (+604.5, -531.6) | 4.061 (+344.6, -276.6) | 4.071 (+344.9, -273.2) | 1.090 (+41.4, +32.5) |
| gain stage, replica open | extracted | 2.512 (+185.6, -113.6) | 1.344 (+72.7, -4.7) | 1.497 (+87.5, -15.7) | 1.085 (+41.0, +32.7) |
| detector, one junction of two dead | extracted | 0.548 (-10.7, +83.0) | 0.508 (-10.9, +78.9) | 0.525 (-10.0, +81.2) | 0.580 (-9.1, +83.0) |

The table lists the verdict of each fault at each corner, caught at three sigma or its escape rate, against the healthy spread of the table above.

| fault | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| noise stage, two of four instances | escapes (above 99.99 %) | escapes (above 99.99 %) | escapes (above 99.99 %) | escapes (above 99.99 %) |
| noise stage, one instance lost | escapes (above 99.99 %) | escapes (above 99.99 %) | escapes (above 99.99 %) | escapes (above 99.99 %) |
| gain stage, one instance lost | escapes (above 99.99 %) | escapes (above 99.99 %) | escapes (above 99.99 %) | escapes (above 99.99 %) |
| noise stage, base feed open | caught | caught | caught | caught |
| gain stage, base feed open | caught | caught | caught | caught |
| noise stage, replica open | caught | caught | caught | escapes (above 99.99 %) |
| gain stage, replica open | caught | escape 1.3 % | caught | escapes (above 99.99 %) |
| detector, one junction of two dead | escape 4.5 % | escape 2.6 % | escape 4.1 % | escape 9.1 % |

The loop absorbs every lost amplifier instance. A noise stage with two of its four instances reads within 0.011 of the healthy stage at every corner, and with one instance lost within 0.003, because the loop raises the replica node (from 0.853 V to 0.886 V at tt with two instances) until the stage carries its nominal current again. A gain stage with one of its three instances lost reads within 0.007 of the healthy stage except at slow_cold, where the loop no longer reaches REF and the stage reads 0.916 against 0.976, with its replica node at 1.036 V, 44 mV below VCC. Every one of these parts passes with at least 30 % of V_N to either edge, so the self-test detects no lost instance at any corner, and no half-width that keeps three sigma of a healthy stage inside the window could. Their effect on gain and noise is not covered by these runs.

An open base feed leaves the stage without base current. It reads zero at every corner, 61.5 to 67.5 % of V_N below the low trip point, and is caught.

An open replica takes the stage out of the loop's reach except at fast_cold. The noise stage then runs at 4.06 to 6.70 of nominal at tt, slow_cold and slow_hot, and the gain stage at 2.51 at tt and 1.50 at slow_hot, all caught. At slow_cold the gain stage reads 1.344, only 4.7 % of V_N above the high trip point, which is 2.2 sigma, so 1.3 % of such parts pass there. At fast_cold the loop still reaches REF through the stage's own base feed, and both stages read close to nominal (1.090 and 1.085) and pass.

One dead detector junction of two halves the tap current. The tap reads 0.508 to 0.580 of V_N, 9.1 to 10.9 % of V_N below the low trip point, which is only 1.3 to 1.9 sigma of the detector's healthy spread, so 2.6 to 9.1 % of such parts pass. Of the faults listed, only the open base feeds are caught at three sigma at every corner.

## 8. Self-test bench

The self-test bench runs the whole macro with the sequencer (d_cosim on Icarus, behind the kit's buffers) at a TCK of 25 MHz with 2 ns edges. VCC, VDD and IREF ramp up from zero over 100 ns, so the operating point is solved with every block unpowered. With full supplies it needed ngspice's transient fallback at every corner in the first cut, because the sequencer's outputs start low and every stage then sits at its keep-alive current. TRST_N rises at 200 ns and TEST at 400 ns. Steps 1 to 9 last 10 cycles (400 ns) each, so DONE rises at 4.10 us and the run ends at 4.41 us. Both thresholds of the adc bridges sit at half the supply, because an input between two thresholds reads as unknown and Icarus counts 0 to X and X to 1 as two rising edges. With the usual 0.4 and 0.6 thresholds the steps shrank to 5 and 6 cycles at slow_cold and every flag failed.

The flag of a step is latched at the TCK edge that ends it, from a two-flop synchroniser, so the first flop samples INLO and INHI two cycles earlier, 320 ns after the step began. The bench prints, for each step, the last crossing of INLO or INHI before that sampling edge (decision_ns, from the step's start) and the time left to the edge (latch_slack_ns). It prints the same pair for step 8 (zero_decision_ns) and for step 9 (sink_decision_ns, the later of INLO rising and INHI falling as the sink pulls SNS down).

The table lists the runs with the bias loops (`signoff sim signoff/nutgbandamp.toml selftest --corner CORNER -j 1`, schematic blocks with the extracted ncore, revisions 8c651bc and 38faffe, whose circuits are the same). None printed a note of the transient fallback. With the loops a stage overshoots after its enable until its loop has taken it back (section 1), and its comparator output settles with it, so the stage decisions come later than before the loops. The slowest, 273.9 ns in stage 2 at slow_cold, leaves 45.6 ns to the sampling edge at 25 MHz, and at a slower TCK the margin grows with the step. Each run took about 15 CPU minutes.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| flags_pass | 7 | 7 | 7 | 7 |
| latest decision, noise stages | 145.6 ns | 273.9 ns | 203.8 ns | 114.8 ns |
| latest decision, gain stages | 150.5 ns | 95.5 ns | 54.8 ns | 115.2 ns |
| step 8 decision | 16.7 ns | 18.2 ns | 21.3 ns | 13.7 ns |
| step 9 decision | 40.7 ns | 54.1 ns | 62.9 ns | 27.2 ns |
| least latch slack | 169.0 ns | 45.6 ns | 115.8 ns | 204.3 ns |
| DONE | 4.096 us | 4.098 us | 4.098 us | 4.095 us |

The tables below are the earlier runs without the bias loops.

The table lists the runs with the sense sink and step 9 (`signoff sim signoff/nutgbandamp.toml selftest --corner CORNER`, schematic blocks with the extracted ncore), made while the sequencer still began with a 4-cycle step 0, which shifted every step by 160 ns and changed no decision. Neither printed a note of the transient fallback. A run at tt without step 0 gave the same flags, decisions within 0.1 ns (step 9 at 40.68 ns, 281.56 ns of slack) and DONE at 4.096 us. The sign-off runs the bench at every corner.

| figure | tt | slow_cold |
|---|---|---|
| flags_pass | 7 | 7 |
| latest decision, noise stages | 56.2 ns | 99.6 ns |
| latest decision, gain stages | 57.2 ns | 143.4 ns |
| step 8 decision | 16.7 ns | 18.2 ns |
| step 9 decision | 40.7 ns | 54.1 ns |
| step 9 latch slack | 281.6 ns | 269.6 ns |
| least latch slack | 262.3 ns | 176.1 ns |
| run time, both corners at once | 9.7 min | 10.5 min |

The step 9 decisions agree with the scratch runs of wcmp and smux alone (section 4) within 2 ns. The same run at slow_cold on the macro without the sink gave the stage decisions within 1.6 ns of these and a least latch slack of 174.5 ns. In step 7 the outputs did not move at tt, because the detector's tap lies inside the window as soon as the mux selects it. At slow_cold INLO makes its last crossing 70.6 ns into step 7 (71.9 ns without the sink).

The table lists the earlier runs at all four corners, made before steps 0, 8 and 9 and the sink were added, when DONE rose at 3.29 us (same command, schematic). None of them printed a note of the transient fallback. At slow_hot the operating point took ngspice's dynamic gmin stepping. slow_hot and fast_cold have not been run since.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| flags_pass | 7 | 7 | 7 | 7 |
| latest decision, noise stages | 56 ns | 100 ns | 65 ns | 47 ns |
| latest decision, gain stages | 57 ns | 145 ns | 76 ns | 52 ns |
| least latch slack | 262 ns | 175 ns | 244 ns | 268 ns |
| run time | 6.1 min | 6.2 min | 5.5 min | 5.8 min |

## 9. Power-down

With the bias loops each loop's sink is clamped off while its stage is off, PD included, and the loops' reference string and VBN diode turn off with PD. The table lists the power-down bench with the loops, whose Miller cap is cap_cmim 14 um square (about 0.3 pF), from the sign-off run of the .ci/run of revision 2e2725f in a fresh clone (`signoff run signoff/nutgbandamp.toml`, read from each corner's post log; schematic blocks with the extracted ncore). One corner alone is `signoff sim signoff/nutgbandamp.toml pd --corner CORNER`. At slow_hot the operating point took ngspice's dynamic gmin stepping. The gain stages' supply feed-forward is gone, which takes about 6 uA out of the power-down current. The wake-up includes each loop taking its stage back from the overshoot of its full branch current, and the row pd_wake holds it to 1.5 us. The remaining figures of this section were made before the loops.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| pd_ua, VCC current less the IREF sink | 24.5 uA | 18.9 uA | 18.8 uA | 33.9 uA |
| least replica node voltage in power-down | 0.613 V | 0.684 V | 0.512 V | 0.691 V |
| noise stage in power-down | 1.10 uA | 0.75 uA | 0.70 to 0.71 uA | 1.77 uA |
| gain stage in power-down | 0.55 uA | 0.38 uA | 0.36 uA | 0.88 uA |
| final current, noise stages | 4.11 mA | 3.88 mA | 3.98 mA | 4.21 mA |
| final current, gain stages | 6.17 mA | 5.81 mA | 5.97 mA | 6.33 mA |
| wake-up, noise stages | 671 to 713 ns | 780 to 819 ns | 913 to 921 ns | 703 to 709 ns |
| wake-up, gain stages | 742 to 745 ns | 965 to 973 ns | 929 to 933 ns | 708 to 712 ns |
| wake_ns, slowest stage | 745 ns | 973 ns | 933 ns | 712 ns |

PD turns off every branch of irefdist and its bus driver. Each branch's on node (on1 to on6 and onD, high exactly while its enable is high and PD is low) is a port of irefdist (ON1 to ON6 and OND), and the top level drives the keep-alive PMOS of each stage and of the detector replica from it. A branch that is off, through its enable or through PD, therefore leaves about 0.5 uA in its replica, and no stage sits at zero current in power-down. OND also drives the detector's fold switch, so PD high holds the detector off with its replica alive. With PD low every on node follows its enable, and the self-test and normal mode are unchanged. After the change the bias bench at tt gives the figures of section 5 (window_margin_pct 33.21 %, ic_ratio 1.015 to 1.045) and the power bench 43.77 mW, the pdc of the datasheet's tables (`signoff sim signoff/nutgbandamp.toml BENCH --corner tt --samples 0`, schematic blocks with the extracted ncore). The self-test bench at tt passes all 7 flags with the decisions of section 8 (latest 57.2 ns, step 9 at 40.7 ns, least latch slack 262.3 ns). The model bench at tt, whose block decks take irefdist with the new ports, gives the model's S21 within 0.058 dB of the chain's 16.06 dB, as in the datasheet's tables.

In power-down the reference diode still carries the 50 uA of the IREF sink, and the rest of the VCC current is drawn by blocks that no enable switches. The table lists the parts at tt from a scratch copy of the power-down bench with 0 V sources in series with the detector's cascode divider, one gain stage's supply feed-forward and two keep-alives, read 1.9 us into power-down (schematic blocks with the extracted ncore).

| part | current at tt |
|---|---|
| detector's cascode divider (8 rppd units from VCC to VSS) | 14.6 uA |
| gain stages' supply feed-forward (three rhigh resistors) | 3 x 2.07 uA |
| keep-alives (seven) | 7 x 0.53 uA |
| noise stages held by the keep-alives | 3 x 1.11 uA |
| gain stages held by the keep-alives | 3 x 1.29 uA |
| remainder (detector instances, fold and leakage) | 1.1 uA |
| VCC current less the IREF sink | 32.9 uA |

The power-down testbench (benches/pd.sp) ramps VCC, VDD and the IREF sink up from zero over 100 ns with PD already high, so the operating point is solved unpowered, as in the self-test bench. EN1 to EN6 and DEN are high throughout and CEN and SEL1 to SEL7 low, each pin driven through 50 ohm and a kit buffer. PD falls at 2 us and the run ends 3 us later. The post script reads the VCC current less the IREF sink as a time-weighted mean over 0.5 us that ends 10 ns before PD crosses half the supply at the pin, and refuses it unless both halves of that window agree within 1 %. Each stage's collector current is read from the drop across its own sense resistor against a gauge rsil unit that carries 2 mA from a supply of its own. The extracted ncore renumbers its devices, so no device current can be named, and with SEL and CEN low the sense resistor carries the collector current alone. The wake-up time is a ratio to the stage's own final current, so it does not depend on the resistor corner. The final current is the mean of the last 1 us of the run, which must be flat within 0.5 %. The wake-up time runs from PD's fall at the pin to the last moment at which the current lies outside 2 % of that final value, so an overshoot or a late dip counts.

The table lists the runs at each corner (`signoff sim signoff/nutgbandamp.toml pd --corner CORNER -j 1`, schematic blocks with the extracted ncore). None printed a note of the transient fallback.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| pd_ua, VCC current less the IREF sink | 32.9 uA | 23.2 uA | 26.4 uA | 43.2 uA |
| pd_vcc_ua, VCC current | 82.9 uA | 73.2 uA | 76.4 uA | 93.2 uA |
| noise stage in power-down | 1.11 uA | 0.75 uA | 0.69 to 0.70 uA | 1.77 uA |
| gain stage in power-down | 1.29 uA | 0.88 uA | 1.24 uA | 1.31 uA |
| least replica node voltage in power-down | 0.613 V | 0.684 V | 0.512 V | 0.691 V |
| DET in power-down | 0.0 mV | 0.0 mV | 0.0 mV | 0.0 mV |
| final current, noise stages | 4.06 mA | 4.07 mA | 3.91 mA | 4.12 to 4.13 mA |
| final current, gain stages | 6.21 to 6.27 mA | 5.58 to 5.62 mA | 5.72 to 5.75 mA | 6.24 to 6.36 mA |
| wake-up, noise stages | 416 to 418 ns | 566 to 568 ns | 493 to 495 ns | 368 to 369 ns |
| wake-up, gain stages | 418 to 419 ns | 607 to 608 ns | 493 ns | 374 to 376 ns |
| wake_ns, slowest stage | 419 ns | 608 ns | 495 ns | 376 ns |
| run time | 69 s | 92 s | 81 s | 61 s |

The sign-off holds pd_ua and wake_ns at every corner in the rows pd_current and pd_wake.

The wake-up is set by the bus driver, which PD stops by pulling the gate of the 1:8 NMOS mirror to VSS. In a scratch copy of the bench at tt with the bus nodes saved, that gate charges from the 50 uA copy of IREF and reaches 0.39 V 200 ns after PD falls. Every branch gate, held at VCC in power-down, joins the bus at once, and the bus falls from 1.15 V to 0.83 V by about 300 ns. At tt no stage carries more than 3 % of its current before 210 ns.

The keep-alives turn off as PD falls, about 200 ns before the branches conduct. In the same run the replica node of stage 1 sags from 0.61 V to 0.49 V at 175 ns, which by the diode law cuts the replica's current about a hundredfold. No run stalled, but the margin at -20 C against the self-heating stall in that interval was not explored further.

## 10. Open items

- The gain branch keeps 87 mV of source-drain voltage at slow_cold (82 mV in the worst mismatch sample), which is 4 kT/q at -20 C. A smaller base feed would lower the replica node but moves the stage's base network, which belongs to the RF chain.
- The detector's tap sets the least margin at slow_hot. Its dtap_ratio reads 1.07 at fast_cold and spreads by 6.4 to 7.6 % (one sigma), so the highest sample reads 1.21 at fast_cold. It needs a drop within 0.95 to 1.05 of V_N at every corner and a spread of at most 6.5 % (one sigma) to keep 5 % to each edge at three sigma with w = 0.35.
- The bias loops absorb a lost amplifier instance, so the self-test passes a noise stage with half of its instances and any stage with one instance lost, at every corner. An open replica is absorbed at fast_cold, a gain stage's open replica escapes 1.3 % at slow_cold, and one dead detector junction of two escapes 2.6 to 9.1 % (section 7).
- The bias bench reaches the detector's state only through a transient in one mismatch sample at slow_cold (sample 9), where a plain operating point and a DC sweep of DEN both failed (sections 5 and 7). The cause inside the detector's turn-on was not found.
- Each of the ways of entering a state has failed in some sample while some npn13G2 passed near zero current (a plain operating point, a DC sweep of DEN, a 20-step sweep of EN6, a transient enable). The 100-step sweep and the detector's transient solve every sample run so far, but a design whose replicas keep a current through every enable's edge would not depend on the bench's path.
- The IREF pin sits about 0.13 V above VSS at slow_cold, so a reference generator must sink its current down to that voltage.
- The macro draws 23 to 43 uA from VCC in power-down besides IREF, well above what the keep-alives need (about 11 uA with the stages that they hold). The detector's cascode divider (14.6 uA at tt) is on in every mode and the gain stages' supply feed-forward (6.2 uA) too. A switch on OND in the divider would remove the larger part. It was not tried, because the divider sets the detector's cascode gate and the detector's rise rows are tight.
- The bus driver restarts from zero after PD, which sets the wake-up (section 9). A slower bias loop adds to it directly.
