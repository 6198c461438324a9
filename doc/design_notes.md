# RF chain: design notes

The RF chain is six single-ended common-emitter npn13G2 stages between 50 ohm ports. Stages 1 to 3 (ncore) run at 4.0 mA and stages 4 to 6 (gstage, used three times) at 6.0 mA. Each stage is AC-coupled at its base through a cap_cmim, fed from its own replica mirror through one rppd unit, and draws its collector current through an rsil sense resistor into a decoupled local rail. Stagger-tuned lumped networks from blocks/passives.spice join the stages in the top level (blocks/nutgbandamp.spice), and the square-law detector hangs on the last collector. Every figure below comes from ngspice on the kit's models. Sections 1 and 2 are on the schematic; sections 3 to 6 are on the extracted ncore where they say so, with the other blocks as schematics. Only section 8 holds figures from the model, and it marks them.


## 1. Current-density sweep

The sweep biases one stage of each geometry, four separate npn13G2 instances of Nx = 2 (the noise stage) and three of Nx = 1 (the gain stage), with its emitter return of 0.5 ohm and 0.7 pH. It holds VCE at VDD - 70 mV, sets the collector current from 0.04 to 3.5 mA per emitter stripe (Nx) from an ideal source, and runs `op` and then `sp lin 12 150e9 205e9 1` at each point, which writes Y and the noise correlation matrix Cy of the two-port in one run. nutmeas.noisecorr turns Y and Cy into Fmin, Rn, Yopt and the least noise measure M_min, the positive eigenvalue of -(Y + Y^H)^-1 Cy / 2kT0 (Haus and Adler), with ngspice's own Boltzmann constant and F referred to 290 K. Gmax is (2U - 1) + 2 sqrt(U(U - 1)) from Mason's U (Broadband Sub-THz Low Noise Amplifier Design in Silicon, Chapter 2, Section 2.3.5), and the available gain is MAG where K > 1 and MSG otherwise.

`make density` runs the sweep at tt, at tt and 85 C and at the three other corners, writes build/density/density.csv and build/density/summary.md, and prints the tables below. It also runs the input network of the top level alone at 85 C. It is a design sweep outside CI, and the whole command (density/chain.py, density/density.py and density/junction.py) took 167 s of wall time with two ngspice processes at a time. Every figure in this section comes from that command on the kit's models, schematic, and J is in mA per stripe (one stripe is 0.07 um by 0.9 um, so 1 mA/Nx is 15.9 mA/um2).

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
| tt | noise | 6.1 / 4.0 / 2.8 dB | 6.99 / 5.17 / 3.82 | 1.10 / 1.29 / 1.43 | 4.8 / 6.0 / 7.2 | 3.90 dB |
| tt | gain | 7.9 / 5.9 / 4.6 dB | 8.86 / 7.07 / 5.75 | 1.18 / 1.39 / 1.56 | 5.3 / 6.4 / 7.4 | 5.12 dB |
| tt | six stages | 41.8 / 29.7 / 22.2 dB | 47.55 / 36.71 / 28.71 | | | |
| slow_cold | noise | 4.6 / 2.9 / 1.7 dB | 5.71 / 3.85 / 2.46 | 1.24 / 1.45 / 1.60 | 5.2 / 6.8 / 8.6 | 3.91 dB |
| slow_cold | gain | 6.2 / 4.4 / 3.2 dB | 7.25 / 5.44 / 4.09 | 1.30 / 1.53 / 1.71 | 5.7 / 7.1 / 8.3 | 5.23 dB |
| slow_cold | six stages | 32.5 / 21.8 / 14.8 dB | 38.88 / 27.84 / 19.66 | | | |
| slow_hot | noise | 2.8 / 1.2 / 0.1 dB | 3.63 / 1.67 / 0.21 | 1.47 / 1.71 / 1.89 | 8.0 / 11.3 / 20.3 | 5.36 dB |
| slow_hot | gain | 4.4 / 2.7 / 1.5 dB | 5.28 / 3.37 / 1.94 | 1.66 / 1.96 / 2.20 | 8.0 / 10.1 / 12.6 | 6.85 dB |
| slow_hot | six stages | 21.4 / 11.5 / 4.9 dB | 26.73 / 15.13 / 6.46 | | | |
| fast_cold | noise | 9.2 / 8.5 / 6.1 dB (MSG at 150 and 180 GHz) | 10.32 / 8.59 / 7.32 | 0.82 / 0.97 / 1.08 | 2.9 / 3.6 / 4.2 | 2.68 dB |
| fast_cold | gain | 11.9 / 9.9 / 8.0 dB (MSG at 150 GHz) | 12.24 / 10.53 / 9.28 | 0.87 / 1.03 / 1.16 | 3.5 / 4.2 / 4.8 | 3.61 dB |
| fast_cold | six stages | 63.3 / 55.2 / 42.5 dB | 67.68 / 57.36 / 49.81 | | | |

These figures agree with the budget table of NutGbandAmp architecture, section 5, within 0.1 dB (the six-stage sum at slow_hot and 180 GHz is 11.5 dB here against 11.6 dB there).

U does not change under a lossless reciprocal embedding, and MAG does. For a stage of given U, the most MAG that any such embedding gives at stability factor K is (a + sqrt(a^2 - 1)) / (K + sqrt(K^2 - 1)) with a = U (K + 1) - 1, met where S21/S12 is negative real. It is Gmax at K = 1 and falls towards U as K grows. Under the droop row the peak of S21 stands at most 3 dB above S21(205), so with lossless networks S21(180) is at most the lesser of the six-stage sum at 180 GHz and the sum at 205 GHz plus 3 dB. The table gives that ceiling at slow_hot for each way of counting a stage's gain.

| stage gain taken as | six stages at 180 GHz | six stages at 205 GHz | 205 GHz sum + 3 dB | ceiling on S21(180) |
|---|---|---|---|---|
| MAG of the bare stages | 11.55 dB | 4.88 dB | 7.88 dB | 7.88 dB |
| U, every stage made unilateral | 15.13 dB | 6.46 dB | 9.46 dB | 9.46 dB |
| bound at K = 10.16 in every stage | 16.25 dB | 7.00 dB | 10.00 dB | 10.00 dB |
| bound at each bare stage's own K (1.71 to 2.20) | 22.28 dB | 9.44 dB | 12.44 dB | 12.44 dB |
| Gmax, bound at K = 1 | 41.15 dB | 23.84 dB | 26.84 dB | 26.84 dB |

The ceiling with U is 9.46 dB. The figures of about 15.3 dB, 6.3 dB and 9.3 dB in NutGbandAmp architecture, section 9, add the stage figures rounded to 0.1 dB. U bounds a stage only once the stage is made unilateral. Held at its own bare K, every stage can give more, and the droop row keeps S21(180) under 10 dB only for embeddings that hold K at 10.16 or more in every stage.

The next table gives K and mu of the bare stages at fast_cold.

| stage | K / mu at 150 GHz | 160 GHz | 170 GHz | 175 GHz | 180 GHz |
|---|---|---|---|---|---|
| noise, 0.5 mA/Nx | 0.82 / 0.89 | 0.87 / 0.92 | 0.92 / 0.95 | 0.95 / 0.97 | 0.97 / 0.98 |
| gain, 2.0 mA/Nx | 0.87 / 0.90 | 0.93 / 0.94 | 0.98 / 0.99 | 1.01 / 1.01 | 1.03 / 1.03 |

