# Design failures

Each entry names the failure as it was met, its cause and the fix. Every figure is from the schematic at tt unless stated, taken either from scratch decks of one block or from `signoff sim signoff/nutgbandamp.toml BENCH --corner tt`. Not every row names which of the two; no figure here is from a model or an extracted layout.

## 1. Bias distribution and self-test path

| failure | cause | fix |
|---|---|---|
| The IBT ladder current read 8.7 % high in a scratch run of irefdist. | A plain two-device NMOS mirror saw unequal drain voltages. | A cascoded mirror with stacked input diodes, now 1.003 of nominal. |
| A stage branch took 436 ns to reach 98 % of its current after its enable. | The 2 um by 1 um transmission gates could not charge the large branch gates. | 20 um by 5 um gates and a separate gate-bus driver (IREF times 8), giving 55 ns. |
| The gate bus took 1.5 us to settle with every branch on. | The bus was the reference diode itself, fed by 50 uA for some 34,000 um2 of gate. | The cascoded 1:8 bus driver described in the bias notes. |
| An internal net of irefdist merged with its IBT pin. | ngspice folds case, so `ibt` and `IBT` were one node. | The internal net was renamed. |
| The detector replica stayed unbiased in the first draft. | The IBD port was left unconnected inside det. | IBD now feeds the replica node. |
| An NMOS pair with PMOS loads could not compare inputs within 0.1 V of VCC. | The loads had no headroom at that common-mode level. | Three matched NMOS source followers shift SNS and both thresholds down first. |
| The comparator offset sigma was 1.3 mV and 2.0 mV over 20 seeds. | The followers' small current sinks dominated the mismatch. | Larger sinks (16 um by 8 um) and a larger input pair, giving 0.9 mV and 1.3 mV. |
| The comparator delay rose above 100 ns at 5 mV overdrive. | The larger loads slowed the first stage. | Loads back to 10 um by 2 um and the bias doubled to 16 uA. |
| The detector's slowest time constant was 260 ps. | The fold PMOS (40 um by 0.25 um) loaded the filter node. | 30 um by 0.18 um, giving about 180 ps. |
| Mismatch sample 16 put the DTAP drop outside the window by 1.6 %. | One detector and one replica instance carried the whole area mismatch. | Two detector and four replica instances. |

## 2. Sequencer and self-test bench

| failure | cause | fix |
|---|---|---|
| The sequencer never left reset under d_cosim, and DONE read high throughout. | d_cosim lists a vector's most significant bit first, so the clock sat on INHI's bit. | The bench lists every vector from its top bit down. |
| The self-test deck stopped with "ambiguous output redirect". | In a control block `>` redirects output and is no comparison. | The comparisons use `gt`. |

## 3. RF chain

