# RF chain: design notes

The RF chain is six single-ended common-emitter npn13G2 stages between 50 ohm ports. Stages 1 to 3 (ncore) run at 4.0 mA and stages 4 to 6 (gstage, used three times) at 6.0 mA. Each stage is AC-coupled at its base through a cap_cmim, fed from its own replica mirror through one rppd unit, and draws its collector current through an rsil sense resistor into a decoupled local rail. Stagger-tuned lumped networks from blocks/passives.spice join the stages in the top level (blocks/nutgbandamp.spice). Every figure below comes from ngspice on the kit's models; none is from an extracted layout.

## 1. Current-density sweep

The sweep biases one stage (four separate npn13G2 instances of Nx = 2, the stage as built) with its emitter return of 0.5 ohm and 0.7 pH, holds VCE at VDD - 70 mV, and sweeps the collector current from 0.04 to 3.5 mA per emitter stripe (Nx). At each point it takes the Y-parameters at 180 GHz from two AC runs and the noise factor from .noise runs at seven source impedances (resistance in series with an ideal L or C), which are fitted to F = Fmin + Rn/Gs |Ys - Yopt|^2. F is referred to 290 K with the source resistor at the run's temperature. Gmax is (2U - 1) + 2 sqrt(U(U - 1)) from Mason's U (Broadband Sub-THz Low Noise Amplifier Design in Silicon, Chapter 2, Section 2.3.5), and the maximum available gain is MAG where K > 1 and MSG otherwise. K stays between 1.27 and 2.49 over the whole sweep, so every gain below is MAG. The gains and the fit use nutmeas.twoport and nutmeas.noiseparams.

The sweep is run by `python3 density/density.py` from the project root, and it is meant as a make target outside CI. It writes build/density/density.csv and build/density/summary.md. The table gives its result on the schematic at the three corners, with J in mA per stripe (one stripe is 0.07 um by 0.9 um, so 1 mA/Nx is 15.9 mA/um2).

| corner | J at least NFmin | least NFmin | highest J within 0.3 dB of it | J at peak Gmax | peak Gmax | MAG at that J |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.2 | 3.70 dB | 0.55 | 2.6 | 12.67 dB | 5.70 dB |
| tt, 85 C | 0.04 | 4.40 dB | 0.55 | 2.2 | 11.52 dB | 4.81 dB |
| slow_hot | 0.2 | 5.13 dB | 0.55 | 1.9 | 8.30 dB | 2.65 dB |

NFmin in this model is flat at low density and has no sharp minimum. It stays within 0.3 dB of its least value up to 0.55 mA/Nx at all three corners, while U falls below 1 at 0.1 mA/Nx and under at tt and at 0.25 mA/Nx and under at slow_hot. The noise density is therefore taken as the highest density on that flat floor, and the noise stages run at 0.5 mA/Nx. Gmax peaks between 1.9 and 2.6 mA/Nx.

The gain stages cannot reach that peak. The mirror ratio of 8 with a replica of one Nx = 1 instance fixes every stage at 8 stripes, so 6.0 mA gives 0.75 mA/Nx. The table lists what the stages get at their own densities, interpolated from the same sweep.

| corner | stage | J (mA/Nx) | NFmin | Zopt | Gmax | MAG |
|---|---|---|---|---|---|---|
| tt | noise | 0.5 | 3.90 dB | 21.1 + j20.3 ohm | 10.42 dB | 4.01 dB |
| tt | gain | 0.75 | 4.13 dB | 21.3 + j18.4 ohm | 11.37 dB | 4.69 dB |
| tt, 85 C | noise | 0.5 | 4.61 dB | 20.5 + j19.6 ohm | 9.04 dB | 3.07 dB |
| tt, 85 C | gain | 0.75 | 4.86 dB | 20.7 + j17.7 ohm | 10.11 dB | 3.77 dB |
| slow_hot | noise | 0.5 | 5.36 dB | 20.7 + j18.2 ohm | 5.52 dB | 1.18 dB |
| slow_hot | gain | 0.75 | 5.63 dB | 20.8 + j16.7 ohm | 6.92 dB | 1.83 dB |

