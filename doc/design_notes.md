# RF chain: design notes

The RF chain is six single-ended common-emitter npn13G2 stages between 50 ohm ports. Stages 1 to 3 (ncore) run at 4.0 mA and stages 4 to 6 (gstage, used three times) at 6.0 mA. Each stage is AC-coupled at its base through a cap_cmim, fed from its own replica mirror through one rppd unit, and draws its collector current through an rsil sense resistor into a decoupled local rail. Stagger-tuned lumped networks from blocks/passives.spice join the stages in the top level (blocks/nutgbandamp.spice), and the square-law detector hangs on the last collector. Every figure below comes from ngspice on the kit's models, schematic; none is from an extracted layout or from the model.


## 1. Current-density sweep

The sweep biases one stage of each geometry, four separate npn13G2 instances of Nx = 2 (the noise stage) and three of Nx = 1 (the gain stage), with its emitter return of 0.5 ohm and 0.7 pH. It holds VCE at VDD - 70 mV, sets the collector current from 0.04 to 3.5 mA per emitter stripe (Nx) from an ideal source, and runs `op` and then `sp lin 12 150e9 205e9 1` at each point, which writes Y and the noise correlation matrix Cy of the two-port in one run. nutmeas.noisecorr turns Y and Cy into Fmin, Rn, Yopt and the least noise measure M_min, the positive eigenvalue of -(Y + Y^H)^-1 Cy / 2kT0 (Haus and Adler), with ngspice's own Boltzmann constant and F referred to 290 K. Gmax is (2U - 1) + 2 sqrt(U(U - 1)) from Mason's U (Broadband Sub-THz Low Noise Amplifier Design in Silicon, Chapter 2, Section 2.3.5), and the available gain is MAG where K > 1 and MSG otherwise.

`make density` runs the sweep at tt, at tt and 85 C and at the three other corners, writes build/density/density.csv and build/density/summary.md, and prints the tables below. It is a design sweep outside CI. Every figure in this section comes from that command on the kit's models, schematic, and J is in mA per stripe (one stripe is 0.07 um by 0.9 um, so 1 mA/Nx is 15.9 mA/um2).

The first table gives the density choice at 180 GHz.

| corner | geometry | J at least NFmin | least NFmin | highest J within 0.3 dB of it | J at peak Gmax | peak Gmax | MAG at that J |
|---|---|---|---|---|---|---|---|
| tt | noise, 4 x Nx = 2 | 0.2 | 3.71 dB | 0.55 | 2.6 | 12.67 dB | 5.70 dB |
| tt | gain, 3 x Nx = 1 | 0.2 | 3.74 dB | 0.65 | 2.6 | 12.68 dB | 5.93 dB |
| tt, 85 C | noise | 0.04 | 4.41 dB | 0.55 | 2.2 | 11.52 dB | 4.81 dB |
| tt, 85 C | gain | 0.2 | 4.46 dB | 0.65 | 2.2 | 11.50 dB | 4.97 dB |
| slow_cold | noise | 0.2 | 3.68 dB | 0.55 | 2.2 | 10.83 dB | 4.31 dB |
| slow_cold | gain | 0.2 | 3.73 dB | 0.55 | 2.2 | 10.77 dB | 4.42 dB |
| slow_hot | noise | 0.2 | 5.14 dB | 0.55 | 1.9 | 8.30 dB | 2.65 dB |
| slow_hot | gain | 0.25 | 5.22 dB | 0.55 | 1.9 | 8.16 dB | 2.65 dB |
| fast_cold | noise | 0.2 | 2.53 dB | 0.65 | 2.6 | 16.37 dB | 9.11 dB |
| fast_cold | gain | 0.2 | 2.53 dB | 0.75 | 2.6 | 16.46 dB | 9.79 dB |

NFmin is flat at low density, and U falls below 1 at 0.1 mA/Nx and under at tt and at 0.25 mA/Nx and under at slow_hot. The noise stages therefore run at 0.5 mA/Nx, the top of the flat floor, and the gain stages at 2.0 mA/Nx, between the slow_hot and the tt peak of Gmax.

The second table gives the reach of each stage at its own density. 1 + M_min is given in dB, so that it compares with a noise figure.

