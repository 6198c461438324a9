# RF chain: design notes

The RF chain is six single-ended common-emitter npn13G2 stages between 50 ohm ports. Stages 1 to 3 (ncore) run at 4.0 mA and stages 4 to 6 (gstage, used three times) at 6.0 mA. Each stage is AC-coupled at its base through a cap_cmim, fed from its own replica mirror through one rppd unit, and draws its collector current through an rsil sense resistor into a decoupled local rail. Stagger-tuned lumped networks from blocks/passives.spice join the stages in the top level (blocks/nutgbandamp.spice). Every figure below comes from ngspice on the kit's models; none is from an extracted layout.


## 1. Current-density sweep

The sweep biases one stage of each geometry, four separate npn13G2 instances of Nx = 2 (the noise stage) and three of Nx = 1 (the gain stage), with its emitter return of 0.5 ohm and 0.7 pH. It holds VCE at VDD - 70 mV and sweeps the collector current from 0.04 to 3.5 mA per emitter stripe (Nx). At each point it takes the Y-parameters at 180 GHz from two AC runs and the noise factor from .noise runs at seven source impedances (resistance in series with an ideal L or C), which are fitted to F = Fmin + Rn/Gs |Ys - Yopt|^2. F is referred to 290 K with the source resistor at the run's temperature. Gmax is (2U - 1) + 2 sqrt(U(U - 1)) from Mason's U (Broadband Sub-THz Low Noise Amplifier Design in Silicon, Chapter 2, Section 2.3.5), and the maximum available gain is MAG where K > 1 and MSG otherwise. K stays between 1.27 and 2.65 over the whole sweep, so every gain below is MAG. The gains and the fit use nutmeas.twoport and nutmeas.noiseparams.

The sweep is run by `python3 density/density.py` from the project root, and it is meant as a make target outside CI. It writes build/density/density.csv and build/density/summary.md. The table gives its result on the schematic at the three corners, with J in mA per stripe (one stripe is 0.07 um by 0.9 um, so 1 mA/Nx is 15.9 mA/um2).

| corner | geometry | J at least NFmin | least NFmin | highest J within 0.3 dB of it | J at peak Gmax | peak Gmax | MAG at that J |
|---|---|---|---|---|---|---|---|
| tt, 27 C | noise, 4 x Nx = 2 | 0.2 | 3.70 dB | 0.55 | 2.6 | 12.67 dB | 5.70 dB |
| tt, 27 C | gain, 3 x Nx = 1 | 0.2 | 3.73 dB | 0.65 | 2.6 | 12.68 dB | 5.93 dB |
| tt, 85 C | noise, 4 x Nx = 2 | 0.04 | 4.40 dB | 0.55 | 2.2 | 11.52 dB | 4.81 dB |
| tt, 85 C | gain, 3 x Nx = 1 | 0.2 | 4.45 dB | 0.55 | 2.2 | 11.50 dB | 4.97 dB |
| slow_hot | noise, 4 x Nx = 2 | 0.2 | 5.13 dB | 0.55 | 1.9 | 8.30 dB | 2.65 dB |
| slow_hot | gain, 3 x Nx = 1 | 0.25 | 5.21 dB | 0.55 | 1.9 | 8.16 dB | 2.65 dB |

NFmin in this model is flat at low density and has no sharp minimum. It stays within 0.3 dB of its least value up to 0.55 mA/Nx at every corner and geometry (0.65 mA/Nx for the gain geometry at tt), while U falls below 1 at 0.1 mA/Nx and under at tt and at 0.25 mA/Nx and under at slow_hot. The noise density is therefore taken as the highest density on that flat floor, and the noise stages run at 0.5 mA/Nx. Gmax peaks between 1.9 and 2.6 mA/Nx in both geometries. The gain stages run at 2.0 mA/Nx (6.0 mA on three stripes), between the slow_hot and the tt peak.

The table lists what each stage gets at its own density, interpolated from the same sweep.

