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

* The input couples from the last collector through 14 fF. Behind 97 fF the
* junctions took a quarter of the output power, 1.2 dB of S21 at every
* corner, which the slow_cold gain row cannot spare.
XCIN   IN    bd               cap_cmim w=3u   l=3u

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

* PMOS diode and tap copy. The copy keeps the load of the first cut, so the
* tap current and its spread stay what the self-test window was set for.
XMPD   col   col   DTAP  DTAP sg13_lv_pmos w=30u l=0.18u ng=4 ad=5.7p as=7.95p pd=16u ps=31.5u
XMPF   tcopy col   DTAP  DTAP sg13_lv_pmos w=30u l=0.18u ng=4 ad=5.7p as=7.95p pd=16u ps=31.5u
XRF    tcopy VSS   VSS        rppd     w=1u   l=11u  b=0

* Fold copy of twice the detector current, on a tap of its own with the
* same drop
XRG1   VCC   gtap1 VSS        rsil     w=2u   l=8u  b=0
XRG2   gtap1 gtap2 VSS        rsil     w=2u   l=8u  b=0
XRG3   gtap2 gtap3 VSS        rsil     w=2u   l=8u  b=0
XRG4   gtap3 gtap4 VSS        rsil     w=2u   l=8u  b=0
XRG5   gtap4 gtap  VSS        rsil     w=2u   l=8u  b=0
XMPG   fold  col   gtap  gtap sg13_lv_pmos w=60u l=0.18u ng=8 ad=11.4p as=15.9p pd=32u ps=63u

*-------------------------------------------------------------------------------
* Quiescent subtraction
*-------------------------------------------------------------------------------
* Three dummy detector instances with no input sink 1.5 times the detector's
* quiescent current from the fold node, so only half of it, and twice the
* rectified current, reach the load. Their base feed is scaled for the same
* drop as the detector's, and they track it over corners and temperature.
XQS1   fold  bs    VSS   VSS  npn13G2 Nx=1
XQS2   fold  bs    VSS   VSS  npn13G2 Nx=1
XQS3   fold  bs    VSS   VSS  npn13G2 Nx=1
XRBS   IBD   bs    VSS        rppd     w=0.75u l=4u b=0

* Cascode into the load. It holds the fold node near 0.7 V, which keeps the
* dummy instances out of saturation, and isolates the load from the short
* fold devices' output conductance, which cost 30 % of the rise before.
XMPC   DET   vcb   fold  fold sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=12u ps=22u

* cascode gate at VCC/8
XRV1   VCC   vcb1  VSS        rppd     w=0.5u l=20u b=0
XRV2   vcb1  vcb2  VSS        rppd     w=0.5u l=20u b=0
XRV3   vcb2  vcb3  VSS        rppd     w=0.5u l=20u b=0
XRV4   vcb3  vcb4  VSS        rppd     w=0.5u l=20u b=0
XRV5   vcb4  vcb5  VSS        rppd     w=0.5u l=20u b=0
XRV6   vcb5  vcb6  VSS        rppd     w=0.5u l=20u b=0
XRV7   vcb6  vcb   VSS        rppd     w=0.5u l=20u b=0
XRV8   vcb   VSS   VSS        rppd     w=0.5u l=20u b=0
XCV    vcb   VSS              cap_cmim w=10u  l=10u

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
* rppd load, 3.0 kohm at tt and 3.4 kohm at slow_hot
XRL    DET   VSS   VSS        rppd     w=1u   l=11.5u b=0
XCF    DET   VSS              cap_cmim w=2u   l=2u

*-------------------------------------------------------------------------------
* Wire-load estimates
*-------------------------------------------------------------------------------
CWTAP  DTAP  VSS   40f

.ends det
