# NutGbandAmp

NutGbandAmp is a broadband G-band low-noise amplifier hard macro for 140 to 220 GHz receivers on IHP SG13G2. Six single-ended common-emitter npn13G2 stages are AC-coupled through cap_cmim and biased by their own replica mirrors. Stages 1 to 3 run at the current density of least NFmin and stages 4 to 6 at the density of peak Gmax, and stagger-tuned interstage networks set the band. A square-law detector on the output gives a DC level that rises with input power, and a DC self-test lets a production tester check every stage and the detector without sub-THz instruments.

Every block is a hand-written SPICE subcircuit on the kit's npn13G2, rppd, rsil, cap_cmim and sg13_lv MOS models. The lines and coils are lumped models with a stated Q and sit outside the blocks. The self-test sequencer is synthesisable SystemVerilog.

## 1. Block diagram

The signal path runs along the top and the test path underneath.

```
 RFIN -[in]-C-Q1-[12]-C-Q2-[23]-C-Q3-[34]-C-Q4-[45]-C-Q5-[56]-C-Q6-[out]-+- RFOUT
            |  |      |  |      |  |      |  |      |  |      |  |       |
            B1 VCC1   B2 VCC2   B3 VCC3   B4 VCC4   B5 VCC5   B6 VCC6    det -- DET
            \________ ncore ________/     \_______ gstage x3 _______/     |
 IREF -- irefdist -- IB1..IB6, IBD, IBT     VCC1..VCC6, DTAP -- smux -- wcmp -- INLO, INHI
                                            seq (TCK, TRST_N, TEST, PD) -- EN, DEN, SEL, CEN, FLAG, DONE
```

The table lists the blocks and their files.

| block | file | content |
|---|---|---|
| ncore | blocks/ncore.spice | noise stages 1 to 3 with their mirrors, sense resistors and rail decoupling |
| gstage | blocks/gstage.spice | one gain stage with its mirror, used for stages 4 to 6 |
| det | blocks/det.spice | class-AB square-law detector with a PMOS fold into a VSS-referenced load |
| irefdist | blocks/irefdist.spice | weak-inversion PMOS distribution of IREF, branches switched at the gate |
| smux | blocks/smux.spice | seven PMOS pass switches onto the sense node |
| wcmp | blocks/wcmp.spice | rsil threshold ladder and two continuous-time comparators |
| seq | rtl/seq.sv | self-test sequencer, clocked by the tester |
| top level | blocks/nutgbandamp.spice | the blocks joined by the passive models of blocks/passives.spice |

## 2. Results

The figures below come from one `signoff run signoff/nutgbandamp.toml` (the last step of `make test`) on the schematic of every block, with the lines and coils as lumped models. No block is drawn yet, so no figure is from an extracted layout, and no figure is from a model. The corners are tt (1.2 V, 27 C), slow_cold (ss, hbt wcs, 1.08 V, -20 C), slow_hot (ss, hbt wcs, 1.08 V, 85 C) and fast_cold (ff, hbt bcs, 1.32 V, -20 C). Rows not yet met are listed in `signoff/pending`.

| figure | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 180 GHz | at least 10 dB | 16.46 dB | 9.15 dB (unmet) | 0.19 dB (unmet) | 32.71 dB | sparam |
| S21 droop below the peak, 150 to 205 GHz | at most 3 dB | 2.23 dB | 2.70 dB | 4.27 dB (unmet) | 2.45 dB | sparam |
| S21 droop below the peak, 140 to 220 GHz (stretch) | at most 3 dB | 5.18 dB | 5.56 dB | 6.77 dB | 5.17 dB | sparam |
| worst S11, 150 to 205 GHz | at most -7 dB | -10.31 dB | -9.93 dB | -10.37 dB | -9.55 dB | sparam |
| least mu, 1 to 300 GHz | at least 1.05 | 1.262 | 1.255 | 1.258 | 1.270 | sparam |
| noise figure at 180 GHz, a .noise estimate | at most 10 dB at slow_hot | 9.01 dB (stretch of 8 dB unmet) | | 16.18 dB (unmet) | | noise |
| DC power | at most 50 mW at tt | 42.08 mW | | | | power |
| tone gain at 180 GHz, -35 dBm from 50 ohm | at least 10 dB at tt | 16.38 dB | | | | tone |
| detector rise at -35 dBm | at least 10 mV | 33.30 mV | 6.39 mV (unmet) | 0.65 mV (unmet) | 602.1 mV | tone |
| self-test flags passing | all 7 | 7 | 7 | 7 | 7 | selftest |
| least window margin, 20 mismatch samples | at least 0 % | 5.47 % (worst sample) | | | | bias |
| least window margin, no mismatch | at least 0 % | 33.6 % | 21.3 % | 29.2 % | 29.2 % | bias |
| ring-down after a 2 ps kick | at most -20 dB | -147.8 dB | -145.1 dB | -126.6 dB | -125.8 dB | kick |

The chain falls short at the slow corners because the stages' maximum available gain at 180 GHz drops from 26 dB in all at tt to 11.5 dB at slow_hot (density sweep, doc/design_notes.md), before the networks lose 0.8 to 2.2 dB each. The model, the logic's Icarus bench, reset test and flow, the layout of the noise core and the planted faults are not built yet.

## 3. Use

The project needs ngspice 45 with its XSPICE d_cosim module, Icarus Verilog 13, GNU make, Python 3 with numpy, scikit-rf, matplotlib and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off tool `signoff`. `signoff` runs the benches at every corner of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the work.

| command | what it does |
|---|---|
| `make` | builds the sequencer for d_cosim and runs the main job, the 180 GHz tone through the whole macro at tt |
| `make test` | builds everything from source, runs the measurement tests, then `signoff run` on each configuration in `signoff/` |

`make density` runs the current-density sweep of section 4 of the design notes. It is a design sweep and is not part of the tests. `.ci/run` installs the Python packages and calls `make test`.

## 4. Files

| folder | content |
|---|---|
| blocks/ | the SPICE subcircuits, the passive models and the top level |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts |
| nutmeas/ | measurements: S-parameters, mu, noise figure, tone gain, detector rise, ring-down |
| tests/ | pytest tests of the measurements; tests/cases holds their self-written inputs |
| density/ | the current-density sweep |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design notes, design review and design failures |