The sweep also searches one lossless element from base to collector and one in the emitter return of each stage, a coil or a cap in each place (40 starts from a fixed seed for each pair). It seeks the most MAG at slow_hot and 205 GHz while K at fast_cold stays nowhere below the bare stage's own from 150 to 205 GHz. The table gives the best pair.

| stage | elements | MAG at slow_hot, 180 / 205 GHz, bare | embedded | least K at slow_hot | least K at fast_cold (bare) |
|---|---|---|---|---|---|
| noise | 77.4 pH coil base to collector, 280.4 fF cap in the emitter return | 1.19 / 0.14 dB | 1.85 / 0.20 dB | 1.70 | 0.82 (0.82) |
| gain | 203.4 pH coil base to collector, 173.1 fF cap in the emitter return | 2.66 / 1.48 dB | 3.76 / 1.98 dB | 1.66 | 0.87 (0.87) |

Six embedded stages hold 16.84 dB at 180 GHz and 6.55 dB at 205 GHz, a ceiling of 9.55 dB. At 205 GHz the search ends near each stage's U.

The next table gives M_min against density at slow_hot and 180 GHz. Below 0.35 mA/Nx neither geometry has gain to offer, so no M_min exists there.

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

The input network is the four elements under its title in the top level with the project's passive models, run alone at 85 C between RFIN and B1. Its least loss is 1/MAG of that two-port, the loss between conjugate-matched ports, which no source or load undercuts. The table lists it with its noise factor at 85 C, which equals the NFmin from ngspice's own noise correlation of the network.

| frequency | least loss | loss between 50 ohm ports | F at the least loss, 85 C |
|---|---|---|---|
| 150 GHz | 0.680 dB | 5.407 dB | 0.826 dB |
| 180 GHz | 0.568 dB | 4.300 dB | 0.691 dB |
| 205 GHz | 0.499 dB | 3.585 dB | 0.608 dB |

The next table is the stage-by-stage cascade at slow_hot and 180 GHz. It gives every stage its NFmin and its MAG at once, which no network can do, takes the input network at its least loss and every interstage network as lossless. Without the input network it ends at 9.91 dB.

| block | gain | F | gain so far | NF so far |
|---|---|---|---|---|
| input network, least loss | -0.57 dB | 0.69 dB | -0.57 dB | 0.69 dB |
| stage 1 (noise) | 1.19 dB | 5.36 dB | 0.62 dB | 5.96 dB |
| stage 2 (noise) | 1.19 dB | 5.36 dB | 1.81 dB | 7.82 dB |
| stage 3 (noise) | 1.19 dB | 5.36 dB | 3.01 dB | 8.84 dB |
| stage 4 (gain) | 2.66 dB | 6.85 dB | 5.66 dB | 9.82 dB |
| stage 5 (gain) | 2.66 dB | 6.85 dB | 8.32 dB | 10.26 dB |
| stage 6 (gain) | 2.66 dB | 6.85 dB | 10.98 dB | 10.49 dB |

The next table repeats the cascade with each network's own dissipation at slow_hot and 180 GHz, taken from the network tool's cascade of the kept values on the extracted core (section 3) and counted at 85 C. It still gives every stage its NFmin and MAG at once.

| block | gain | F | gain so far | NF so far |
|---|---|---|---|---|
| input network | -1.06 dB | 1.27 dB | -1.06 dB | 1.27 dB |
| stage 1 (noise) | 1.19 dB | 5.36 dB | 0.13 dB | 6.48 dB |
| network 1 to 2 | -1.00 dB | 1.21 dB | -0.87 dB | 6.78 dB |
| stage 2 (noise) | 1.19 dB | 5.36 dB | 0.32 dB | 8.88 dB |
| network 2 to 3 | -0.85 dB | 1.02 dB | -0.52 dB | 9.02 dB |
| stage 3 (noise) | 1.19 dB | 5.36 dB | 0.67 dB | 10.31 dB |
| network 3 to 4 | -0.83 dB | 1.01 dB | -0.16 dB | 10.39 dB |
| stage 4 (gain) | 2.66 dB | 6.85 dB | 2.49 dB | 11.74 dB |
| network 4 to 5 | -1.99 dB | 2.35 dB | 0.51 dB | 11.86 dB |
| stage 5 (gain) | 2.66 dB | 6.85 dB | 3.16 dB | 12.73 dB |
| network 5 to 6 | -0.79 dB | 0.95 dB | 2.38 dB | 12.76 dB |
| stage 6 (gain) | 2.66 dB | 6.85 dB | 5.03 dB | 13.24 dB |
| output network | -0.87 dB | 1.05 dB | 4.17 dB | 13.26 dB |

With the networks' real loss no network can bring S21 at slow_hot above 4.2 dB or NF below 13.3 dB at 180 GHz. The whole chain falls further short (0.01 dB and 16.11 dB on the extracted core, section 5) because the stages are matched for a flat band, not for their NFmin and MAG at 180 GHz.

These cascades change under embedding, and the noise measure does not. No lossless embedding brings a chain's noise measure under the least M_min of its stages (Haus and Adler), so behind the input network at its least loss L a chain of available gain G has F of at least F_net + M_min (L - 1/G). An S21 of 10 dB between 50 ohm ports needs at least 10 dB of available gain. The table gives the floor at slow_hot and 180 GHz.

| M_min taken from | 1 + M_min | NF floor at 10 dB of available gain | available gain at which the floor reaches 10 dB |
|---|---|---|---|
| the chosen densities (gain stage, 2.0 mA/Nx) | 10.11 dB | 10.33 dB | 7.33 dB |
| noise geometry at 1.2 mA/Nx, its best swept density | 9.70 dB | 9.92 dB | 11.01 dB |
| gain geometry at 1.2 mA/Nx, its best swept density | 9.73 dB | 9.96 dB | 10.50 dB |

At the chosen densities no embedding meets the S21 and NF rows together at slow_hot. At 1.2 mA/Nx the floor lies 0.04 to 0.08 dB under 10 dB, so there it excludes nothing alone.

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
| keep-alive | sg13_lv_pmos, 0.15 um x 10 um, gate on the branch's on node | the same | about 0.5 uA, see below |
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

The enable is handled at the replica node. irefdist turns a branch off at its gate, so a disabled stage would sit at zero current, where the npn13G2 self-heating network stalls the simulator. A long PMOS from VCC to the replica node therefore feeds about 0.5 uA while the stage's branch is off. Its gate takes the branch's on node from irefdist, which is high only while EN is high and PD is low, so power-down leaves the same current (bias notes, section 8). An operating point of the whole macro with stage 1 alone enabled (scratch copy of the bias bench, schematic, tt) gives 1.1 uA in each disabled noise stage and 1.3 uA in each disabled gain stage. No switch sits in the branch or in the signal path.

With the 20 fixed-seed mismatch samples at each corner (`signoff sim signoff/nutgbandamp.toml bias --corner CORNER`, schematic, HBT, MOS and resistor mismatch), the stages ran from 0.85 to 1.21 of nominal, and one sigma of a stage's current was 3.4 to 6.1 %. The instance counts alone predict 7.1 % (noise) and 8.2 % (gain), so the matched base drop and the replica's degeneration suppress the area mismatch by a factor of about 1.5. The first cut's single-instance replicas spread the gain stages from 0.87 to 1.30 at tt. The window margin over those samples is given in the bias notes, section 5.

A transient of the whole macro at tt in the first cut (scratch copy of the power deck, schematic) put the collectors at 1.10 to 1.12 V in the noise stages and at 1.04 to 1.12 V in the gain stages, against bases at 0.846 and 0.923 V. The coil models keep their Q-12 series resistance at DC, so most of a collector's current returns through its series line and the next stage's base-side coil. Stage 5's collector sits lowest, because the base-side coil after it is 264 pH.