| failure | cause | fix |
|---|---|---|
| Stage 1 drew 28 mA at a collector of 0.09 V and S21 read -8.3 dB. | The base-side interstage coil returned to VSS while the series line carried the previous collector's DC. | That coil returns to the previous stage's rail VCCk. |
| passives.spice did not load. | `pi` is not defined in ngspice parameter expressions. | The file defines its own constant. |
| The noise fit at the B1 port gave a negative Rn and F near 13 dB in the density sweep. | The coupling cap's outer plate floated at DC in the source-pull deck. | A DC choke at the port in the sweep deck. |
| The density reader failed on its own output. | `wrdata` with `appendwrite` repeats the header line. | The reader keeps numeric lines only. |
| Gmax came out as a complex number at low density. | U falls below 1 there. | Gmax is NaN where U < 1. |
| A network search predicted an NF of 6.0 dB against 9.5 dB from .noise. | The search ignored the noise of the later stages, each of which gives only 2 to 3 dB in band. | Noise correlation matrices are cascaded through every stage and passive, now within 0.2 dB of .noise. |
| A hand-tuned start gave 55 dB of S21 at 40 GHz. | Each stage has about 11 dB more gain at 40 GHz than at 180 GHz. | Small base-side coils, and the search costs droop against the peak of the whole 1 to 300 GHz sweep. |
| A power measure outside the run printed 0 instead of failing, in a scratch deck. | ngspice keeps a failed measure's old value. | power.sp starts every measure from a sentinel and checks it. |
| The gain stages could not sit at the density of peak Gmax in the first cut. | A mirror ratio of 8 with an Nx = 1 replica fixed every stage at 8 stripes, 0.75 mA/Nx at 6 mA. | Three Nx = 1 instances at 2.0 mA/Nx and a replica at 3/8 of that density, S21 at tt from 12.6 to 16.5 dB. |
| The density-shifted replica with 38 ohm of degeneration set the gain stage at 3.9 mA. | The stage's internal ohmic drops at 2 mA/Nx were far larger than estimated. | 2.875 rsil units (92.6 ohm), tuned in the whole macro to 0.99 to 1.00 of nominal at tt. |
| A replica tuned against an ideal 0.75 mA source set its stage 3 to 4 % low in the macro. | The branch current from irefdist differs from the ideal source by its drain-voltage error. | The degeneration was tuned in the whole macro. |
| The slow_cold operating point of some benches converged only through ngspice's transient fallback, and one mismatch sample of the bias bench failed to converge with every branch off. | Zero-current npn13G2 instances and long rppd feed chains make the off-state operating point hard. | The bias bench holds the enables high from the start; the slow_cold notes stay open. |
| A sweep of the noise stage at tt and 85 C lost its point at 0.07 mA/Nx in `make density`. | The operating point at the lowest currents stalled in the npn13G2 self-heating network. | Gear integration at reltol 1e-4, and one result file per density, so a missing point reads as missing rather than shifting the others. |
| One sp run with all twelve stage ports and the detector port, noise on, ran for more than 10 minutes a corner in the network tool. | The noise correlation is worked out for every pair of ports. | One two-port run per stage and one for the detector, 50 s for all four corners with two processes. |
| The network cascade gave 11.6 dB at 50 GHz where the sparam bench gave -2.2 dB (tt). | The cascade took every local rail as an AC ground, while the small base-side coils return through the rail's 1.36 pF and its sense resistor. | The rail impedance sits in the cascade; the cascade now lies within 0.15 dB of the sparam bench from 20 to 250 GHz at tt. |
| The detector rose 0.65 mV at slow_hot and 6.4 mV at slow_cold. | 13.5 fF coupled RFOUT into a base whose own capacitance took most of the signal. | The detector takes the last collector (C6) through 97 fF, and an rppd load replaces the rsil load. |
| The detector's rise at slow_hot did not grow with its load: 3.8 mV with 2.9 kohm and 3.9 mV with 3.4 kohm, 10 mV tone at its input (scratch deck of det alone, schematic). | The fold passes about 73 % of the detector's current change to DET, read from the DTAP drop in the same run; a longer fold device (0.5 um) settled slower and gave no more. | Not resolved; the load is held at 2.9 kohm and the conversion is taken as measured. |
| `make` ran the tone at tt for 7.5 minutes. | 50,000 steps of 0.1 ps, sized for a detector time constant of 0.5 ns with a 2.5 ns quiet start. | 0.2 ps steps (27.8 points a cycle) over 3.6 ns, the tone from 1 ns, 18,000 points and 3 min 20 s; the gain reads 0.39 dB under a 0.1 ps run. |
| S21 at 180 GHz stays near 8.8 dB at slow_cold in every network search (`make networks`, cascade, schematic). | Under the droop row the stages' tilt from 150 to 205 GHz differs by 4.3 dB between slow_hot and fast_cold, so S21(180) at slow_cold follows the available gain at 205 GHz (14.8 dB) less seven networks of 0.6 to 1.2 dB each and the detector's load at C6. | Not resolved; the project's row s21_180_reach is missed at slow_cold (RF design notes, section 6). |

## 4. Layout of the noise core

Every figure in this section is from `signoff extract signoff/ncore.toml ncore` or `signoff run signoff/ncore.toml` on the drawn core, or from `signoff sim signoff/nutgbandamp.toml BENCH --corner tt` with the extracted core in the macro, unless stated.

