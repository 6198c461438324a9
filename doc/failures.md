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