## 3. Interstage networks

Every network is a shunt coil at the collector to that stage's local rail, a series line, a shunt coil at the next stage's B pin and the coupling cap inside the next block. The base-side coil returns to the previous stage's rail rather than to VSS, because the series line carries the collector's DC to it. The input network is a shunt coil at RFIN, a short line, a shunt coil to VSS and the first coupling cap. The output network is a shunt coil at C6, a short line, a cap_cmim in the top level and a shunt coil from RFOUT to VSS. The detector hangs on C6 (section 4). The coils at RFIN and RFOUT give both ports a resistive path below the band, so mu stays above 1 down to 1 GHz.

The models state their loss at 180 GHz. A line is a pi section (C/2, L, C/2) with series resistance for Q 15. A coil is an L with series resistance for Q 12 and 1 fF to VSS at each end. Each coupling cap is fed through a resistance that gives it Q 10, because the kit's cap_cmim holds only 55 milliohm. The coil's shunt capacitance does not grow with L, so a large coil would resonate above the band in the model but not in silicon. The search therefore holds every coil near or below 300 pH (self-resonance near 290 GHz in the model), and five coils ended at 300.1 to 301.9 pH.

### 3.1 Network tool

density/chain.py holds the element values of all seven networks. It runs one two-port `sp` analysis with noise on each stage inside the whole bias environment (the extracted ncore from build/extracted/ncore.spice, three gstage, irefdist and det, with each coupling cap swapped for a 300 um cap so that the cap can be sized in the cascade), and one on the detector's input, at the four corners from 5 to 300 GHz in 5 GHz steps. `signoff extract signoff/ncore.toml ncore` writes the extracted netlist, and `--schematic` takes ncore's schematic instead. The stages therefore carry the drawn core's wiring (12.1 to 15.1 fF on the bases, 9.5 fF on the collectors, 13.9 fF on the emitters) and the mirrors' own currents at each corner. The extracted bottom plate of each coupling cap stays at the size drawn when the netlist was extracted, so the tool is run again after `make layout` has drawn a new size. It then cascades chain matrices and noise correlation matrices of the stages and of the passive models, including each local rail's decoupling cap and sense resistor, because the small base-side coils return through them. The cascade gives S21, droop, S11, mu, NF at 180 GHz, the dissipation of each network between its real neighbours, mu of each stage between its own input and output networks, and the detector's swing at C6 for a -35 dBm tone. On the extracted core it lies within 0.1 dB of the sparam bench in S21(180), droop and S11 at slow_cold, where the rows are tightest (10.16 against 10.11 dB, 2.84 against 2.80 dB).

`make density` evaluates the values in the netlists and writes build/chain/summary.md and the networks' loss at slow_hot, which the density sweep then uses for its lossy cascade. `make networks` searches the values (Powell from the values in the netlists) and writes its result to build/chain/values.json; `python3 density/chain.py --search --apply` writes them back into blocks/nutgbandamp.spice and the XCc lines with their comments. `--evolve SPAN` runs a differential evolution within SPAN (natural log of each value) around the start before Powell, because Powell alone stays in the basin where it starts. Both targets stay outside CI. The search minimises a cost over all four corners: droop over 2.4 dB below the peak of the whole sweep, S11 over -9.5 dB, mu under 1.17, a stage with its networks under mu = 1.08 at fast_cold, a network losing more than 0.8 dB at 205 GHz or the input network more than 0.5 dB at 180 GHz, and S21(180) under 12.5 dB at tt, slow_cold and fast_cold, while it rewards S21(180) at slow_hot, the detector's rise at every corner and a low NF at tt.

The kept values come from five searches in a row on the extracted core, each from the result of the one before: Powell from the previous design's values with the default weights, two evolutions with a span of 0.35 (50 generations) with the default weights, the second with the 14 fF detector cap of section 4, an evolution with a span of 0.2 (`--weights '{"droop": 2.3, "s21": 13.5, "gain_hot": 0.5}'`) and an evolution with a span of 0.25 that holds the droop at 2.7 dB, asks for 10.6 dB of S21(180), releases the loss terms and drops the detector and slow_hot terms (`--weights '{"droop": 2.7, "s21": 10.6, "mu": 1.12, "stage": 30, "loss_205": 5, "loss_in": 5, "nf_tt": 0.1, "rise": 0, "gain_hot": 0.3}'`). Every evolution ran 40 or 50 generations and was followed by Powell. Powell from the previous values ended at S21(180) of 9.49 dB and a droop of 3.12 dB at slow_cold, and the first evolution moved that to 9.50 and 3.14 dB, so the detector's load was the lever that opened the rows (section 6). The last search traded 0.1 dB of input-network loss at 180 GHz for 0.1 dB of droop and 0.1 dB of S21 at slow_cold.

### 3.2 Values

The table lists the element values in blocks/nutgbandamp.spice and in the XCc lines of ncore and gstage. The gain stages share one gstage cell, so their coupling caps are one value. XCc2 and XCc3 are 20.0 um and 19.3 um on a side, over the 16.6 um that fits beside the npn row, so the drawn core's north edge rises (20,750 um2 against 18,993 um2 in the previous design), and `signoff run signoff/ncore.toml` passes DRC, LVS, its row and its fault with the new caps.

| network | collector or port coil | series line L, Z0 | base-side coil | coupling cap |
|---|---|---|---|---|
| input | 288.6 pH (RFIN to VSS) | 1.0 pH, 100 ohm | 19.1 pH (to VSS) | 95 fF (XCc1) |
| 1 to 2 | 150.9 pH | 15.0 pH, 100 ohm | 14.1 pH | 603 fF (XCc2) |
| 2 to 3 | 300.3 pH | 19.3 pH, 82 ohm | 41.0 pH | 562 fF (XCc3) |
| 3 to 4 | 35.1 pH | 26.4 pH, 55 ohm | 301.9 pH | 603 fF (XCc) |
| 4 to 5 | 300.5 pH | 13.4 pH, 31 ohm | 10.7 pH | 603 fF (XCc) |
| 5 to 6 | 301.2 pH | 40.5 pH, 80 ohm | 300.1 pH | 603 fF (XCc) |
| output | 38.0 pH (C6) | 8.4 pH, 37 ohm | 53.7 pH (RFOUT to VSS) | 603 fF (XCOUT) |

The next table gives each network's dissipation at 180 and 205 GHz from the same cascade (`python3 density/chain.py`, extracted core).

| corner | input | 1 to 2 | 2 to 3 | 3 to 4 | 4 to 5 | 5 to 6 | output |
|---|---|---|---|---|---|---|---|
| tt, 180 / 205 GHz | 0.95 / 0.84 dB | 1.13 / 0.84 dB | 1.06 / 1.00 dB | 1.00 / 0.91 dB | 1.72 / 1.03 dB | 1.01 / 0.92 dB | 1.06 / 0.84 dB |
| slow_cold | 0.88 / 0.74 dB | 1.02 / 0.78 dB | 0.94 / 0.89 dB | 0.94 / 0.85 dB | 1.75 / 1.09 dB | 0.92 / 0.84 dB | 1.06 / 0.84 dB |
| slow_hot | 0.86 / 0.71 dB | 1.01 / 0.77 dB | 0.83 / 0.80 dB | 0.84 / 0.80 dB | 1.63 / 1.11 dB | 0.79 / 0.74 dB | 1.06 / 0.84 dB |
| fast_cold | 1.01 / 1.04 dB | 1.47 / 1.07 dB | 1.54 / 1.33 dB | 1.32 / 0.99 dB | 2.14 / 1.09 dB | 1.35 / 1.18 dB | 1.06 / 0.84 dB |