| corner | stage | MAG or MSG, 150 / 180 / 205 GHz | U (dB) | K | 1 + M_min (dB) | NFmin at 180 GHz |
|---|---|---|---|---|---|---|
| tt | noise | 6.1 / 4.0 / 2.8 dB | 7.0 / 5.2 / 3.8 | 1.10 / 1.29 / 1.43 | 4.8 / 6.0 / 7.2 | 3.90 dB |
| tt | gain | 7.9 / 5.9 / 4.6 dB | 8.9 / 7.1 / 5.7 | 1.18 / 1.39 / 1.56 | 5.3 / 6.4 / 7.4 | 5.12 dB |
| tt | six stages | 41.8 / 29.7 / 22.2 dB | | | | |
| slow_cold | noise | 4.6 / 2.9 / 1.7 dB | 5.7 / 3.8 / 2.5 | 1.24 / 1.45 / 1.60 | 5.2 / 6.8 / 8.6 | 3.91 dB |
| slow_cold | gain | 6.2 / 4.4 / 3.2 dB | 7.3 / 5.4 / 4.1 | 1.30 / 1.53 / 1.71 | 5.7 / 7.1 / 8.3 | 5.23 dB |
| slow_cold | six stages | 32.5 / 21.8 / 14.8 dB | | | | |
| slow_hot | noise | 2.8 / 1.2 / 0.1 dB | 3.6 / 1.7 / 0.2 | 1.47 / 1.71 / 1.89 | 8.0 / 11.3 / 20.3 | 5.36 dB |
| slow_hot | gain | 4.4 / 2.7 / 1.5 dB | 5.3 / 3.4 / 1.9 | 1.66 / 1.96 / 2.20 | 8.0 / 10.1 / 12.6 | 6.85 dB |
| slow_hot | six stages | 21.4 / 11.5 / 4.9 dB | | | | |
| fast_cold | noise | 9.2 / 8.5 / 6.1 dB (MSG at 150 and 180 GHz) | 10.3 / 8.6 / 7.3 | 0.82 / 0.97 / 1.08 | 2.9 / 3.6 / 4.2 | 2.68 dB |
| fast_cold | gain | 11.9 / 9.9 / 8.0 dB (MSG at 150 GHz) | 12.2 / 10.5 / 9.3 | 0.87 / 1.03 / 1.16 | 3.5 / 4.2 / 4.8 | 3.61 dB |
| fast_cold | six stages | 63.3 / 55.2 / 42.5 dB | | | | |

These figures agree with the budget table of NutGbandAmp architecture, section 5, within 0.1 dB (the six-stage sum at slow_hot and 180 GHz is 11.5 dB here against 11.6 dB there).

The third table gives M_min against density at slow_hot and 180 GHz. Below 0.35 mA/Nx neither geometry has gain to offer, so no M_min exists there.

| J (mA/Nx) | noise stage 1 + M_min | noise stage NFmin | noise stage MAG | gain stage 1 + M_min | gain stage NFmin | gain stage MAG |
|---|---|---|---|---|---|---|
| 0.35 | 14.36 dB | 5.21 dB | 0.51 dB | 15.92 dB | 5.26 dB | 0.35 dB |
| 0.5 | 11.28 dB | 5.36 dB | 1.19 dB | 11.69 dB | 5.39 dB | 1.07 dB |
| 0.75 | 10.06 dB | 5.64 dB | 1.83 dB | 10.21 dB | 5.65 dB | 1.76 dB |
| 0.9 | 9.83 dB | 5.80 dB | 2.07 dB | 9.92 dB | 5.80 dB | 2.02 dB |
| 1.1 | 9.71 dB | 6.01 dB | 2.30 dB | 9.76 dB | 6.01 dB | 2.27 dB |
| 1.2 | 9.70 dB | 6.11 dB | 2.39 dB | 9.73 dB | 6.10 dB | 2.36 dB |
| 1.4 | 9.73 dB | 6.31 dB | 2.51 dB | 9.75 dB | 6.30 dB | 2.50 dB |
| 2.0 | 10.13 dB | 6.87 dB | 2.65 dB | 10.11 dB | 6.85 dB | 2.66 dB |
| 3.0 | 11.73 dB | 7.82 dB | 2.14 dB | 11.67 dB | 7.79 dB | 2.16 dB |