At the Gmax peak a gain stage would have about 1.0 dB more MAG at tt and 0.8 dB more at slow_hot. The six stages hold 26.1 dB of MAG at tt and 9.0 dB at slow_hot before any network loss, so the specification's 10 dB at slow_hot cannot be met by this chain as sized. The scratch network search of section 3 was repeated with gain stages of three Nx = 1 instances at 2 mA/Nx, whose replica would need a ratio of 3 and 2 mA per branch (about 4.5 mW more at tt). It predicted 16.8 dB at 180 GHz at tt against 12.7 dB, and an NF of 8.6 dB against 8.9 dB.

## 2. Stage sizing

The table lists the parts of one stage. The noise and gain stages differ only in their current, their sense resistor and their coupling cap.

| part | devices | value | reason |
|---|---|---|---|
| amplifier | 4 x npn13G2 Nx = 2 | 8 stripes | 8 times the replica's area, at 0.5 or 0.75 mA/Nx |
| replica | 1 x npn13G2 Nx = 1 | 1/8 of the stage | separate instance, diode-connected through N R_B |
| base feed R_B | 1 rppd, 0.5 um x 2 um | 1.16 kohm | D = I_C R_B / beta, 14 mV (noise) and 21 mV (gain) by hand at a beta of 330 |
| replica feed N R_B | 8 rppd units in series | 9.25 kohm | same drop as the stage's base feed |
| replica degeneration | 8 rsil units in parallel, 2 um x 8 um | 4.0 ohm | 8 times the 0.5 ohm emitter return |
| sense resistor | 2 (noise) or 3 (gain) rsil units in parallel | 16.1 or 10.7 ohm | 2 mA per unit, V_N = 64.4 mV |
| rail decoupling | cap_cmim, 30 um x 30 um | 1.36 pF | 0.65 ohm at 180 GHz, by hand |
| coupling cap | cap_cmim, 7.8 to 15.7 um square | 92 to 373 fF | Q-10 feed resistance under 1 ohm |
| keep-alive | sg13_lv_pmos, 0.15 um x 10 um, gate on EN | about 0.5 uA | see below |
| wire loads | C on the base and collector nodes | 3 fF each | estimates until ncore is drawn |

The enable is handled at the replica node. irefdist turns a branch off at its gate, so a disabled stage would sit at zero current, where the npn13G2 self-heating network stalls the simulator. A long PMOS from VCC to the replica node, with its gate on EN, therefore feeds about 0.5 uA while EN is low and is off while EN is high. An operating point of a disabled gstage alone (schematic, tt) gives 4.2 uA in the stage. No switch sits in the branch or in the signal path.

An operating point of the whole macro at tt (a scratch copy of the noise deck with `op`) gives 4.06 to 4.07 mA in the noise stages and 6.02 to 6.07 mA in the gain stages, read across the sense resistors, with every branch current supplied by irefdist. The collectors sit at 1.04 to 1.13 V, because the coil models keep their Q-12 series resistance at DC.

## 3. Interstage networks

Every network is a shunt coil at the collector to that stage's local rail, a series line, a shunt coil at the next stage's B pin and the coupling cap inside the next block. The base-side coil returns to the previous stage's rail rather than to VSS, because the series line carries the collector's DC to it. The input network is a shunt coil at RFIN, a short line, a shunt coil to VSS and the first coupling cap. The output network ends in a cap_cmim in the top level and a shunt coil from RFOUT to VSS, and RFOUT carries the detector's input (1.7 mS and 5.8 fF at 180 GHz, from an .ac run of det alone on the schematic at tt). The coils at RFIN and RFOUT give both ports a resistive path below the band, so mu stays above 1 down to 1 GHz.