The loss targets are still not met. The input network loses 1.06 to 1.33 dB at 180 GHz against 0.5 dB, and network 4 to 5 loses up to 1.35 dB at 205 GHz against 0.8 dB. The stages give about 11 dB more gain at 40 GHz than at 180 GHz, and the droop row measures against the peak of the whole sweep, so some network must cut the low band. Network 4 to 5 does it with a 10.7 pH base-side coil, and every search that removed that coil either broke the droop row or moved the loss elsewhere. On the extracted core the response falls by 1.5 to 2.7 dB from 180 to 205 GHz, and the droop row is set at 205 GHz at tt, slow_cold and slow_hot and at 150 GHz at fast_cold.

Each stage between its own input and output networks is unconditionally stable at every corner (least mu 1.064 at tt, slow_cold and slow_hot, and 1.003 for stage 3 at fast_cold), so the stage-alone stability that the previous networks missed at fast_cold (0.95) now holds. The whole chain holds mu of 1.14 or more, and the kick bench rings down at every corner (section 5).

## 4. Detector

The detector (blocks/det.spice) is two separate npn13G2 Nx = 1 instances at 0.1 mA each with no DC degeneration, biased class AB from a replica of four instances that IBD sets at 0.4 mA. Both base feeds are rppd with equal drops, and the input couples from the last collector (C6) through a 3 um square cap_cmim (14 fF). The collector is fed from VCC through five rsil units (the DTAP tap) and a PMOS diode.

A junction driven by a swing of x Vt rises by about x^2/4 of its quiescent current, so a load that carries the whole quiescent current can convert no more than its own drop allows. The detector therefore folds only the part of its current above a replica of its quiescent current:
- A PMOS copy (60 um by 0.18 um) on a tap of its own with the same drop as DTAP (five rsil units at 0.4 mA) carries twice the detector current into the fold node.
- Three dummy detector instances with no input sink 1.5 times the detector's quiescent current from that node. They hang from the same replica node through a base feed scaled for the same drop, so they follow the detector over corners and temperature.
- A PMOS cascode (20 um by 0.13 um, gate at VCC/8 from an rppd divider) passes the rest, half the quiescent current and twice the rectified current, into an rppd load (1 um by 11.5 um, 3.0 kohm at tt and 3.4 kohm at slow_hot) with a 6 fF cap_cmim filter. It holds the fold node near 0.66 V, which keeps the dummy instances out of saturation.
- The first copy on DTAP keeps the first cut's rppd load, so the DTAP current and its spread stay those that the self-test window was set for.

The first cut's fold passed only 70 % of the detector's current change to DET at slow_hot (1.20 of 1.70 uA, read from current probes in a scratch deck of det alone). Two operating points with DET held 20 mV apart give the fold PMOS (30 um by 0.18 um at 0.18 mA) an output resistance of 13 kohm, which shunted the load of about 3 kohm, and its source-drain voltage of 0.41 V against the diode's 0.59 V set its current 6.5 % under the detector's. The cascode removes the first loss. The PMOS copy into the fold node still passes 73 to 88 % of twice the change, because its own output resistance (0.18 um at 0.4 mA) shares the change with the cascode's source.

The table gives the detector alone on the schematic (scratch deck, IBD from an ideal 0.4 mA source, DEN high, 100 fF on DET, a 10 mV tone at 180 GHz on IN from 1 ohm, transient at 0.2 ps). The rise is the mean of DET over 3.5 to 4.0 ns less its mean before the tone at 1 ns. The time constant is fitted to the settling rise of an 8 ns run in 0.25 ns windows. The spread is DET's no-input value over 20 fixed-seed samples of the kit's HBT, MOS and resistor mismatch libraries (operating points).

| corner | quiescent DET | fold node | rise for 10 mV at IN | slowest time constant | DET over 20 samples, mean and sigma | lowest and highest sample |
|---|---|---|---|---|---|---|
| tt | 0.271 V | 0.665 V | 6.40 mV | 0.47 ns | 0.292 V, 73.6 mV | 0.122 to 0.394 V |
| slow_cold | 0.183 V | 0.708 V | 6.67 mV | 0.53 ns | 0.203 V, 70.5 mV | 0.049 to 0.305 V |
| slow_hot | 0.231 V | 0.664 V | 3.78 mV | 0.53 ns | 0.251 V, 73.2 mV | 0.084 to 0.354 V |
| fast_cold | 0.309 V | 0.660 V | 9.74 mV | 0.43 ns | 0.328 V, 70.4 mV | 0.165 to 0.429 V |

With the previous design's 97 fF coupling cap the same detector rises 8.44 mV for 10 mV at IN at slow_hot (14.89 mV at tt, 14.99 mV at slow_cold, 23.35 mV at fast_cold), against 3.82 mV for the first cut's fold. The 14 fF cap kept for the gain rows (section 6) takes it back to 3.78 mV.

The no-input value spreads because the detector's two instances and the three dummies each carry their own area draw: the HBT library alone gives 94 mV of one sigma in a higher-gain trial where the MOS library alone gives 8 mV. The spread and the rise grow together with the fold gain and the load, so their ratio is set by the junction swing and the instance count alone (section 6). DET stays between 0 V and the cascode's saturation edge (0.5 V or more at every corner) in every sample, so the fold stays saturated.

DTAP carries the detector and first-copy currents, 0.4 mA through five rsil units, the same current per unit as a stage sense resistor. The table compares its drop, from the dtap_ratio figure of the bias bench (`signoff sim signoff/nutgbandamp.toml bias --corner CORNER --samples 0`, extracted core), with the previous design's detector in the same bench.

| corner | DTAP drop, this detector | DTAP drop, previous detector | window margin, this detector |
|---|---|---|---|
| tt | 65.17 mV | 65.23 mV | 34.20 % |
| slow_cold | 57.59 mV | 57.64 mV | 28.37 % |
| slow_hot | 81.90 mV | 82.07 mV | 32.34 % |
| fast_cold | 51.77 mV | 51.78 mV | 34.25 % |

Over the same 20 operating points of det alone, DTAP spreads by 3.98 mV (one sigma) at tt, as it does with the previous design's detector in the same deck. With the 20 fixed-seed samples of the bias_window row (`signoff sim signoff/nutgbandamp.toml bias --corner tt`, extracted core) the DTAP drop spreads from 55.23 to 73.66 mV, 65.40 mV mean and 4.66 mV one sigma, against 54.94 to 73.13 mV, 65.43 mV and 4.69 mV with the previous design's detector in the same bench. The row's worst sample is DTAP in both runs, 17.35 % and 18.63 % of V_N (sample 10). The added devices change the draws that each seed gives to the other instances, so the two runs' samples do not pair.

## 5. Results at every corner

The table below was made before the bias loops, with the stages on their replica mirrors alone. The figures with the loops, from `make test` of revision 349da2e, are in the README, section 2: S21(180) 16.30, 10.08, 0.37 and 32.06 dB, the droop 2.30, 2.91, 2.77 and 2.44 dB, and the detector rise 97.1, 23.4, 2.73 and 819.4 mV at tt, slow_cold, slow_hot and fast_cold, and NF(180) 15.78 dB at slow_hot with the noiseless output load. S21 at slow_cold then holds the row by 0.08 dB and its droop by 0.09 dB.