M_min is least near 1.1 to 1.2 mA/Nx in both geometries, more than twice the noise stages' density. At 0.5 mA/Nx a noise stage holds only 1.2 dB of MAG, so it cannot mask the noise of the stages behind it.

The fourth table is the stage-by-stage cascade at slow_hot and 180 GHz. It gives every stage its NFmin and its MAG at once, which no network can do, and takes every network as lossless.

| block | gain | F | gain so far | NF so far |
|---|---|---|---|---|
| stage 1 (noise) | 1.19 dB | 5.36 dB | 1.19 dB | 5.36 dB |
| stage 2 (noise) | 1.19 dB | 5.36 dB | 2.38 dB | 7.23 dB |
| stage 3 (noise) | 1.19 dB | 5.36 dB | 3.57 dB | 8.26 dB |
| stage 4 (gain) | 2.66 dB | 6.85 dB | 6.23 dB | 9.23 dB |
| stage 5 (gain) | 2.66 dB | 6.85 dB | 8.89 dB | 9.68 dB |
| stage 6 (gain) | 2.66 dB | 6.85 dB | 11.55 dB | 9.91 dB |

The fifth table repeats the cascade with each network's own dissipation at slow_hot and 180 GHz, taken from the network tool's cascade of the kept values (section 3) and counted at 85 C. It still gives every stage its NFmin and MAG at once.

| block | gain | F | gain so far | NF so far |
|---|---|---|---|---|
| input network | -0.79 dB | 0.96 dB | -0.79 dB | 0.96 dB |
| stage 1 (noise) | 1.19 dB | 5.36 dB | 0.40 dB | 6.20 dB |
| network 1 to 2 | -0.75 dB | 0.91 dB | -0.35 dB | 6.42 dB |
| stage 2 (noise) | 1.19 dB | 5.36 dB | 0.84 dB | 8.47 dB |
| network 2 to 3 | -0.82 dB | 0.99 dB | 0.02 dB | 8.60 dB |
| stage 3 (noise) | 1.19 dB | 5.36 dB | 1.21 dB | 9.85 dB |
| network 3 to 4 | -0.84 dB | 1.02 dB | 0.37 dB | 9.94 dB |
| stage 4 (gain) | 2.66 dB | 6.85 dB | 3.03 dB | 11.27 dB |
| network 4 to 5 | -1.85 dB | 2.19 dB | 1.18 dB | 11.37 dB |
| stage 5 (gain) | 2.66 dB | 6.85 dB | 3.84 dB | 12.21 dB |
| network 5 to 6 | -0.78 dB | 0.94 dB | 3.06 dB | 12.24 dB |
| stage 6 (gain) | 2.66 dB | 6.85 dB | 5.72 dB | 12.70 dB |
| output network | -0.96 dB | 1.16 dB | 4.76 dB | 12.72 dB |

With the networks' real loss no network can bring S21 at slow_hot above 4.8 dB or NF below 12.7 dB at 180 GHz. The whole chain falls further short (-0.5 dB and 15.9 dB) because the stages are matched for a flat band, not for their NFmin and MAG at 180 GHz.

## 2. Stage sizing

The table lists the parts of one stage of each kind.

