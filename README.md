# NutGbandAmp

NutGbandAmp is a broadband G-band low-noise amplifier hard macro for 140 to 220 GHz receivers on IHP SG13G2. Six single-ended common-emitter npn13G2 stages are AC-coupled through cap_cmim and biased by their own replica mirrors, each held by a slow loop on its own sense drop. Stages 1 to 3 run at the current density of least NFmin and stages 4 to 6 at the density of peak Gmax, and stagger-tuned interstage networks set the band. A square-law detector on the last collector gives a DC level that rises with input power, and a DC self-test lets a production tester check every stage and the detector without sub-THz instruments.

Every block is a hand-written SPICE subcircuit on the kit's npn13G2, rppd, rsil, rhigh, cap_cmim and sg13_lv MOS models. The noise core (ncore, stages 1 to 3 with their mirrors) is drawn by a Magic Tcl script from the kit's device cells, and its extracted netlist (capacitance only) replaces its schematic in every bench of the macro. The lines and coils are lumped models with a stated Q and sit outside the blocks. The self-test sequencer is synthesisable SystemVerilog and goes through the kit's stock OpenROAD flow. A real-number SystemVerilog model of the macro takes its parameters from runs of each block alone at the corner and is held against the transistors on S21 at 180 GHz. The datasheet is doc/datasheet.rst.

## 1. Block diagram

The signal path runs along the top and the test path underneath.

```
 RFIN -[in]-C-Q1-[12]-C-Q2-[23]-C-Q3-[34]-C-Q4-[45]-C-Q5-[56]-C-Q6-+-[out]- RFOUT
            |  |      |  |      |  |      |  |      |  |      |  |  |
            B1 VCC1   B2 VCC2   B3 VCC3   B4 VCC4   B5 VCC5   B6 VCC6 det -- DET
            \________ ncore ________/     \_______ gstage x3 _______/ |
 IREF -- irefdist -- IB1..IB6, IBD, IBT     VCC1..VCC6, DTAP -- smux -- wcmp -- INLO, INHI
          REF, VBN -- bloop x6 (VCCk against REF, sinks from IBk)
                                            seq (TCK, TRST_N, TEST, PD) -- EN, DEN, SEL, CEN, FLAG, DONE
```

The table lists the blocks and their files.

| block | file | content |
|---|---|---|
| ncore | blocks/ncore.spice, layout/ncore.tcl | noise stages 1 to 3 with their mirrors, sense resistors and rail decoupling, drawn and extracted |
| gstage | blocks/gstage.spice | one gain stage with its mirror, used for stages 4 to 6 |
| det | blocks/det.spice | class-AB square-law detector on the last collector, folding only its current above a matched replica into a VSS-referenced load |
| irefdist | blocks/irefdist.spice | weak-inversion PMOS distribution of IREF, branches switched at the gate, the bias loops' reference string |
| bloop | blocks/bloop.spice | bias loop of one stage, holding its sense drop at the reference by sinking part of its replica's branch current |
| smux | blocks/smux.spice | seven PMOS pass switches onto the sense node |
| wcmp | blocks/wcmp.spice | rsil threshold ladder and two continuous-time comparators |
| seq | rtl/seq.sv | self-test sequencer, clocked by the tester |
| top level | blocks/nutgbandamp.spice | the blocks joined by the passive models of blocks/passives.spice |
| model | model/nutgbandamp_model.sv, model/teststate.sv | real-number model: the chain as two-ports at 180 GHz, the detector and the self-test states |

## 2. Results

