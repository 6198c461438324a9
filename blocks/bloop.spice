*-------------------------------------------------------------------------------
* bloop.spice  slow bias loop holding one stage's sense drop
*-------------------------------------------------------------------------------
* The stage's branch feeds its replica more than the replica needs, and this
* loop sinks the excess from the replica node until the sense drop equals REF.
* Both are rsil unit drops of IREF ratios, so the stage current is a unit
* count times IREF whatever the hbt, res and cap corners do.
.subckt bloop SENSE REF IB ON VBN VCC VSS

*-------------------------------------------------------------------------------
* error amplifier
*-------------------------------------------------------------------------------
* SENSE and REF sit within 0.1 V of VCC, so matched NMOS followers move both
* down by one gate-source voltage before the NMOS pair, as in wcmp.
XFS    VCC   SENSE fs    VSS  sg13_lv_nmos w=20u   l=8u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u
XFR    VCC   REF   fr    VSS  sg13_lv_nmos w=20u   l=8u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u
XKS    fs    VBN   VSS   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u m=4
XKR    fr    VBN   VSS   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u m=4

* xo falls when the sense drop exceeds REF's, which opens the sink
XMI1   sa    fs    tail  VSS  sg13_lv_nmos w=20u   l=4u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u
XMI2   xo    fr    tail  VSS  sg13_lv_nmos w=20u   l=4u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u
XMP1   sa    sa    VCC   VCC  sg13_lv_pmos w=12u   l=2u    ng=2 ad=2.28p  as=4.08p  pd=12.76u ps=25.36u
XMP2   xo    sa    VCC   VCC  sg13_lv_pmos w=12u   l=2u    ng=2 ad=2.28p  as=4.08p  pd=12.76u ps=25.36u

* tail, 4 x 2.5 uA from the shared VBN diode, for slew at enable
* The amplifier stays biased while its stage is off, because floating
* follower and tail nodes stopped the operating point at -20 C. ON gates the
* output alone, and PD removes VBN.
XMT    tail  VBN   VSS   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u m=4

* While the stage is off the first stage's output is held at the mirror
* diode, where the second stage balances, so the loop starts from its
* working point and not from the rail.
XMPN   xo    onb   sa    VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMPP   xo    ON    sa    VCC  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

*-------------------------------------------------------------------------------
* second stage and sink
*-------------------------------------------------------------------------------
* Miller-compensated second stage. XM2 matches the load diode at half the
* tail current, so the first stage balances with no systematic offset.
XM2    yo    xo    VCC   VCC  sg13_lv_pmos w=12u   l=2u    ng=2 ad=2.28p  as=4.08p  pd=12.76u ps=25.36u
XML    yo    VBN   VSS   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u m=2
XCM    xo    yo    cap_cmim w=14u l=14u

* The sink gate is clamped to VSS while the stage is off. Without the clamp
* the Miller cap coupled the supply ramp into it, and the sink drained the
* keep-alive current from the replica through power-down.
XPI    onb   ON    VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNI    onb   ON    VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XMYC   yo    onb   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* The 800 ohm source resistor sets the sink's transconductance near 1.2 mS
* whatever its current, so the loop's bandwidth moves little over corners.
XMS    IB    yo    ss    VSS  sg13_lv_nmos w=20u   l=0.5u  ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u
XRS    ss    VSS   VSS  rppd w=1u l=3u b=0

* wire-load estimates
CWX    xo    VSS   10f
CWS    SENSE VSS   20f

.ends bloop