| part | noise stage (ncore) | gain stage (gstage) | reason |
|---|---|---|---|
| amplifier | 4 x npn13G2 Nx = 2, 4.0 mA | 3 x npn13G2 Nx = 1, 6.0 mA | densities of section 1 |
| replica | 4 x npn13G2 Nx = 1, 0.125 mA each | 3 x npn13G2 Nx = 1, 0.25 mA each | separate instances interleaved with the stage's, current ratio 8, density 1/4 and 1/8 of the stage's |
| base feed R_B | 1 rppd, 0.5 um x 2 um, 1.16 kohm | the same | D = I_C R_B / beta, 14 mV (noise) and 21 mV (gain) by hand at a beta of 330 |
| replica feed 8 R_B | 8 rppd units in series, 9.25 kohm | the same | same drop as the stage's base feed |
| replica emitter, each instance | rhigh 16 um x 0.9 um (86 ohm) and rsil 0.5 um x 21.3 um (310 ohm) | rhigh 10 um x 0.7 um (112 ohm) and rsil 0.5 um x 27.8 um (400 ohm) | rhigh follows R_E, rsil carries the Vt ln m share |
| supply feed-forward | none | rhigh 0.5 um x 80 um (240 kohm) from VCC to the replica base node | see below |
| sense resistor | 2 rsil units in parallel, 16.1 ohm | 3 rsil units in parallel, 10.7 ohm | 2 mA per unit, V_N = 64.4 mV |
| rail decoupling | cap_cmim, 30 um x 30 um, 1.36 pF | the same | 0.65 ohm at 180 GHz, by hand |
| coupling cap | cap_cmim, 120, 603 and 349 fF | cap_cmim, 621 fF | section 3 |
| keep-alive | sg13_lv_pmos, 0.15 um x 10 um, gate on EN | the same | about 0.5 uA, see below |
| wire loads | C of 3 fF on the base and collector nodes | the same | estimates until the block is drawn |

The rsil unit of the sense resistors is 2 um x 8 um (32.2 ohm at tt). Resistances in the table are at tt.

Each replica is built from separate Nx = 1 instances, which the layout interleaves common-centroid with the stage's own instances. The kit varies the area of every instance by 10 % (one sigma), and with N_S stage and N_R replica instances the stage current spreads by about 10 % sqrt(1/N_S + 1/N_R), less what the matched base drop suppresses. Four replica instances in a noise stage and three in a gain stage give 7.1 % and 8.2 % before suppression. A fifth and a fourth would cut that by 0.4 and 0.6 points at the cost of a lower density still, so the counts stop at the stage's own.

The mirror takes 12.5 % of its stage's current. At the stage's density that needs half an Nx = 1 instance in a noise stage and 3/8 of one in a gain stage, so the replica runs at 1/m of the stage's density, m = 4 (noise) and 8 (gain). Its junction then sits Vt ln m below the stage's, and its own emitter resistance R_E (28.5 ohm at Nx = 1) carries 1/m of the stage instance's current. Each replica emitter therefore carries two resistors in series. The rhigh part stands for (m - 1) R_E, because rhigh moves with R_E over the kit's corners far more closely than rsil does. Against tt, R_E moves by +36 %, +18 % and -22 % at slow_cold, slow_hot and fast_cold, rhigh by +36 %, +7 % and -14 %, and rsil by -3 %, +33 % and -25 %. The rsil part carries the Vt ln m share, because its temperature coefficient of 3100 ppm/K is close to PTAT.

The split was set on a scratch deck of one stage with an ideal branch current and its collector at VCC - 0.1 V (schematic), which found the replica emitter resistance that gives the nominal current at each corner and fitted rhigh and rsil to it. The noise stage carries exactly (m - 1) R_E = 86 ohm of rhigh, with its rsil set at tt. The gain stage's fit puts 112 ohm in rhigh against (m - 1) R_E = 200 ohm, because at 2 mA/Nx each stage instance heats by about 20 K (the model card's thermal resistance times 2 mW) and takes back part of its own ohmic drop, and that part does not follow R_E. With 200 ohm of rhigh the gain stage read 1.05 of its tt current at slow_cold, 0.90 at slow_hot and 1.10 at fast_cold in that deck.

The gain stage's current also rises with its collector voltage, through self-heating, while the diode-connected replica sees no supply. Before the feed-forward, the bias bench read the gain stages at 0.90 of their tt current at slow_cold and 1.11 at fast_cold, and those corners differ most in supply. A rhigh of 240 kohm from VCC into the replica base node injects about 1.2 uA at tt, which lowers the drop across the 9.25 kohm replica feed as VCC rises, and holds the gain stages within 0.93 to 1.06 of nominal.

