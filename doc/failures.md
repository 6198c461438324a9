# Design failures

Each entry names the failure as it was met, its cause and the fix. Figures are from schematic runs at tt unless stated.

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