The models state their loss at 180 GHz. A line is a pi section (C/2, L, C/2) with series resistance for Q 15. A coil is an L with series resistance for Q 12 and 1 fF to VSS at each end. Each coupling cap is fed through a resistance that gives it Q 10, because the kit's cap_cmim holds only 55 milliohm. Note that the coil's shunt capacitance does not grow with L, which flatters the largest coils.

The element values were found by a least-cost search in a scratch script, which is not kept in the project. It cascaded the two-port data of one stage of each kind (ngspice .ac at tt, schematic) with the same passive models, and cascaded noise from each stage's fitted noise parameters. The search maximised the least S21 from 150 to 205 GHz and penalised a droop over 2.2 dB below the peak of the whole 1 to 300 GHz sweep, S11 over -10 dB, S22 over -10 dB, mu under 1.1 and NF over 8 dB. The low-frequency gain of the stages is the main constraint, because each stage gives about 11 dB more S21 at 40 GHz than at 180 GHz. The small base-side coils of the input and of networks 1 to 2 and 3 to 4 (10 to 36 pH) remove it. The table lists the values in blocks/nutgbandamp.spice.

| network | collector or port coil (pH) | series line L (pH), Z0 (ohm) | base-side coil (pH) | coupling cap (fF) |
|---|---|---|---|---|
| input | 396 (RFIN to VSS) | 1.0, 90 | 23.2 (to VSS) | 92 |
| 1 to 2 | 280 | 20.5, 90 | 36.4 | 373 |
| 2 to 3 | 390 | 22.1, 90 | 81.9 | 328 |
| 3 to 4 | 80.1 | 4.7, 72 | 10.3 | 115 |
| 4 to 5 | 500 | 21.5, 45 | 107 | 115 |
| 5 to 6 | 323 | 21.5, 35 | 317 | 115 |
| output | 28.6 | 21.7, 82 | 400 (RFOUT to VSS) | 368 |

The cascade predicted 12.7 dB at 180 GHz and an NF of 8.90 dB, against 12.6 dB and 9.00 dB from ngspice on the whole macro.

## 4. Results at tt

The table lists the figures of the whole macro on the schematic at tt (1.2 V, 27 C), with irefdist, det, smux and wcmp as transistors. Each run is `signoff sim signoff/nutgbandamp.toml BENCH --corner tt` from the project root. The tone starts at 2.5 ns, five times the detector's slowest time constant of about 0.5 ns (a transient of det alone driven from 50 ohm, schematic, tt), and runs as long again.

| figure | value | limit | bench |
|---|---|---|---|
| S21 at 180 GHz | 12.61 dB | 10 dB min | sparam |
| S21 droop, 150 to 205 GHz | 2.31 dB | 3 dB max | sparam |
| S21 droop, 140 to 220 GHz | 5.63 dB | 3 dB max (stretch) | sparam |
| S11, worst from 150 to 205 GHz | -9.74 dB | -7 dB max | sparam |
| S22, worst from 150 to 205 GHz | -10.1 dB | none | sparam (from sp1.dat and sp2.dat) |
| mu, least from 1 to 300 GHz | 1.27 | 1.05 min | sparam |
| NF at 180 GHz | 9.00 dB | 8 dB max (stretch) | noise |
| DC power | 42.4 mW | 50 mW max | power |
| tone gain at 180 GHz | 12.55 dB | 10 dB min | tone |
| detector rise at -35 dBm | 13.97 mV | 10 mV min | tone |
| ring-down after a kick | -126 dB | -20 dB max | kick |

S21 peaks at 12.6 dB near 180 GHz and stays above 10.3 dB from 150 to 205 GHz. The stretch rows for NF and for the 140 to 220 GHz droop are not met. A breakdown of the same .noise run at 180 GHz puts 29 % of the output noise in stage 1, 48 % in stages 2 to 6 and 13 % in the source, because each stage gives only about 2 dB in band, so the later stages are not masked. Only tt was run. The slow_hot figures will fall short of the specification, since the stages' MAG alone adds up to 9.0 dB there (section 1).