The table lists each stage's current over nominal and each branch's drain voltage from the bias bench (`signoff sim signoff/nutgbandamp.toml bias --corner CORNER --samples 0`, schematic, each stage read in its own self-test state).

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| stages 1 to 3, current over nominal | 1.014 to 1.015 | 1.016 to 1.018 | 0.977 to 0.978 | 1.028 to 1.030 |
| stages 4 to 6, current over nominal | 1.034 to 1.045 | 0.930 to 0.937 | 0.954 to 0.958 | 1.040 to 1.060 |
| vd_ib_1 to vd_ib_3 | 0.852 V | 0.904 V | 0.825 V | 0.876 V |
| vd_ib_4 to vd_ib_6 | 0.943 V | 0.993 V | 0.941 V | 0.942 V |

At slow_cold the gain branch's drain sits 87 mV below VCC, so the stack of VBE(replica), I R_E, the matched base drop and the branch PMOS's saturation voltage (4 kT/q, 87 mV at -20 C in weak inversion) just fits under 1.08 V. The noise branch keeps 176 mV.

The enable is handled at the replica node. irefdist turns a branch off at its gate, so a disabled stage would sit at zero current, where the npn13G2 self-heating network stalls the simulator. A long PMOS from VCC to the replica node, with its gate on EN, therefore feeds about 0.5 uA while EN is low and is off while EN is high. An operating point of the whole macro with stage 1 alone enabled (scratch copy of the bias bench, schematic, tt) gives 1.1 uA in each disabled noise stage and 1.3 uA in each disabled gain stage. No switch sits in the branch or in the signal path.

With the 20 fixed-seed mismatch samples at each corner (`signoff sim signoff/nutgbandamp.toml bias --corner CORNER`, schematic, HBT, MOS and resistor mismatch), the stages ran from 0.85 to 1.21 of nominal, and one sigma of a stage's current was 3.4 to 6.1 %. The instance counts alone predict 7.1 % (noise) and 8.2 % (gain), so the matched base drop and the replica's degeneration suppress the area mismatch by a factor of about 1.5. The first cut's single-instance replicas spread the gain stages from 0.87 to 1.30 at tt. The window margin over those samples is given in the bias notes, section 5.

A transient of the whole macro at tt in the first cut (scratch copy of the power deck, schematic) put the collectors at 1.10 to 1.12 V in the noise stages and at 1.04 to 1.12 V in the gain stages, against bases at 0.846 and 0.923 V. The coil models keep their Q-12 series resistance at DC, so most of a collector's current returns through its series line and the next stage's base-side coil. Stage 5's collector sits lowest, because the base-side coil after it is 264 pH.

## 3. Interstage networks

Every network is a shunt coil at the collector to that stage's local rail, a series line, a shunt coil at the next stage's B pin and the coupling cap inside the next block. The base-side coil returns to the previous stage's rail rather than to VSS, because the series line carries the collector's DC to it. The input network is a shunt coil at RFIN, a short line, a shunt coil to VSS and the first coupling cap. The output network is a shunt coil at C6, a short line, a cap_cmim in the top level and a shunt coil from RFOUT to VSS. The detector hangs on C6 (section 4). The coils at RFIN and RFOUT give both ports a resistive path below the band, so mu stays above 1 down to 1 GHz.

The models state their loss at 180 GHz. A line is a pi section (C/2, L, C/2) with series resistance for Q 15. A coil is an L with series resistance for Q 12 and 1 fF to VSS at each end. Each coupling cap is fed through a resistance that gives it Q 10, because the kit's cap_cmim holds only 55 milliohm. The coil's shunt capacitance does not grow with L, so a large coil would resonate above the band in the model but not in silicon. The search therefore holds every coil at or below 300 pH (self-resonance near 290 GHz in the model), and three coils ended at 303 to 314 pH.

### 3.1 Network tool

density/chain.py holds the element values of all seven networks. It runs one two-port `sp` analysis with noise on each stage inside the whole bias environment (ncore, three gstage, irefdist and det, with each coupling cap swapped for a 300 um cap so that the cap can be sized in the cascade), and one on the detector's input, at the four corners from 5 to 300 GHz in 5 GHz steps. It then cascades chain matrices and noise correlation matrices of the stages and of the passive models, including each local rail's decoupling cap and sense resistor, because the small base-side coils return through them. The cascade gives S21, droop, S11, mu, NF at 180 GHz, the dissipation of each network between its real neighbours, mu of each stage between its own input and output networks, and the detector's swing at C6 for a -35 dBm tone. Against the sparam bench on the schematic it lies within 0.15 dB from 20 to 250 GHz at tt, and within 0.2 dB of S21(180) at every corner.