The table lists the figures of the whole macro with ncore extracted (capacitance only) and irefdist, gstage, det, smux and wcmp as schematics. Each figure comes from `signoff sim signoff/nutgbandamp.toml BENCH --corner CORNER` from the project root, one run of a bench at a time (the tone runs at slow_cold and fast_cold in a copy of the project at the same commit, so that three could run side by side). The tone bench starts its 180 GHz tone at 0.8 ns and runs to 3.6 ns in 0.2 ps steps (27.8 points a cycle, 18,000 points), which covers five of the detector's slowest time constants. At tt it took 4 min 50 s to 5 min 20 s of wall time on a shared machine. The coarser step reads low: in the first cut a run at 0.1 ps gave 0.39 dB more tone gain and 9 % more rise than one at 0.2 ps.

| figure | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 180 GHz | 10 dB min | 16.06 dB | 10.11 dB | 0.01 dB (unmet) | 31.61 dB | sparam |
| S21 droop, 150 to 205 GHz | 3 dB max | 2.16 dB | 2.80 dB | 2.51 dB | 2.72 dB | sparam |
| S21 droop, 140 to 220 GHz | 3 dB max (stretch) | 5.21 dB | 5.93 dB | 5.12 dB | 5.10 dB | sparam |
| S11, worst from 150 to 205 GHz | -7 dB max | -11.02 dB | -10.70 dB | -9.74 dB | -11.31 dB | sparam |
| mu, least from 1 to 300 GHz | 1.05 min | 1.148 | 1.143 | 1.143 | 1.156 | sparam |
| NF at 180 GHz, a .noise estimate | 10 dB max at slow_hot, 8 dB at tt (stretch) | 9.52 dB | | 16.11 dB (unmet) | | noise |
| tone gain at 180 GHz | 10 dB min at tt | 15.62 dB | 9.52 dB | -0.56 dB | 31.04 dB | tone |
| detector rise at -35 dBm | 10 mV min | 92.3 mV | 23.6 mV | 1.38 mV (unmet) | 817.1 mV | tone |
| ring-down after a kick | -20 dB max | -144.9 dB | -145.9 dB | -126.5 dB | -163.0 dB | kick |

Every row but S21 and NF at slow_hot and the detector's rise at slow_hot now holds at every corner on the extracted core. S21 at 180 GHz at slow_cold holds with 0.11 dB to spare and the droop there with 0.20 dB, so neither has much margin for a further load on the chain. Of the design targets, S11 of -9 dB is met at every corner, mu of 1.15 only at fast_cold, a droop of 2.5 dB only at tt (2.51 dB at slow_hot), and 12 dB of S21 at tt and fast_cold. The NF stretch of 8 dB at tt is not met.

## 6. Reach at slow_hot

S21 and NF at 180 GHz at slow_hot stay unmet, and so does the detector's rise at slow_hot, because all three follow the stages' available gain under the droop row. The stages' tilt from 150 to 205 GHz is 16.5 dB at slow_hot and 20.8 dB at fast_cold (section 1), and one set of networks must hold both within 3 dB. On the extracted core the response falls by 1.5 to 2.7 dB from 180 to 205 GHz, and the droop row is set at 205 GHz except at fast_cold. At 205 GHz six stages hold 4.9 dB of MAG at slow_hot and 14.8 dB at slow_cold before seven networks lose 5.5 to 6 dB and the detector loads C6. The sparam bench gives 0.01 dB at slow_hot and 10.11 dB at slow_cold.

The ceiling on S21(180) is stated with Mason's U, because a lossless reciprocal embedding leaves U unchanged but can raise a stage above its MAG. With every stage made unilateral, six stages at slow_hot hold 15.13 dB of U at 180 GHz and 6.46 dB at 205 GHz, so under the droop row S21(180) is at most 6.46 + 3 = 9.46 dB with lossless networks (`make density`, schematic single stages, section 1). U is not a ceiling by itself. An embedding that leaves K finite can give a stage more than U, up to Gmax at K = 1, and with every stage held at its own bare K (1.71 to 2.20) the ceiling is 12.44 dB. The droop row keeps S21(180) under 10 dB only where every stage is held at K of 10.16 or more.

Whether that gain is open is decided at fast_cold, where the bare stages have no K to spare. There K is 0.82 to 0.97 in the noise stage and 0.87 to 1.03 in the gain stage from 150 to 180 GHz (mu 0.89 to 1.03), and one set of networks must keep the chain stable while the stages hold 55.2 dB of MAG at 180 GHz. The same embedding acts at every corner. The recorded reactive embedding (design failures, section 5, attempt 3) raised a gain stage's MAG at slow_hot and took its K at 150 GHz to 0.22 at fast_cold. The search of section 1, two lossless elements in each stage with K at fast_cold held at the bare stage's own, reaches 6.55 dB at 205 GHz, about the stages' U, and a ceiling of 9.55 dB. These are the embeddings that were searched, not a bound. No embedding has been found that gives more than U at 205 GHz at slow_hot without lowering K at fast_cold, and none has been shown impossible.

The noise figure follows from the same gain. With every stage at its NFmin and its MAG at once, lossless interstage networks and the input network at its least loss (0.568 dB at 180 GHz and 85 C), the cascade of section 1 gives 10.49 dB at slow_hot, against 9.91 dB with a lossless input network. The noise measure does not change under embedding, and at the chosen densities it puts NF at 10.33 dB or more in any chain with the 10 dB of available gain that S21 needs (section 1), so the two rows cannot both be met at slow_hot. With the networks' own loss the cascade gives 13.26 dB (section 1), and the whole chain gives 16.11 dB, because each stage and its network give about 0 dB of net gain, so every stage adds its noise in full.

The detector's rise at slow_hot is bounded by the swing at C6 and by the spread of its own no-input value. With the quiescent part of its current subtracted, the load and the fold gain can grow until DET's no-input value spreads over the room it has (0 V to about 0.5 V at slow_hot), and the rise grows with them in the same proportion. Their ratio is the relative rectified current over the relative mismatch of the detector against its dummies, which only a larger junction swing or more detector instances change. More instances load C6 in proportion, and that load is paid for in S21 at every corner. With the 97 fF coupling cap (conversion of 0.084 mV per mV^2 at slow_hot, a spread of 75 mV one sigma, section 4) C6 swings 6.4 to 6.8 mV in the network cascade and the rise would be about 3.5 to 3.9 mV, while the junctions' conductance costs 1.2 dB of S21 and leaves slow_cold short of 10 dB. With the 14 fF cap kept (0.038 mV per mV^2) the tone bench gives 1.38 mV. A rise of 10 mV with 75 mV of spread needs about 11 mV at C6 through the 97 fF cap, which is S21(180) near 4 dB at slow_hot, the figure that NutGbandAmp architecture, section 5, derives for the same row.

`make density` also sweeps one detector junction alone at slow_hot (density/junction.py, schematic). One npn13G2 Nx = 1 instance with its collector held at 0.7 V is fed from a diode replica through 5.8 kohm and driven with 6.4 mV at 180 GHz, the swing of C6 for the -35 dBm tone, through a cap_cmim and an optional series coil of the project's model. The sweep reads the relative rise of the mean collector current and the input admittance, and it divides the rise by the kit's 10 % area spread of one instance to give the best rise over no-input spread that a detector on that junction can reach. The table lists part of the sweep (build/junction/summary_slow_hot.md).

