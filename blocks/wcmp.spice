*-------------------------------------------------------------------------------
* wcmp.spice  threshold ladder and window comparator
*-------------------------------------------------------------------------------
.subckt wcmp SNS IBT CEN INLO INHI VCC VSS

*-------------------------------------------------------------------------------
* Threshold ladder
*-------------------------------------------------------------------------------
* IBT carries 0.1 mA, one twentieth of the 2 mA per sense unit. Thirteen units
* give VCC - 0.65 V_N at vlo and all 27 give VCC - 1.35 V_N at the IBT pin,
* so w = 0.35.
XRL1   VCC   lad1  VSS  rsil w=2u l=8u b=0
XRL2   lad1  lad2  VSS  rsil w=2u l=8u b=0
XRL3   lad2  lad3  VSS  rsil w=2u l=8u b=0
XRL4   lad3  lad4  VSS  rsil w=2u l=8u b=0
XRL5   lad4  lad5  VSS  rsil w=2u l=8u b=0
XRL6   lad5  lad6  VSS  rsil w=2u l=8u b=0
XRL7   lad6  lad7  VSS  rsil w=2u l=8u b=0
XRL8   lad7  lad8  VSS  rsil w=2u l=8u b=0
XRL9   lad8  lad9  VSS  rsil w=2u l=8u b=0
XRL10  lad9  lad10 VSS  rsil w=2u l=8u b=0
XRL11  lad10 lad11 VSS  rsil w=2u l=8u b=0
XRL12  lad11 lad12 VSS  rsil w=2u l=8u b=0
XRL13  lad12 vlo   VSS  rsil w=2u l=8u b=0
XRL14  vlo   lad14 VSS  rsil w=2u l=8u b=0
XRL15  lad14 lad15 VSS  rsil w=2u l=8u b=0
XRL16  lad15 lad16 VSS  rsil w=2u l=8u b=0
XRL17  lad16 lad17 VSS  rsil w=2u l=8u b=0
XRL18  lad17 lad18 VSS  rsil w=2u l=8u b=0
XRL19  lad18 lad19 VSS  rsil w=2u l=8u b=0
XRL20  lad19 lad20 VSS  rsil w=2u l=8u b=0
XRL21  lad20 lad21 VSS  rsil w=2u l=8u b=0
XRL22  lad21 lad22 VSS  rsil w=2u l=8u b=0
XRL23  lad22 lad23 VSS  rsil w=2u l=8u b=0
XRL24  lad23 lad24 VSS  rsil w=2u l=8u b=0
XRL25  lad24 lad25 VSS  rsil w=2u l=8u b=0
XRL26  lad25 lad26 VSS  rsil w=2u l=8u b=0
XRL27  lad26 IBT   VSS  rsil w=2u l=8u b=0

*-------------------------------------------------------------------------------
* Enable and bias
*-------------------------------------------------------------------------------
XPE    cenb   CEN    VCC    VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNE    cenb   CEN    VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u

* 16 uA reference for the comparators, off with CEN
XMBS   rtop   cenb   VCC    VCC  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XRB    rtop   nb     VSS        rppd w=0.5u l=100u b=0
XMBD   nb     nb     VSS    VSS  sg13_lv_nmos w=4u    l=2u    ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u m=2
XMBZ   nb     cenb   VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u

*-------------------------------------------------------------------------------
* Sense sink
*-------------------------------------------------------------------------------
* One sixteenth of the reference, about 1 uA at tt. With no rail selected it
* pulls SNS past both thresholds within 55 ns at slow_cold, and on a selected
* rail it adds at most 0.7 mV through the switch and the sense resistor.
XMSK   SNS    nb     VSS    VSS  sg13_lv_nmos w=0.5u  l=2u    ng=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

*-------------------------------------------------------------------------------
* Input level shift
*-------------------------------------------------------------------------------
* The inputs sit within 0.1 V of VCC, too high for an NMOS pair with PMOS loads
* and out of reach of a PMOS pair. Three matched NMOS followers move SNS and
* both thresholds down by one gate-source voltage first.
XFS    VCC    SNS    ssns   VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XFL    VCC    vlo    slo    VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XFH    VCC    IBT    shi    VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XKS    ssns   nb     VSS    VSS  sg13_lv_nmos w=16u   l=8u    ng=2 ad=3.04p  as=5.44p  pd=16.76u ps=33.4u
XKL    slo    nb     VSS    VSS  sg13_lv_nmos w=16u   l=8u    ng=2 ad=3.04p  as=5.44p  pd=16.76u ps=33.4u
XKH    shi    nb     VSS    VSS  sg13_lv_nmos w=16u   l=8u    ng=2 ad=3.04p  as=5.44p  pd=16.76u ps=33.4u

*-------------------------------------------------------------------------------
* Low comparator
*-------------------------------------------------------------------------------
* ylo falls when SNS is below vlo
XMAlo  dllo   slo    tllo   VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XMBlo  xlo    ssns   tllo   VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XMLlo  dllo   dllo   VCC    VCC  sg13_lv_pmos w=10u   l=2u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMMlo  xlo    dllo   VCC    VCC  sg13_lv_pmos w=10u   l=2u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMTlo  tllo   nb     VSS    VSS  sg13_lv_nmos w=4u    l=2u    ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u m=2
XMGlo  ylo    xlo    VCC    VCC  sg13_lv_pmos w=10u   l=2u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMKlo  ylo    nb     VSS    VSS  sg13_lv_nmos w=4u    l=2u    ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMZlo  ylo    cenb   VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u

*-------------------------------------------------------------------------------
* High comparator
*-------------------------------------------------------------------------------
* yhi falls when SNS is above the IBT pin
XMAhi  dlhi   ssns   tlhi   VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XMBhi  xhi    shi    tlhi   VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XMLhi  dlhi   dlhi   VCC    VCC  sg13_lv_pmos w=10u   l=2u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMMhi  xhi    dlhi   VCC    VCC  sg13_lv_pmos w=10u   l=2u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMThi  tlhi   nb     VSS    VSS  sg13_lv_nmos w=4u    l=2u    ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u m=2
XMGhi  yhi    xhi    VCC    VCC  sg13_lv_pmos w=10u   l=2u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMKhi  yhi    nb     VSS    VSS  sg13_lv_nmos w=4u    l=2u    ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMZhi  yhi    cenb   VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u

*-------------------------------------------------------------------------------
* Output gating
*-------------------------------------------------------------------------------
XPOlo  norlo  ylo    VCC    VCC  sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.762p as=0.762p pd=5.16u  ps=5.16u
XPClo  INLO   cenb   norlo  VCC  sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.762p as=0.762p pd=5.16u  ps=5.16u
XNOlo  INLO   ylo    VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XNClo  INLO   cenb   VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPOhi  norhi  yhi    VCC    VCC  sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.762p as=0.762p pd=5.16u  ps=5.16u
XPChi  INHI   cenb   norhi  VCC  sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.762p as=0.762p pd=5.16u  ps=5.16u
XNOhi  INHI   yhi    VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XNChi  INHI   cenb   VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u

*-------------------------------------------------------------------------------
* Wire-load estimates
*-------------------------------------------------------------------------------
CWLO   vlo    VSS    30f
CWHI   IBT    VSS    30f
CWOL   INLO   VSS    20f
CWOH   INHI   VSS    20f

.ends wcmp