`make density` evaluates the values in the netlists and writes build/chain/summary.md and the networks' loss at slow_hot, which the density sweep then uses for its lossy cascade. `make networks` searches the values (Powell from the values in the netlists) and writes its result to build/chain/values.json; `python3 density/chain.py --search --apply` writes them back into blocks/nutgbandamp.spice and the XCc lines. Both targets stay outside CI. The search minimises a cost over all four corners: droop over 2.4 dB below the peak of the whole sweep, S11 over -9.5 dB, mu under 1.17, a stage with its networks under mu = 1.08 at fast_cold, a network losing more than 0.8 dB at 205 GHz or the input network more than 0.5 dB at 180 GHz, and S21(180) under 12.5 dB at tt, slow_cold and fast_cold, while it rewards S21(180) at slow_hot and a low NF at tt. The kept values come from two such searches in a row, run through the tool's own cost: the first from the first cut's values with the default weights, the second from its result with every coil held at 300 pH or less and a weight of 300 on each stage's own stability (`--weights '{"stage": 300}'`).

### 3.2 Values

The table lists the element values in blocks/nutgbandamp.spice and in the XCc lines of ncore and gstage. The gain stages share one gstage cell, so their coupling caps are one value.

| network | collector or port coil | series line L, Z0 | base-side coil | coupling cap |
|---|---|---|---|---|
| input | 300.2 pH (RFIN to VSS) | 1.0 pH, 100 ohm | 20.3 pH (to VSS) | 120 fF (XCc1) |
| 1 to 2 | 306.3 pH | 15.0 pH, 100 ohm | 19.2 pH | 603 fF (XCc2) |
| 2 to 3 | 128.8 pH | 19.7 pH, 34 ohm | 38.7 pH | 349 fF (XCc3) |
| 3 to 4 | 65.1 pH | 26.0 pH, 36 ohm | 305.9 pH | 621 fF (XCc) |
| 4 to 5 | 303.1 pH | 13.4 pH, 34 ohm | 11.5 pH | 621 fF (XCc) |
| 5 to 6 | 314.4 pH | 41.5 pH, 88 ohm | 302.7 pH | 621 fF (XCc) |
| output | 29.7 pH (C6) | 8.4 pH, 33 ohm | 58.0 pH (RFOUT to VSS) | 603 fF (XCOUT) |

The next table gives each network's dissipation at 180 and 205 GHz from the same cascade (`make density`, schematic).

| corner | input | 1 to 2 | 2 to 3 | 3 to 4 | 4 to 5 | 5 to 6 | output |
|---|---|---|---|---|---|---|---|
| tt, 180 / 205 GHz | 0.91 / 0.77 dB | 0.80 / 0.68 dB | 1.00 / 0.95 dB | 1.06 / 0.91 dB | 1.92 / 1.15 dB | 0.97 / 0.91 dB | 0.96 / 0.76 dB |
| slow_cold | 0.83 / 0.69 dB | 0.76 / 0.65 dB | 0.90 / 0.85 dB | 0.99 / 0.85 dB | 2.01 / 1.25 dB | 0.88 / 0.83 dB | 0.96 / 0.76 dB |
| slow_hot | 0.79 / 0.64 dB | 0.75 / 0.63 dB | 0.82 / 0.78 dB | 0.84 / 0.78 dB | 1.85 / 1.25 dB | 0.78 / 0.75 dB | 0.96 / 0.76 dB |
| fast_cold | 0.99 / 0.98 dB | 0.96 / 0.84 dB | 1.44 / 1.23 dB | 1.43 / 1.02 dB | 2.29 / 1.18 dB | 1.27 / 1.15 dB | 0.96 / 0.76 dB |

The loss targets are not met. The input network loses 0.79 to 0.99 dB at 180 GHz against 0.5 dB, and network 4 to 5 loses up to 1.25 dB at 205 GHz against 0.8 dB. The stages give about 11 dB more gain at 40 GHz than at 180 GHz, and the droop row measures against the peak of the whole sweep, so some network must cut the low band. Network 4 to 5 does it with an 11.5 pH base-side coil, and every search that removed that coil either broke the droop row or moved the loss elsewhere.