| corner | stage | J (mA/Nx) | NFmin | Zopt | Gmax | MAG |
|---|---|---|---|---|---|---|
| tt | noise | 0.5 | 3.90 dB | 21.1 + j20.3 ohm | 10.42 dB | 4.01 dB |
| tt | gain | 2.0 | 5.12 dB | 50.3 + j32.5 ohm | 12.62 dB | 5.87 dB |
| tt, 85 C | noise | 0.5 | 4.61 dB | 20.5 + j19.6 ohm | 9.04 dB | 3.07 dB |
| tt, 85 C | gain | 2.0 | 5.93 dB | 48.9 + j31.5 ohm | 11.46 dB | 4.93 dB |
| slow_hot | noise | 0.5 | 5.36 dB | 20.7 + j18.2 ohm | 5.52 dB | 1.18 dB |
| slow_hot | gain | 2.0 | 6.85 dB | 50.1 + j30.8 ohm | 8.14 dB | 2.65 dB |

The first cut ran the gain stages on eight stripes at 0.75 mA/Nx. The same sweep gives the gain geometry 4.79 dB of MAG there at tt and 1.76 dB at slow_hot, so the move to 2.0 mA/Nx adds about 1.1 dB a stage at tt and 0.9 dB at slow_hot, at the cost of about 1 dB more NFmin. The six stages now hold 29.6 dB of MAG at tt and 11.5 dB at slow_hot before any network loss. Seven networks of about 1 dB each leave slow_hot short of the specification's 10 dB.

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
| coupling cap | cap_cmim, 101, 400 and 398 fF | cap_cmim, 201 fF | section 3 |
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

Every network is a shunt coil at the collector to that stage's local rail, a series line, a shunt coil at the next stage's B pin and the coupling cap inside the next block. The base-side coil returns to the previous stage's rail rather than to VSS, because the series line carries the collector's DC to it. The input network is a shunt coil at RFIN, a short line, a shunt coil to VSS and the first coupling cap. The output network ends in a cap_cmim in the top level and a shunt coil from RFOUT to VSS, and RFOUT carries the detector's input (1.7 mS and 5.8 fF at 180 GHz, from an .ac run of det alone on the schematic at tt). The coils at RFIN and RFOUT give both ports a resistive path below the band, so mu stays above 1 down to 1 GHz.

The models state their loss at 180 GHz. A line is a pi section (C/2, L, C/2) with series resistance for Q 15. A coil is an L with series resistance for Q 12 and 1 fF to VSS at each end. Each coupling cap is fed through a resistance that gives it Q 10, because the kit's cap_cmim holds only 55 milliohm. Note that the coil's shunt capacitance does not grow with L, which flatters the largest coils.

The element values of the whole chain were found together by a least-cost search in a scratch script, which is not kept in the project. It cascaded the two-port data of one stage of each kind (ngspice .ac at tt, schematic, the gain stage fed from an ideal 0.75 mA branch) with the same passive models, and cascaded noise from each stage's noise parameters fitted to eight .noise runs. The search maximised the least S21 from 150 to 205 GHz. It penalised a droop over 2.2 dB below the peak of the whole 1 to 300 GHz sweep, S11 or S22 over -10 dB, mu under 1.17, NF at 180 GHz over 7 dB, any gain below 140 GHz within 0.5 dB of the in-band peak, and every interstage network that dissipates more than 0.45 dB at 180 GHz between its real terminations. The low-frequency gain of the stages is the main constraint, and small base-side coils remove it. The table lists the values in blocks/nutgbandamp.spice with each network's dissipation at 180 GHz from the same cascade.

| network | collector or port coil (pH) | series line L (pH), Z0 (ohm) | base-side coil (pH) | coupling cap (fF) | loss at 180 GHz |
|---|---|---|---|---|---|
| input | 223 (RFIN to VSS) | 1.0, 90 | 24.0 (to VSS) | 101 | 1.04 dB |
| 1 to 2 | 484 | 17.7, 77 | 33.8 | 400 | 0.77 dB |
| 2 to 3 | 500 | 20.7, 59 | 88.9 | 398 | 0.86 dB |
| 3 to 4 | 117 | 28.4, 90 | 299 | 201 | 1.00 dB |
| 4 to 5 | 321 | 13.0, 53 | 12.3 | 201 | 2.15 dB |
| 5 to 6 | 388 | 33.9, 56 | 264 | 201 | 0.91 dB |
| output | 90.4 | 38.6, 75 | 72.4 (RFOUT to VSS) | 251 | 1.17 dB |

