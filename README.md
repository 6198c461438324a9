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

RESULTS_TABLE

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