Each stage between its own input and output networks is unconditionally stable at tt, slow_cold and slow_hot (least mu 1.07). At fast_cold stage 3 between networks 2 to 3 and 3 to 4 reaches mu = 0.95 and stage 2 reaches 1.04, so those two stages are not stable alone against every passive termination there. The whole chain holds mu of 1.14 or more, and the kick bench rings down at every corner (section 5).

## 4. Detector

The detector (blocks/det.spice) keeps its structure: two separate npn13G2 Nx = 1 instances at 0.1 mA each with no DC degeneration, a replica of four instances that sets their current from IBD, five rsil units from VCC to the DTAP tap, and a PMOS fold into a VSS-referenced load with an RC filter. Three things changed, because the first cut rose only 0.65 mV at slow_hot.

- The input is the last collector (C6) instead of RFOUT. In the kept networks C6 swings 1.1 times RFOUT at 180 GHz (network cascade, slow_hot), and the output network's 29.7 pH coil and short line absorb the detector's input capacitance.
- The coupling cap is 97 fF (8 um square) instead of 13.5 fF, several times the junctions' own capacitance. An .ac run of det alone at slow_hot puts 0.92 of the input swing on the base node.
- The load is rppd (1 um by 11 um) instead of rsil. rppd moves from 2.37 kohm (fast_cold) to 2.92 kohm (slow_hot) against rsil's 1.38 between slow_cold and slow_hot, so the load drop is sized at slow_hot.

The table gives the detector alone on the schematic (scratch deck, IBD from an ideal 0.4 mA source, DEN high, 100 fF on DET, a 10 mV tone at 180 GHz on IN from 1 ohm, 4 ns transient at 0.2 ps). The rise is the mean of DET over 3.5 to 4.0 ns less its mean before the tone. The time constant is read from the ratio of successive 0.5 ns steps of the settling rise.

| corner | quiescent DET | detector collector | base | rise for 10 mV at IN | slowest time constant |
|---|---|---|---|---|---|
| tt | 0.573 V | 0.573 V | 0.790 V | 6.77 mV | 0.40 ns |
| slow_cold | 0.574 V | 0.392 V | 0.843 V | 6.97 mV | 0.45 ns |
| slow_hot | 0.591 V | 0.408 V | 0.742 V | 3.82 mV | 0.47 ns |
| fast_cold | 0.553 V | 0.742 V | 0.829 V | 10.74 mV | 0.38 ns |

The fold output sits at VSD = 0.41 V and VSG = 0.59 V at slow_hot, so it stays saturated while its threshold exceeds 0.18 V. The rise does not follow the load, though: a 3.4 kohm load gave 3.9 mV at slow_hot where 2.9 kohm gave 3.8 mV, and the DTAP drop of the same run shows that only about 73 % of the detector's current change reaches DET. The slowest time constant is the DET node's own (load against the filter and the 100 fF of the bench), at most 0.47 ns.

DTAP carries the detector and fold currents, 0.4 mA through five rsil units, the same current per unit as a stage sense resistor. The table gives its drop and the comparator thresholds from the bias bench (`signoff sim signoff/nutgbandamp.toml bias --corner CORNER --samples 0`, schematic).

| corner | DTAP drop | low threshold | high threshold | drop over the window's centre |
|---|---|---|---|---|
| tt | 63.89 mV | 41.95 mV | 87.13 mV | 0.990 |
| slow_cold | 53.59 mV | 35.74 mV | 74.22 mV | 0.975 |
| slow_hot | 78.83 mV | 52.58 mV | 109.20 mV | 0.975 |
| fast_cold | 51.66 mV | 33.11 mV | 68.76 mV | 1.014 |

With the 20 fixed-seed mismatch samples at tt (`signoff sim signoff/nutgbandamp.toml bias --corner tt --samples 20`, schematic) the DTAP drop spreads from 59.09 to 70.81 mV, 64.85 mV mean and 3.57 mV (5.5 %) one sigma, which is 0.90 to 1.09 of each sample's own window centre. Its least distance to either threshold is 25.3 % of V_N. The bias_window row's worst sample in the same run, 4.81 % (sample 10), is a stage current, not DTAP.