| I_Q | coupling | series coil | relative rise | rise over sigma | no-input sigma for 10 mV | G_in at 180 GHz |
|---|---|---|---|---|---|---|
| 3.0 uA | 40 fF | none | 0.750 % | 0.075 | 133 mV | 1.80 mS |
| 4.0 uA | 14 fF | none | 0.523 % | 0.052 | 191 mV | 1.29 mS |
| 4.0 uA | 107 fF | 12 pH | 0.863 % | 0.086 | 116 mV | 2.45 mS |
| 4.0 uA | 107 fF | 25 pH | 1.020 % | 0.102 | 98 mV | 3.00 mS |
| 9.9 uA | 107 fF | 12 pH | 0.788 % | 0.079 | 127 mV | 2.54 mS |
| 24.8 uA | 107 fF | 12 pH | 0.719 % | 0.072 | 139 mV | 2.69 mS |
| 99.2 uA | 14 fF | none | 0.244 % | 0.024 | 410 mV | 1.62 mS |
| 99.2 uA | 107 fF | 12 pH | 0.525 % | 0.053 | 190 mV | 3.21 mS |

The rise over sigma per millisiemens falls as the current grows, because the junction's diffusion capacitance takes the swing. The kept detector (two junctions at 0.1 mA behind 14 fF, section 4) reaches about 0.02 at 2.33 mS, and the best point near that conductance about 0.086, so a detector can gain about four times in rise over spread without loading C6 more. Even there a rise of 10 mV carries about 116 mV of no-input spread (one sigma), which fills the linear range that a VSS-referenced output has at 1.08 V. Design failures, section 6, records a detector built on that point (attempt 4).

Three attempts with other levers are recorded in the design failures, section 5. None brought S21 at slow_hot to 10 dB or NF to 10 dB. The best S21 at slow_hot, 2.6 dB, came with a droop of 8 dB, and the best NF, 14.2 dB, with the same networks.

## 7. Crossed corners

The four locked corners move process, supply, temperature and the res, cap and hbt models together. Seven crossings of the specification's ranges are listed below. `signoff run signoff/crossed.toml`, part of `make test`, holds the bias, loop and self-test benches to rows of their own at every crossing (stage currents within 0.9 to 1.1 of nominal, window margin, loop settling, seven flags), and `make crossed` runs every bench once at each of them (`signoff sim crossed/crossed.toml BENCH --corner CORNER --samples 0 -j 1`, each run in a folder of its own), with the extracted ncore and every other block as a schematic.

| corner | MOS | res, cap, hbt | supply | temperature |
|---|---|---|---|---|
| slow_cold_high | ss | wcs, wcs, wcs | 1.32 V | -20 C |
| fast_hot_low | ff | bcs, bcs, bcs | 1.08 V | 85 C |
| hbt_slow_res_fast | ss | bcs, bcs, wcs | 1.08 V | 85 C |
| hbt_fast_res_slow | ff | wcs, wcs, bcs | 1.32 V | -20 C |
| hbt_slow_res_slow_cap_fast | tt | wcs, bcs, wcs | 1.08 V | -20 C |
| mos_sf_cold | sf | typical | 1.08 V | -20 C |
| mos_fs_hot | fs | typical | 1.08 V | 85 C |

The table lists the gated rows from `signoff run signoff/crossed.toml` in `make test` in a fresh clone of revision 349da2e (schematic blocks with the extracted ncore, plain runs).

| corner | stage currents over nominal | window margin | loop settling | flags |
|---|---|---|---|---|
| slow_cold_high | 1.024 to 1.024 | 35.1 % | 248 ns | 7 |
| fast_hot_low | 1.035 to 1.037 | 36.2 % | 252 ns | 7 |
| hbt_slow_res_fast | 0.991 to 0.992 | 34.6 % | 383 ns | 7 |
| hbt_fast_res_slow | 1.060 to 1.061 | 36.4 % | 319 ns | 7 |
| hbt_slow_res_slow_cap_fast | 1.003 to 1.004 | 31.5 % | 293 ns | 7 |
| mos_sf_cold | 0.996 to 0.996 | 33.9 % | 266 ns | 7 |
| mos_fs_hot | 1.020 to 1.020 | 36.4 % | 261 ns | 7 |

The table lists `make crossed` with the bias loops (revision 97b173b, whose circuits are those of 349da2e). The stage columns give each group's stage current over nominal, bias_corners the least window margin of the seven self-test states, and the loop and wake columns the slowest stage's settling after its enable and after PD falls. The runs were made four at a time beside other design runs. The self-test run at hbt_slow_res_fast stopped at the 30-minute limit that applied then (its flags are in the table above), and the run was stopped with the runs of mos_sf_cold and mos_fs_hot marked "not run" still to go, to leave the machine to the sign-off run. Those crossings are covered by the gated rows above only.

| corner | noise stages | gain stages | bias_corners | DC power | flags | loop settle | wake | S21(180) | droop | S11 | mu | NF(180) | kick | tone gain | detector rise | model S21 error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 1.024 to 1.024 | 1.024 to 1.024 | 35.1 % | 49.5 mW | 7 | 248 ns | 784 ns | 11.28 dB | 2.71 dB | -10.87 dB | 1.136 | 10.33 dB | -146.0 dB | 10.70 dB | 36.2 mV | 0.059 dB |
| fast_hot_low | 1.035 to 1.035 | 1.037 to 1.037 | 36.2 % | 40.9 mW | 7 | 252 ns | 777 ns | 21.03 dB | 1.69 dB | -10.12 dB | 1.144 | 8.98 dB | -145.8 dB | 20.64 dB | 217.1 mV | 0.053 dB |
| hbt_slow_res_fast | 0.992 to 0.992 | 0.991 to 0.991 | 34.6 % | 39.2 mW | stopped | 383 ns | 997 ns | 0.15 dB | 2.27 dB | -8.70 dB | 1.149 | 16.00 dB | -135.4 dB | -0.42 dB | 1.9 mV | 0.068 dB |
| hbt_fast_res_slow | 1.060 to 1.060 | 1.061 to 1.061 | 36.4 % | 51.1 mW | 7 | 319 ns | 812 ns | 32.66 dB | 2.33 dB | -10.45 dB | 1.133 | 6.15 dB | -139.2 dB | 31.91 dB | 772.7 mV | 0.043 dB |
| hbt_slow_res_slow_cap_fast | 1.004 to 1.004 | 1.003 to 1.003 | 31.5 % | 39.4 mW | not run | 293 ns | 844 ns | 10.13 dB | 2.57 dB | -9.59 dB | 1.146 | 10.73 dB | -146.5 dB | 9.57 dB | 21.4 mV | 0.059 dB |
| mos_sf_cold | not run | not run | not run | 39.3 mW | not run | not run | not run | 20.28 dB | 2.56 dB | -11.48 dB | 1.140 | 8.07 dB | not run | not run | not run | not run |
| mos_fs_hot | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run |

With the loops every stage holds 0.99 to 1.07 of its nominal current at every crossing, the window keeps more than 31 % on both edges, the loops settle within 383 ns, and the self-test passes all seven flags. The mirrors alone had failed where the resistor and bipolar corners cross (below), and the tone bench and the model bench now find the whole macro's operating point at hbt_slow_res_fast. S21 at 180 GHz is recorded, not gated, at the crossings. It falls under 10 dB only at hbt_slow_res_fast (0.15 dB), where slow bipolars meet 85 C as at slow_hot, so S21 there is bounded by the stages' own gain (section 6), and it holds 10.13 dB at hbt_slow_res_slow_cap_fast, where it read 9.93 dB before the loops.