No interstage network reaches the 0.4 dB that the slow corner needs. A second search with four times the weight on network loss brought them to 0.71 to 1.53 dB, but it gave 0.8 dB less S21 and 0.3 dB more NF at tt. A third with every coupling cap at 160 fF or more gave 0.7 dB less S21 and 0.1 dB more NF. Neither was kept. The first cap's Q-10 feed resistance is 0.88 ohm and the others stay under 0.45 ohm.

The cascade predicted 16.9 dB at 180 GHz and an NF of 8.92 dB, against 16.46 dB and 9.01 dB from ngspice on the whole macro. Two scratch re-extractions of the gain stage account for part of the gap. At the macro's 5.94 mA the cascade gives 16.8 dB, and with every gain stage's collector also lowered to stage 5's 1.04 V it gives 16.6 dB.

## 4. Results at tt

The table lists the figures of the whole macro on the schematic at tt (1.2 V, 27 C), with irefdist, det, smux and wcmp as transistors. Each run is `signoff sim signoff/nutgbandamp.toml BENCH --corner tt` from the project root. The tone starts at 2.5 ns, five times the detector's slowest time constant of about 0.5 ns (a transient of det alone driven from 50 ohm, schematic, tt), and runs as long again.

| figure | value | limit | bench |
|---|---|---|---|
| S21 at 180 GHz | 16.46 dB | 10 dB min | sparam |
| S21 droop, 150 to 205 GHz | 2.23 dB | 3 dB max | sparam |
| S21 droop, 140 to 220 GHz | 5.18 dB | 3 dB max (stretch) | sparam |
| S11, worst from 150 to 205 GHz | -10.31 dB | -7 dB max | sparam |
| S22, worst from 150 to 205 GHz | -9.80 dB | none | sparam (from sp1.dat and sp2.dat) |
| mu, least from 1 to 300 GHz | 1.26 | 1.05 min | sparam |
| NF at 180 GHz | 9.01 dB | 8 dB max (stretch) | noise |
| DC power | 42.1 mW | 50 mW max | power |
| tone gain at 180 GHz | 16.38 dB | 10 dB min | tone |
| detector rise at -35 dBm | 33.30 mV | 10 mV min | tone |
| ring-down after a kick | -148 dB | -20 dB max | kick |

S21 peaks at 16.5 dB at 176 GHz and stays above 14.2 dB from 150 to 205 GHz. Below the band it stays under the in-band peak (15.6 dB at 120 GHz). The stretch rows for NF and for the 140 to 220 GHz droop are not met. The NF did not fall with the higher gain, because the gain stages' NFmin rose by about 1 dB at their new density and the input network alone dissipates 1.0 dB at 180 GHz.

The sparam and noise benches were also run once at slow_hot for the record, with the same command and `--corner slow_hot`, and the networks were not tuned for it. The table lists the result on the schematic.

| figure | value | limit | bench |
|---|---|---|---|
| S21 at 180 GHz | 0.19 dB | 10 dB min | sparam |
| S21 droop, 150 to 205 GHz | 4.27 dB | 3 dB max | sparam |
| S21 droop, 140 to 220 GHz | 6.77 dB | 3 dB max (stretch) | sparam |
| S11, worst from 150 to 205 GHz | -10.37 dB | -7 dB max | sparam |
| mu, least from 1 to 300 GHz | 1.26 | 1.05 min | sparam |
| NF at 180 GHz | 16.18 dB | 10 dB max | noise |

At slow_hot S21 peaks at 1.95 dB near 101 GHz, below the band, so the stagger is not centred for that corner. A stage and its network give about 0 dB there on average, so the later stages' noise is not masked. The specification's gain, droop and noise rows are missed at slow_hot by a wide margin. Only tt and these two slow_hot runs were made.