| failure | cause | fix |
|---|---|---|
| LVS found a pnpMPA in place of each keep-alive PMOS. | Magic grows nBuLay under a well that holds a tap, and its GDS reader takes a tapped well narrower than 2.28 um with pdiff in it for a pnpMPA. | The PMOS well is drawn 2.4 um tall, with the tap inside it. |
| DRC failed Cnt.d at the PMOS gate contact and TV1.d at the sense-resistor stack. | Magic's contact output left 0.05 um of GatPoly around the contact and too little TopMetal1 around TopVia1. | Poly 0.1 um wider than the contact, and TopMetal1 0.5 um past the via area. |
| LVS refused the schematic. | The estimated wire loads (Cw) are ideal elements. | They were removed together with the layout key in the macro's configuration. |
| LVS found C and E of every stage shorted after the base and collector runs moved to Metal4. | The collector's via stack up to Metal4 sat under the emitter's Metal3 stub. | The collector stub was moved to the east end of the instance's collector strip. |
| With the coupling caps over the npn rows and the Metal4 base and collector runs in the routing channels, the extracted core gave S11 of -7.86 dB and an NF of 10.02 dB at tt. | The drawn core put 14.7 to 17.6 fF on the bases and 12.8 fF on the collectors against the 3 fF estimates. Schematic runs at tt with 12 fF added on base1 alone gave S11 of -8.83 dB, and with 15 fF and 9 fF added on the bases and collectors of stages 2 and 3 an NF of 9.48 dB. | The coupling caps beside the npn rows with short port straps (S11 -8.23 dB, NF 9.88 dB), then the runs over the npn rows with the stubs stacked straight up (12.1 fF on base1, 9.5 fF on C1, S11 -8.06 dB, NF 9.69 dB). The networks are not yet retuned to the extraction. |
| Schematic runs of the macro, made while extracted runs of the same benches were going, gave exactly the figures of the earlier ncore with its wire loads. | Both kinds of run write the same run folder, so one can read the other's files. | Every figure in the layout notes was taken again with one run at a time, which gave different figures. |
| fault_layout passed unnoticed after the npn row moved east. | The planted slip cut a Metal3 jog that the new floorplan no longer draws. | A new slip that lands the replica bases on the amplifier base run, caught by LVS. |
| The ncore_bias deck stopped with "no such variable". | ngspice's echo does not take an indexed vector element. | Scalars per stage. |

## 5. S21 and NF at slow_hot: recorded attempts

The specification's rows s21_180 and nf_180 stay unmet at slow_hot. The stages' own reach is in the RF design notes, section 1, and the argument from the droop row in section 6. Each attempt below changed one lever in a scratch copy of the project, searched the networks again with density/chain.py at all four corners, and was then run on the schematic with `signoff sim signoff/nutgbandamp.toml BENCH --corner CORNER --samples 0` in that copy. The kept design gives -0.54 dB and 15.87 dB at slow_hot on the same benches.

1. Networks optimised for slow_hot gain with the droop relaxed. The search's droop limit was raised from 2.4 dB to 8 dB at every corner and the weight on S21(180) at slow_hot tripled, with every other term and the stages unchanged. At slow_hot S21(180) rose to 2.59 dB and NF fell to 14.18 dB, with a droop of 8.05 dB there and 8.0 to 8.1 dB at the other corners (S21(180) 19.33 dB at tt, 11.70 dB at slow_cold, 36.16 dB at fast_cold, mu at least 1.16). Without the droop row the networks can favour 150 to 180 GHz, and slow_hot still stays 7.4 dB short of 10 dB, because each stage holds only 1.2 to 2.7 dB of MAG at 180 GHz and seven networks of Q 10 to 15 lose most of it.
2. Noise stages at the density of least noise measure. Stages 1 to 3 ran at 1.1 mA/Nx (8.8 mA each, 440 irefdist units per branch instead of 200), near the least M_min of section 1, and the networks were searched again with the droop held. The specification places the noise stages at the NFmin density and the stage currents stay in the kept design, so this stays a measured alternative. At slow_hot S21(180) rose to 1.78 dB and NF fell to 14.40 dB with a droop of 2.88 dB. At tt S21(180) is 18.74 dB, NF 8.60 dB and the DC power 61.1 mW, over the specification's 50 mW. The noise stages then hold 2.3 dB of MAG each instead of 1.2 dB, but their NFmin rises by 0.6 dB and the later stages still add their noise, so NF stays 4.4 dB over the row.
3. A reactive embedding in the gain stages. A 150 pH coil (Q 12) in series with a 12 um cap_cmim joins the B and C pins of each gain stage and neutralises part of its base-collector capacitance. At 180 GHz and slow_hot it raises a gain stage's MAG from 2.9 to 3.8 dB (stage runs with the embedding, cascade tool), while K falls below 1 at 150 GHz at tt, slow_cold and fast_cold (0.53, 0.81 and 0.22). The networks were searched again with the droop held. At slow_hot S21(180) is -0.54 dB and NF 16.32 dB, no better than the kept design. At slow_cold S21(180) rose to 9.86 dB, but the droop at fast_cold reached 3.18 dB, over the specification's 3 dB, and mu at fast_cold fell to 1.11. The embedding raises a gain stage's MAG at 150 GHz by more than at 180 GHz (3.4 dB against 0.9 dB at slow_hot), which the droop row then takes back, so the kept design has no embedding. A milder 200 pH coil, searched the same way on 2.5 GHz steps, held the droop in the cascade but gave only 9.47 dB at slow_cold and -0.66 dB at slow_hot there, so it was not run on the benches.
