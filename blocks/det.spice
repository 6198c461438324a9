*-------------------------------------------------------------------------------
* det.spice  square-law output detector with folded load
*-------------------------------------------------------------------------------
.subckt det IN DET DTAP IBD DEN VCC VSS

*-------------------------------------------------------------------------------
* Replica and base feed
*-------------------------------------------------------------------------------
* The detector is two separate Nx=1 instances and the replica four, all at
* 0.1 mA each, so IBD (0.4 mA) sets 0.2 mA in the detector. Separate instances
* average the area mismatch, because the detector must have no DC degeneration.
* The two base feeds carry base currents in the ratio 1:2 through resistances
* in the ratio 2:1, so their drops match.
XQR1   IBD   brb   VSS   VSS  npn13G2 Nx=1
XQR2   IBD   brb   VSS   VSS  npn13G2 Nx=1
XQR3   IBD   brb   VSS   VSS  npn13G2 Nx=1
XQR4   IBD   brb   VSS   VSS  npn13G2 Nx=1
XRBR   IBD   brb   VSS        rppd     w=1u   l=4u  b=0
XRBD   IBD   bd    VSS        rppd     w=0.5u l=4u  b=0
XCBR   IBD   VSS              cap_cmim w=10u  l=10u

* The input couples from the last collector through 97 fF, several times the
* junctions' own capacitance, so the junctions take most of that swing.
XCIN   IN    bd               cap_cmim w=8u   l=8u

* detector
XQD1   col   bd    VSS   VSS  npn13G2 Nx=1
XQD2   col   bd    VSS   VSS  npn13G2 Nx=1

*-------------------------------------------------------------------------------
* Collector feed and tap
*-------------------------------------------------------------------------------
* Five rsil units in series carry the detector and fold currents (0.4 mA), so
* the tap drop equals the stages' 2 mA-per-unit sense drop.
XRT1   VCC   tap1  VSS        rsil     w=2u   l=8u  b=0
XRT2   tap1  tap2  VSS        rsil     w=2u   l=8u  b=0
XRT3   tap2  tap3  VSS        rsil     w=2u   l=8u  b=0
XRT4   tap3  tap4  VSS        rsil     w=2u   l=8u  b=0
XRT5   tap4  DTAP  VSS        rsil     w=2u   l=8u  b=0

* PMOS fold, wide to keep the collector high
XMPD   col   col   DTAP  DTAP sg13_lv_pmos w=30u l=0.18u ng=4 ad=5.7p as=7.95p pd=16u ps=31.5u
XMPF   DET   col   DTAP  DTAP sg13_lv_pmos w=30u l=0.18u ng=4 ad=5.7p as=7.95p pd=16u ps=31.5u

*-------------------------------------------------------------------------------
* Disabled state
*-------------------------------------------------------------------------------
* fold held off
XMPE   col   DEN   DTAP  DTAP sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* With IBD off the replica node would float, so a long PMOS feeds it about
* 0.5 uA while DEN is low. This keeps the npn13G2 self-heating network away from
* its zero-current stall.
XMK    IBD   DEN   VCC   VCC  sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

*-------------------------------------------------------------------------------
* Load and filter
*-------------------------------------------------------------------------------
* rppd load, 2.9 kohm at 0.2 mA: 0.59 V at slow_hot, where the fold PMOS has
* the least headroom. rppd moves little over corners, unlike rsil.
XRL    DET   VSS   VSS        rppd     w=1u   l=11u  b=0
XCF    DET   VSS              cap_cmim w=4u   l=4u

*-------------------------------------------------------------------------------
* Wire-load estimates
*-------------------------------------------------------------------------------
CWTAP  DTAP  VSS   40f

.ends det