The figures below come from one `signoff run signoff/nutgbandamp.toml`, the last step of `make test` in a fresh clone of revision 349da2e, read from its bench logs, with other design runs beside it on the same 8 cores. The self-test at slow_hot comes from `signoff sim signoff/nutgbandamp.toml selftest --corner slow_hot` of revision 38faffe, whose circuits are the same. The 20-sample mismatch rows hold the least window margin to at least 9.7 % at tt in that run (one sample's detector tap), and 23.3 %, 24.5 % and 22.6 % at slow_cold, slow_hot and fast_cold in separate 20-sample runs of revision d619d33, whose loop has the same operating point. The power-down rows are in the bias notes, section 9. The bias bench of later revisions reads the detector's tap with every stage running (design failures, section 9), which leaves the stages' figures as they are. Every transistor bench simulates the extracted netlist of ncore (capacitance only) with every other block as its schematic and the lines and coils as lumped models, so those figures are from the extracted core and the schematics together. The model's figures come from the real-number model with parameters from block runs at the same corner, the logic's from the RTL in Icarus and from the routed sequencer. The corners are tt (1.2 V, 27 C), slow_cold (ss, wcs, 1.08 V, -20 C), slow_hot (ss, wcs, 1.08 V, 85 C) and fast_cold (ff, bcs, 1.32 V, -20 C). Rows not yet met are listed in `signoff/pending`. The table lists the transistor figures.

| figure | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 180 GHz | at least 10 dB | 16.30 dB | 10.08 dB | 0.37 dB (unmet) | 32.06 dB | sparam |
| S21 droop below the peak, 150 to 205 GHz | at most 3 dB | 2.30 dB | 2.91 dB | 2.77 dB | 2.44 dB | sparam |
| S21 droop below the peak, 140 to 220 GHz (stretch) | at most 3 dB | 5.38 dB | 6.04 dB | 5.45 dB | 5.35 dB | sparam |
| worst S11, 150 to 205 GHz | at most -7 dB | -10.90 dB | -10.76 dB | -9.67 dB | -11.32 dB | sparam |
| least mu, 1 to 300 GHz | at least 1.05 | 1.140 | 1.136 | 1.137 | 1.144 | sparam |
| noise figure at 180 GHz, a .noise estimate | at most 10 dB at slow_hot | 9.45 dB (stretch of 8 dB unmet) | | 15.78 dB (unmet) | | noise |
| DC power | at most 50 mW at tt | 45.09 mW | | | | power |
| tone gain at 180 GHz, -35 dBm from 50 ohm | at least 10 dB at tt | 15.84 dB | | | | tone |
| detector rise at -35 dBm | at least 10 mV | 97.1 mV | 23.4 mV | 2.73 mV (unmet) | 819.4 mV | tone |
| self-test flags passing | all 7 | 7 | 7 | 7 | 7 | selftest |
| least window margin, no mismatch | at least 0 % | 34.7 % | 31.7 % | 33.7 % | 33.8 % | bias |
| stage currents over nominal, no mismatch | 0.9 to 1.1 | 1.027 to 1.028 | 0.969 to 0.970 | 0.995 to 0.996 | 1.054 to 1.055 | bias |
| bias loop settling after an enable | at most 500 ns | 266 ns | 447 ns | 308 ns | 253 ns | loop |
| ring-down after a 2 ps kick | at most -20 dB | -145.2 dB | -146.3 dB | -134.0 dB | -153.9 dB | kick |

The table lists the model's figures beside the whole chain's from the same run of the model bench, and the logic's figures.

| figure | limit | tt | slow_cold | slow_hot | fast_cold | source |
|---|---|---|---|---|---|---|
| model S21 at 180 GHz against the chain's | within 1.5 dB | 0.055 dB | | | | model and extracted core, `signoff sim signoff/nutgbandamp.toml model --corner tt` of revision 8c651bc |
| S21 at 180 GHz, model | at least 10 dB at tt, slow_cold, fast_cold | 16.35 dB | | | | model |
| NF at 180 GHz, model | | 9.43 dB | | | | model |
| detector rise at -35 dBm, model | | 110.0 mV | | | | model |
| sequencer bench failures (73 cases, four corners' comparator figures) | 0 | 0 | | | | RTL around the model |
| stuck-decision bench failures (project row) | 0 | 0 | | | | RTL around the model |
| unknown outputs after reset | 0 | 0 | | | | RTL |
| routing and DRC violations | 0 | 0 | | | | routed sequencer |
| worst slack, slow and fast corners with 5 % derate | at least 0 ns | 0.268 ns | | | | routed sequencer, flow of revision 7c95f05 (the sequencer is unchanged since) |

Every stage's current is held by its bias loop against a reference drop of the same rsil units, so the stage ratios sit at the reference string's own irefdist ratio (0.97 to 1.06 of nominal) at every locked corner. The window margins are read through the comparator's own trip points in each self-test state, and the mismatch rows hold at every corner (the locked row at tt, the project's own rows at the other three). The same rows on the bias, loop and self-test benches hold at seven crossings of the resistor, capacitor and bipolar corners with supply and temperature in `signoff run signoff/crossed.toml`, which `make test` runs as well (seven flags, stage currents of 0.99 to 1.07 of nominal, at least 31.5 % of window margin and loop settling within 383 ns at every crossing, revision 349da2e). The drawn core passes its own sign-off, `signoff run signoff/ncore.toml`: zero DRC errors, an LVS match, its stage current within 0.977 to 1.068 of nominal at the four corners with ncore fed from irefdist under its loops and each collector loaded by its networks, and the planted layout fault caught by LVS. The four planted faults of the macro are run by the same run's faults check, and each is read from its own run by `signoff/standin.py`: a gain replica's emitter wired past its degeneration (bias_corners), the gain stage's coupling cap drawn 2 um square instead of 20 um, once against the chain's S21 (s21_180) and once against the model's own (model_s21_180), and each flag latched from INLO alone (seq_bench). Three are caught in the .ci/run of revision 9099a57 in a fresh clone. The model's own row does not catch the cap: with it the model bench stops at tt, because its tone lasts 2.7 of the faulted chain's time constants where the bench needs 3, and a row that cannot be measured is an error and not a catch, so that fault is listed in `signoff/pending` as a miss.

S21 and the noise figure at 180 GHz at slow_hot are out of reach of six common-emitter stages of this kit and marked so in the specification's limits on three recorded attempts (design failures, section 5): with lossless networks six unilateralised stages hold 15.13 dB at 180 GHz and 6.46 dB at 205 GHz there, which the droop row caps at 9.46 dB (design notes, sections 1 and 6, from `make density`). The detector's rise at slow_hot follows from the same gain: the last collector swings about 6.4 mV there, and with the kit's 10 % area spread of every npn13G2 instance a 10 mV rise carries about 116 mV of no-input spread even on the best junction (design notes, section 6), with four recorded attempts in the design failures, section 6 (best 7.90 mV from the tone bench at slow_hot, schematic, not kept). It stays open until the networks are re-centred on realistic passive models. The figures of this revision rest on the schematic gain stage, the interleaved ncore without its runs, and coils and lines whose 180 GHz loss holds down to DC. With the passive models from geometry and today's networks, mu falls to 1.013 at 1 GHz (`signoff sim signoff/nutgbandamp.toml sparam` of revision 48132db, extracted ncore). With both stages drawn and extracted, their runs and those models, the networks searched again give 4.94 dB of S21 at 180 GHz at slow_cold (the same bench of revision 2f6111e), and the drawn stages' MAG caps it near 7 dB under the droop row (cascade model, design failures, section 10), so the redesign on those models is still open.

The datasheet, doc/datasheet.rst, gives the pins, the self-test procedure, the characteristics at every corner, the model and the layout.

## 3. Use

The project needs ngspice 45 with its XSPICE d_cosim module, Icarus Verilog 13, Magic and KLayout (for the layout of ncore), GNU make, Yosys and OpenROAD with the stock OpenROAD-flow-scripts in `$FLOW_HOME` (for the sequencer), Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off tool `signoff`. `signoff` runs the benches at every corner of the specification, checks the drawn core's DRC and LVS, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. signoff 1.6c reads each out_of_reach entry of a limits file as the path of a record file, while the specification's locked entries are sentences, so its spec check stops at nf_180 and its faults check then refuses every fault. Both stand in `signoff/pending` as rows whose reason starts with 'tool:', and `signoff/standin.py`, which `make signoff` runs after it, holds every row that signoff left unjudged to its limits from the same run's values table and requires each planted fault to fail its row in the fault's own run.

The table lists the make targets.

| command | what it does |
|---|---|
| `make` | builds the sequencer for d_cosim and runs the main job, the 180 GHz tone through the whole macro at tt (about 5 minutes) |
| `make test` | builds everything from source (the sequencer and the ncore layout), runs the measurement tests, then `signoff run` on each configuration in `signoff/` and `signoff/standin.py` on the macro's run |
| `make layout` | draws ncore from layout/ncore.tcl into build/layout/ncore.gds |
| `make density` | the current-density sweep and the stage-by-stage cascade of the design notes, section 1, and the detector junction sweep of section 6 |
| `make networks` | the network search of the design notes, section 3 |
| `make crossed` | every bench once at each crossed corner of crossed/crossed.toml (make -j runs them side by side), recorded in the design notes, section 7 |
| `make seq_flow` | the stock OpenROAD flow of the sequencer into build/seq_flow, as the seq_flow bench runs it |
| `make datasheet` | the datasheet's plots, its tables from the last `signoff run` and the Touchstone file of each corner in build/datasheet (run without -j, about 17 minutes) |

The last five are design runs outside the tests. `.ci/run` installs the Python packages and calls `make test`.

## 4. Files

The table lists the folders.

| folder | content |
|---|---|
| blocks/ | the SPICE subcircuits, the passive models and the top level |
| layout/ | the Magic Tcl script of ncore and its KLayout helpers |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model of the macro |
| tb/ | the sequencer's Icarus testbenches around the model and its reset test |
| flow/ | the OpenROAD flow settings and script of the sequencer |
| benches/ | ngspice decks and their post scripts, and the model bench with its block decks |
| nutmeas/ | measurements: S-parameters, mu, noise parameters, noise figure, tone gain, detector rise, ring-down |
| tests/ | pytest tests of the measurements; tests/cases holds their self-written inputs, tests/faults the planted faults |
| density/ | the current-density sweep and the network tool |
| datasheet/ | generators of the datasheet's tables, plots and Touchstone files |
| crossed/ | the crossed-corner configuration |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| doc/ | datasheet with its plots, design notes, bias, logic and layout notes, design review, design failures and the layout picture |