Before the loops, the same runs with the replica mirrors alone gave the tables below. A replica at 1/m density drops about 0.1 V (gain stage) across its rhigh and rsil, which follow the resistor corner, while the stage's own emitter resistance follows the hbt corner, so with hbt bcs against res wcs every stage ran 1.47 to 1.64 times its nominal current and the window rejected it, and with hbt wcs against res bcs at 0.74 to 0.78. S21 at 180 GHz fell under 10 dB at three crossings, hbt_slow_res_fast (-2.81 dB), hbt_slow_res_slow_cap_fast (9.93 dB) and mos_fs_hot (9.60 dB), and the droop reached 3.53 dB at hbt_fast_res_slow.

| corner | noise stages | gain stages | bias_corners | DC power | flags | S21(180) | droop | S11 | mu | NF(180) | kick |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 1.12 | 1.03 | 26.3 % | 49.0 mW | 7 | 11.67 dB | 2.72 dB | -10.56 dB | 1.143 | 10.20 dB | -145.1 dB |
| fast_hot_low | 0.89 | 1.02 | 22.9 % | 36.7 mW | 7 | 19.27 dB | 1.92 dB | -9.82 dB | 1.155 | 9.41 dB | -147.3 dB |
| hbt_slow_res_fast | 0.78 | 0.74 | 12.1 % | 29.8 mW | 7 | -2.81 dB | 1.32 dB | -8.41 dB | 1.156 | 17.74 dB | -140.9 dB |
| hbt_fast_res_slow | 1.47 | 1.64 | -21.1 % | 68.8 mW | not run | 35.80 dB | 3.53 dB | -8.83 dB | 1.143 | 5.97 dB | -145.8 dB |
| hbt_slow_res_slow_cap_fast | 1.04 | 0.95 | 29.3 % | 37.0 mW | not run | 9.93 dB | 2.36 dB | -9.75 dB | 1.157 | 10.75 dB | -147.3 dB |
| mos_sf_cold | 1.00 | 1.01 | 33.1 % | 37.8 mW | 7 | 20.13 dB | 2.44 dB | -11.64 dB | 1.149 | 8.10 dB | -153.5 dB |
| mos_fs_hot | 0.95 | 1.01 | 32.3 % | 37.3 mW | not run | 9.60 dB | 2.00 dB | -10.18 dB | 1.148 | 12.03 dB | -135.5 dB |

The stage columns give the least stage current over nominal of each group, and bias_corners the least window margin of the seven self-test states. The mirrors fail where the resistor and bipolar corners cross. A replica at 1/m density drops about 0.1 V (gain stage) across its rhigh and rsil, which follow the resistor corner, while the stage's own emitter resistance follows the hbt corner, so with hbt bcs against res wcs every stage runs 1.47 to 1.64 times its nominal current and the window rejects it, and with hbt wcs against res bcs they run at 0.74 to 0.78. The first cut's mirrors, with less degeneration, ran at 1.09 and 1.31 and at 0.94 and 0.81 at the same two crossings (the same bench on the first cut), but held the gain stages at only 0.77 of nominal at the locked slow_cold corner. S21 at 180 GHz falls under 10 dB at three crossings: hbt_slow_res_fast (-2.81 dB, the slow_hot limit of the device with the stages at three quarters of their current), hbt_slow_res_slow_cap_fast (9.93 dB) and mos_fs_hot (9.60 dB, typical bipolars at 85 C and 1.08 V), and the droop reaches 3.53 dB at hbt_fast_res_slow. These are outside the locked corners, which are the specification's, and are recorded here rather than gated.

The bias and selftest benches were run again at every crossing after the comparator's sense sink and the check steps 8 and 9 were added (`signoff sim crossed/crossed.toml BENCH --corner CORNER --samples 0`, each run in a folder of its own, extracted ncore with the other blocks as schematics). The table lists the results. No run printed a note of the transient fallback.

| corner | noise stages | gain stages | bias_corners | flags | latest stage decision | step 8 decision | step 9 decision, slack |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 1.12 | 1.02 | 25.3 % | 7 | 67.0 ns | 14.8 ns | 42.5 ns, 279.7 ns |
| fast_hot_low | 0.89 | 1.01 | 23.8 % | 7 | 60.9 ns | 20.2 ns | 41.4 ns, 280.7 ns |
| hbt_slow_res_fast | 0.78 | 0.73 | 13.1 % | 7 | 98.2 ns | 20.8 ns | 49.7 ns, 274.2 ns |
| hbt_fast_res_slow | 1.47 | 1.60 | -22.0 % | 1 (detector only) | 87.4 ns | 13.5 ns | 33.5 ns, 287.8 ns |
| hbt_slow_res_slow_cap_fast | 1.03 | 0.94 | 30.3 % | 7 | 80.6 ns | 16.8 ns | 46.5 ns, 276.3 ns |
| mos_sf_cold | 1.00 | 1.00 | 32.2 % | 7 | 72.3 ns | 17.2 ns | 44.6 ns, 277.8 ns |
| mos_fs_hot | 0.95 | 1.00 | 33.3 % | 7 | 81.3 ns | 29.6 ns | 45.8 ns, 277.5 ns |

The check steps decide within 30 ns (step 8) and 50 ns (step 9) at every crossing, far inside the 320 ns to the sampling edge. At hbt_fast_res_slow the self-test rejects all six stages, whose currents lie outside the window, and passes the detector, so the crossed mirror fault is seen by the test that it would spoil. The selftest bench now completes at all seven crossings, where it ran at four before.

The tone and model benches were run at every crossing later, with the same design (`signoff sim crossed/crossed.toml BENCH --corner CORNER --samples 0`, each run in a folder of its own, extracted ncore with the other blocks as schematics). The model bench runs every block alone at the corner before it cascades them, so it is the shortest bench of each block. The table lists the results.

| corner | tone gain at 180 GHz | detector rise | detector time constant, det alone | model S21 error |
|---|---|---|---|---|
| slow_cold_high | 11.10 dB | 39.7 mV | 0.50 ns | 0.061 dB |
| fast_hot_low | 18.93 dB | 150.3 mV | 0.42 ns | 0.059 dB |
| hbt_slow_res_fast | no operating point | no operating point | not reached | not reached |
| hbt_fast_res_slow | 34.65 dB | 776.7 mV | 0.51 ns | 0.025 dB |
| hbt_slow_res_slow_cap_fast | 9.39 dB | 20.5 mV | 0.52 ns | 0.064 dB |
| mos_sf_cold | 19.69 dB | 276.8 mV | 0.46 ns | 0.053 dB |
| mos_fs_hot | 9.08 dB | 13.9 mV | 0.47 ns | 0.062 dB |

The detector rises more than 10 mV at every crossing that converged, and the model holds S21 within 0.07 dB of the chain. At hbt_slow_res_fast neither the tone bench nor the model bench's noise deck found the whole macro's operating point, because gmin stepping, source stepping and the transient start all failed. The blocks alone, the model bench's .ac deck and the sparam and bias benches converge at that crossing, where the stages run at three quarters of their current (crossed_res_hbt).

## 8. Model

The real-number model (model/nutgbandamp_model.sv) holds the chain at 180 GHz as fourteen two-ports in chain order: the input network, the six stages, the five interstage networks, the detector as a shunt admittance at C6 and the output network. Each block is its ABCD matrix and the correlation matrix of its input-referred noise voltage and current, at the block's own temperature, both taken at the corner from a run of that block alone. The signal is a complex amplitude held as two reals. The self-test states come from model/teststate.sv, which the model instantiates.

### 8.1 Parameters

