# Bias, detector and self-test path: design notes

## 1. Bias distribution (irefdist)

The 50 uA reference sunk from IREF flows through a cascoded PMOS diode of 20 units. Every PMOS of the distribution is the same unit (sg13_lv_pmos, 20 um by 1 um, two fingers) at 2.5 uA, which is 0.125 uA/um and places it in weak inversion. A branch ratio is therefore a unit count, as the table below shows.

| branch | pin | units | current at tt | load |
|---|---|---|---|---|
| reference diode, cascoded | IREF | 20 and 20 | 50 uA | bench sink |
| copy of IREF, cascoded from the IREF pin | internal | 20 and 20 | 50 uA | NMOS diode of the bus driver |
| bus driver | internal | NMOS 1:8 with output cascode, 160-unit PMOS diode | 400 uA | gate bus |
| cascode bias | internal | 2 | 5 uA | two stacked NMOS diodes |
| stages 1 to 3 | IB1 to IB3 | 200 each | 0.5 mA | replica node in ncore |
| stages 4 to 6 | IB4 to IB6 | 300 each | 0.75 mA | replica node in gstage |
| detector replica | IBD | 160 | 0.4 mA | replica in det |
| ladder | IBT (sink) | 40 | 0.1 mA | cascoded NMOS 1:1 into the wcmp ladder |

The branch gates add up to some 34,000 um2 of gate area, so the gate bus is not the reference diode itself. A copy of IREF is multiplied by eight in an NMOS mirror and drawn from a 160-unit PMOS diode, and every branch takes its gate from that bus. In a scratch run of irefdist alone in the first cut (tt, replica nodes held at 0.93 V), one stage branch reached 98 % of its nominal current 55 ns after its enable rose, and all branches together took 220 ns. With the bus taken straight from the reference diode the same run took 250 ns and 1.5 us.

The reference is two stacked PMOS diodes, and the copy of IREF is cascoded by a device whose gate is the IREF pin. The copy therefore sits at the same source-drain voltage as the reference at every corner, which the first cut's copy did not: there the NMOS diode stack under it left 0.13 V at slow_cold against the reference's 0.44 V, and every branch read 0.89 of nominal. The IREF pin sits two source-gate voltages below VCC, about 0.13 V at slow_cold and 0.57 V at fast_cold, and the bench's sink must comply down to that voltage. The 1:8 NMOS mirror takes its output cascode gate from two stacked diodes fed with 5 uA, so its output device sits at the drain voltage of its input diode. The 160-unit bus diode carries a 2 um by 2 um rppd between its drain and the bus, which lowers its source-drain voltage by about 0.1 V towards that of the branches.

The table lists each branch current over its nominal value from scratch runs of irefdist alone on the schematic, with the replica nodes held at the voltages that the bias bench reads (0.85 and 0.94 V at tt, 0.90 and 0.98 V at slow_cold, 0.82 and 0.93 V at slow_hot, 0.88 and 0.95 V at fast_cold).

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

## 2. Detector (det)

The detector is two separate npn13G2 Nx=1 instances at 0.1 mA each, with no DC degeneration. Their bases hang from the collector of a replica of four separate Nx=1 instances that IBD biases at 0.4 mA, so the replica sets the detector current at 0.2 mA and drives the base from a low baseband impedance. The replica's own base feed has half the resistance of the detector's (rppd 1 um by 4 um against 0.5 um by 4 um) and twice the base current, so the two drops match. A 150 fF cap_cmim decouples the replica node. The input couples from IN through a cap_cmim of 3 um by 3 um (13.5 fF).

The collector is fed from VCC through five rsil units in series (the DTAP tap) and a PMOS diode (30 um by 0.18 um). A matched PMOS folds the same current into a VSS-referenced rsil load (0.5 um by 165 um, about 2.3 kohm) with a 24 fF cap_cmim filter, so DET rises with input power. The tap carries the detector and fold currents together, 0.4 mA, which gives the stages' nominal drop V_N across five units. DTAP carries a 40 fF wire-load estimate for its run to the mux. While DEN is low, a PMOS ties the collector to DTAP so that the fold is off, and a long PMOS keeps about 0.5 uA in the replica, which holds the npn13G2 self-heating network away from its zero-current stall.

The table lists the detector's figures from scratch runs of det alone on the schematic at tt, with IBD from an ideal 0.4 mA source and IN driven by a 180 GHz tone from 50 ohm.

| figure | value | run |
|---|---|---|
| quiescent DET | 460 mV | operating point of det alone |
| detector collector, VBE | 0.572 V, 0.790 V | operating point of det alone |
| DET rise at -25 dBm available at IN | 24.2 mV | 1.5 ns transient, 0.1 ps step, averages over 1.3 to 1.5 ns |
| rise over 1.0 to 1.2 ns against 1.3 to 1.5 ns | 24.13 mV against 24.21 mV | same transient |
| DET ripple at -25 dBm | 4.2 mV peak to peak | same transient |
| slowest time constant | about 0.18 ns | decay of the settling steps in 100 ps windows of the same transient |
| input admittance at 180 GHz | 1.9 mS and about 5.6 fF | .ac of det alone |
| tap drop, 40 mismatch seeds | 65.3 mV mean, 9.2 % sigma | operating point of det alone, hbt, mos and res mismatch libraries |