## 5. Results at every corner

The table lists the figures of the whole macro on the schematic, with irefdist, det, smux and wcmp as transistors. Each figure comes from `signoff sim signoff/nutgbandamp.toml BENCH --corner CORNER --samples 0` from the project root. The tone bench starts its 180 GHz tone at 1 ns and runs to 3.6 ns in 0.2 ps steps (27.8 points a cycle, 18,000 points), which covers 5.5 of the detector's slowest time constants. At tt it took 3 min 20 s of wall time on a shared machine. The coarser step reads low: the same run at 0.1 ps (36,000 points, scratch copy of the bench) gives 16.20 dB and 103.1 mV against 15.81 dB and 94.6 mV, so the tone gain lies 0.39 dB under the finer run and 0.50 dB under S21 from the sparam bench.

| figure | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 180 GHz | 10 dB min | 16.31 dB | 8.70 dB (unmet) | -0.54 dB (unmet) | 33.29 dB | sparam |
| S21 droop, 150 to 205 GHz | 3 dB max | 2.71 dB | 2.84 dB | 2.92 dB | 2.64 dB | sparam |
| S21 droop, 140 to 220 GHz | 3 dB max (stretch) | 5.90 dB | 5.92 dB | 5.61 dB | 6.17 dB | sparam |
| S11, worst from 150 to 205 GHz | -7 dB max | -10.43 dB | -9.46 dB | -9.50 dB | -12.00 dB | sparam |
| mu, least from 1 to 300 GHz | 1.05 min | 1.146 | 1.139 | 1.138 | 1.157 | sparam |
| NF at 180 GHz | 10 dB max at slow_hot, 8 dB at tt (stretch) | 9.05 dB | | 15.87 dB (unmet) | | noise |
| tone gain at 180 GHz | 10 dB min at tt | 15.81 dB | 8.12 dB | -1.13 dB | 31.95 dB | tone |
| detector rise at -35 dBm | 10 mV min | 94.6 mV | 17.5 mV | 1.18 mV (unmet) | 445.7 mV | tone |
| ring-down after a kick | -20 dB max | -144.4 dB | -145.6 dB | -124.3 dB | -161.2 dB | kick |

The droop row now holds at every corner, and S11, mu and the kick hold with it. S21 at 180 GHz holds at tt and fast_cold and is missed at slow_cold and slow_hot, and the detector's rise is missed at slow_hot (section 6). Of the design targets, S11 of -9 dB is met at every corner, mu of 1.15 only at fast_cold and a droop of 2.5 dB at none. The NF stretch of 8 dB at tt is not met.

## 6. Reach at slow_hot

S21 and NF at 180 GHz at slow_hot stay unmet, and so do S21 at slow_cold and the detector's rise at slow_hot, because all four follow the stages' available gain under the droop row. The stages' tilt from 150 to 205 GHz is 16.5 dB at slow_hot and 20.8 dB at fast_cold (section 1), and one set of networks must hold both within 3 dB. The networks therefore equalise near 18.6 dB, which leaves S21 rising by about 2 dB across the band at slow_hot, so S21(180) sits below S21(205). At 205 GHz six stages hold 4.9 dB at slow_hot and 14.8 dB at slow_cold before seven networks lose 5 to 6 dB and the detector loads C6. The cascade and the sparam bench agree on the outcome: -0.5 dB at slow_hot and 8.7 dB at slow_cold.

The noise figure follows from the same gain. With every stage at its NFmin and its MAG at once and lossless networks, the cascade of section 1 gives 9.91 dB at slow_hot. With the networks' own loss it gives 12.72 dB (section 1), and the whole chain gives 15.9 dB, because each stage and its network give about 0 dB of net gain, so every stage adds its noise in full.

Three attempts with other levers are recorded in the design failures, section 4. None brought S21 at slow_hot to 10 dB or NF to 10 dB. The best S21 at slow_hot, 2.7 dB, came with a droop of 8 dB, and the best NF, 13.9 dB, with the same networks.