The model bench (`[[bench]] model`, a command bench running benches/model.py) simulates every block at the corner through the header and cell netlist that signoff gives it, so ncore is its extracted layout and gstage, det and irefdist are their schematics. Every block run has its own deck in benches/model/. The table lists the runs.

| run | block and ports | bias and loads |
|---|---|---|
| ncore | stages 1 to 3 with their emitter returns, base plate and collector of each as six ports of one `sp` | irefdist branches 1 to 3 from a 50 uA IREF sink, and each collector fed through its own network of the top level behind a 1 H choke, so it sits at its DC voltage in the chain |
| gstage | three gstage instances (stages 4 to 6) with their emitter returns, six ports | irefdist branches 4 to 6 and collectors fed as in ncore, so stage 6 differs from stages 4 and 5 by its collector coil |
| ncore_rail, gstage_rail | the local rails VCC1 to VCC6 as three ports of each block, behind 1 F | biased as above, collectors fed from their rails through 1 H, bases and collectors on 50 ohm |
| det_sp | det input (IN) as one port | irefdist detector branch, DEN high, 100 fF on DET as in the chain's benches |
| det_tone | det alone, a 10 mV tone at 180 GHz from 1 ohm on IN from 0.1 to 2.5 ns in 0.2 ps steps | as det_sp |
| det_tone_large | det alone, a tone at the model's own C6 amplitude for -35 dBm, from 0.1 to 6.1 ns in 0.2 ps steps | as det_sp |
| net_input to net_output | each network of blocks/nutgbandamp.spice alone, its input, output and rail as three ports (the input network has no rail) | the other rails on VSS |
| chain_ac | the whole macro, each port driven in turn, 179 to 181 GHz | as in the sparam bench |
| chain_noise | the whole macro, .noise from 50 ohm into 50 ohm | as in the noise bench |

Every `sp` run starts with `op` and writes Y and the short-circuit noise correlation Cy at 180 GHz in one pass (`sp lin 1 180e9 180e9 1`). The networks are copied line for line from their sections of the top level into one subcircuit, which the bench writes into its run folder, so a change in the top level reaches the model. Off branches of irefdist are held by 1 Mohm. Each network's collector and base coils return to the rail of the stage before it, so nutmeas.chainmodel closes the network's rail port with that rail's admittance and noise current from the stage block's rail run, and turns the remaining two-port into its ABCD matrix and chain correlation. The stages are converted the same way, and the detector's input admittance and noise current become a shunt block. nutmeas.detector fits one exponential to the second half of each tone run in windows of 18 cycles, which gives the settled rise and the slowest time constant. The detector is taken at two amplitudes, 10 mV and the amplitude that the model gives C6 for the -35 dBm tone, which a first model run with a stand-in detector provides (C6 does not depend on the detector's law). The larger swing settles more slowly (1.1 ns at 240 mV at fast_cold), so its run lasts 6 ns of tone. The two tone runs take most of the bench's time and run side by side. The bench writes the table model_parameters.txt in its run folder, and the model reads it at time 0 from `+model_parameters=FILE`. A table that cannot be read in full stops the model. Without the plusarg every block is a noiseless thru, so a testbench that connects only the self-test ports runs without a table.

### 8.2 Cascade and figures

The model multiplies the ABCD matrices in chain order and refers each block's noise to the input through the product of the blocks before it, N = N + T C_k T^H, then T = T A_k. S21 between 50 ohm ports is 2 / (A + B/50 + 50 C + D). The noise factor is 1 + (c_vv + 50^2 c_ii + 100 Re c_vi) / (4 k T0 50) with T0 = 290 K and ngspice's own Boltzmann constant, 1.38064852e-23 J/K. The detector's node C6 is found from the source EMF (11.25 mV for -35 dBm available from 50 ohm) with the detector and output network into 50 ohm as its load. The rise follows a square law through the lower of the two points below it, and a power law through both points above it (points closer than 5 % in amplitude give the square law throughout). DET follows its target with the fitted time constant, and the testbench (benches/model/model_tb.sv) reads it 2.8 ns after the tone starts, as long as the tone bench's tone lasts. The model gives the tone to the detector only while every stage is enabled and PD is low, and holds DET at VSS while the detector is off.

### 8.3 Results

The table gives the model's figures beside the whole chain's from the same run of `signoff sim signoff/nutgbandamp.toml model --corner CORNER --samples 0`. Figures marked model come from the Icarus run of the model with parameters from block runs of the extracted ncore and the other blocks as schematics. Figures marked chain come from the whole macro in ngspice, extracted ncore with the other blocks as schematics. The detector's own figures come from det alone on its schematic.

| figure | source | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| S21 at 180 GHz | model | 16.12 dB | 10.17 dB | 0.08 dB | 31.66 dB |
| S21 at 180 GHz | chain | 16.06 dB | 10.11 dB | 0.01 dB | 31.61 dB |
| s21_error_db, at most 1.5 dB | model against chain | 0.058 dB | 0.060 dB | 0.067 dB | 0.057 dB |
| NF at 180 GHz, referred to 290 K | model | 9.48 dB | 10.54 dB | 15.91 dB | 6.36 dB |
| NF at 180 GHz, a .noise estimate | chain | 9.52 dB | 10.61 dB | 16.11 dB | 6.38 dB |
| C6 amplitude for -35 dBm | model | 40.3 mV | 20.3 mV | 6.37 mV | 240.4 mV |
| detector rise for -35 dBm | model | 104.3 mV | 27.95 mV | 1.60 mV | 828.7 mV |
| detector rise for 10 mV on IN | det alone | 6.49 mV | 6.74 mV | 3.82 mV | 9.91 mV |
| detector rise at the model's C6 amplitude | det alone | 103.1 mV | 27.65 mV | 1.58 mV | 821.8 mV |
| detector rise for -35 dBm | tone bench, chain | 92.3 mV | 23.6 mV | 1.38 mV | 817.1 mV |
| quiescent DET | det alone | 0.275 V | 0.182 V | 0.232 V | 0.317 V |
| slowest time constant, 10 mV on IN | det alone | 0.46 ns | 0.51 ns | 0.52 ns | 0.41 ns |

The model's S21 lies 0.06 to 0.07 dB above the chain's at every corner and its noise figure 0.02 to 0.20 dB below. The detector alone keeps its square law up to 40 mV on IN at tt (103.1 mV against 104 mV from the 10 mV point), but at 240 mV at fast_cold it rises 822 mV, a seventh of the square law's 5.7 V, so the second point is needed there. The model's rise lies 2 to 13 % above the tone bench's, by as much as the tone gain of the whole chain falls short of its small-signal S21 (15.62 dB against 16.06 dB at tt). The detector rise of the tone bench row comes from the tone bench, the model's from this bench.

The bench took 80 s of wall time at tt and 182 s at fast_cold with two ngspice processes on a shared machine, most of it in the large tone run. A first version with the detector at 10 mV alone took 52 to 56 s and gave 5.8 V of rise at fast_cold.

### 8.4 Planted fault

The planted fault fault_circuit_model draws the gain stage's coupling cap 2.0 um square instead of 20.0 um, a dropped digit. The row s21_180_reach catches it: `signoff sim signoff/nutgbandamp.toml sparam --corner tt --samples 0` in a patched copy gives S21(180) of -19.18 dB against 16.06 dB. The model follows, because its gain-stage two-ports come from the same block. In the same copy the model bench at tt gives a model S21 of -19.05 dB, a chain S21 of -19.18 dB (s21_error_db 0.13 dB) and a model detector rise of 0.032 mV.