Five time constants take about 0.9 ns, so the tone bench needs at least 9,000 steps of 0.1 ps before its windows. The detector costs 0.8 mA from VCC (replica 0.4 mA, detector 0.2 mA, fold 0.2 mA). The collector sits 0.22 V below the base at tt, and at slow_cold both VBE and the PMOS source-gate voltage grow, so the base-collector junction must be checked there.

## 3. Sense mux (smux)

Seven sg13_lv PMOS pass switches (4 um by 0.13 um) connect VCC1 to VCC6 and DTAP to SNS, each driven through its own inverter from SEL1 to SEL7. Every sensed rail sits within 0.1 V of VCC, so a PMOS alone conducts well, and a disabled switch sees its gate at VCC with both terminals below it. The comparator input draws no DC current, so the switch resistance adds no error. A scratch run at tt selected each input in turn and read it at SNS exactly. SNS carries a 60 fF wire-load estimate.

## 4. Window comparator (wcmp)

The ladder is 27 rsil units of the project's unit (2 um by 8 um) in series from VCC, carrying the 0.1 mA of IBT. The low threshold is taken 13 units down and the high threshold at the bottom of the ladder, the IBT pin itself. One twentieth of the 2 mA unit current through 13 and 27 units gives drops of 0.65 V_N and 1.35 V_N, so the half-width is w = 0.35 and both edges are ratios of unit counts and of branch counts in irefdist.

The value w = 0.35 is the point at which the window budget of NutGbandAmp architecture, section 4 (Mirror and window), balances, with 15 % for HBT area mismatch, 8 % for corners, 3 % for ratios, 5 % for comparator offset and 4 % left to each edge. The comparator's own offset measured below fits its 5 % share. A narrower window (w = 0.30, 14 and 26 units) leaves no margin in that budget, and a wider one still rejects a stage that has lost half of its instances up to w = 0.45 (11 and 29 units), so the ladder can be re-tapped without other changes once the corner and mismatch spreads are known.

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

## 5. Bias bench at tt

The bias testbench holds the whole macro in normal mode with CEN also high. The enables are driven high through kit buffers from the start of a 1.5 us transient, and every figure is an average over its last 200 ns. A stage current is its sense drop divided by the resistance of a separate rsil unit that carries 2 mA in the bench, and the window margin is the least distance of any sense drop or the DTAP drop from either threshold, in percent of the ladder's own V_N. The table lists the figures from `signoff sim signoff/nutgbandamp.toml bias --corner tt --samples 0` on the schematic.

| figure | value |
|---|---|
| ic_ratio_1 to ic_ratio_3 | 1.016, 1.012, 1.017 |
| ic_ratio_4 to ic_ratio_6 | 1.010, 1.007, 1.012 |
| vd_ib_1 to vd_ib_3 | 0.852 V |
| vd_ib_4 to vd_ib_6 | 0.875 V |
| vd_ib_d | 0.791 V |
| thr_lo_drop_mv, thr_hi_drop_mv | 41.95 mV, 87.13 mV |
| dtap_drop_mv | 65.10 mV |
| window_margin_pct | 33.5 % |

The same averages taken over 1.0 to 1.2 us in a scratch copy of the bench agreed to every printed digit, so the run has settled.

Three further scratch copies of the bench (schematic, tt, outputs read at 1.15 us) exercised the test path. The table lists what the comparator outputs read.

| state | INLO | INHI |
|---|---|---|
| stage 1 alone enabled, SEL1 high | high | high |
| detector alone enabled, SEL7 high | high | high |
| no stage enabled, SEL1 high | low | high |

With the 20 fixed-seed mismatch samples of the bias_window row (`signoff sim signoff/nutgbandamp.toml bias --corner tt`, schematic, with the gain stages at 2.0 mA/Nx and the enables high from the start), window_margin_pct ranged from 5.5 % (sample 10, where stage 3 ran at 1.29 and stage 6 at 1.30 of nominal) to 27.0 %. Over those samples the gain stages spread from 0.87 to 1.30 of nominal. The stage spread is set by the HBT area mismatch of the stages and of their single-instance replicas in ncore and gstage.

## 6. Open items

No corner and no layout has been run yet, and the mismatch row has been run at tt only. The following points are known from scratch runs and must be settled at the corners.

- At slow_cold (ss, 1.08 V, -20 C) a stage branch of irefdist alone (scratch run, schematic) gave 0.918, 0.900 and 0.863 of its nominal current at 0.3, 0.2 and 0.1 V of source-drain voltage. Drain-induced barrier lowering against the reference diode (0.44 V) costs about 10 %, and the ladder branch sees a different drain voltage from the stage branches, so the window tracking must be measured at that corner. Longer units or a reference diode held at the branch drain voltage would reduce it.
- The DTAP drop spreads by 9.2 % (one sigma) under the kit's HBT area mismatch because the detector has no DC degeneration and only two instances. Three sigma is 28 %, inside w = 0.35 but with less margin than the budget gives the stages.
- The comparator response at 5 mV overdrive (up to 49 ns) and the bus settling (55 ns for one stage) fit 8 TCK at 25 MHz at tt only.
