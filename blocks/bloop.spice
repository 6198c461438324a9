*-------------------------------------------------------------------------------
* bloop.spice  slow bias loop holding one stage's sense drop
*-------------------------------------------------------------------------------
* The stage's branch feeds its replica more than the replica needs, and this
* loop sinks the excess from the replica node until the sense drop equals REF.
* Both are rsil unit drops of IREF ratios, so the stage current is a unit
* count times IREF whatever the hbt, res and cap corners do.
.subckt bloop SENSE REF IB ON VBN VCC VSS ksink=40

*-------------------------------------------------------------------------------
* error amplifier
*-------------------------------------------------------------------------------
* SENSE and REF sit within 0.1 V of VCC, so matched NMOS followers move both
* down by one gate-source voltage before the NMOS pair, as in wcmp.
XFS    VCC   SENSE fs    VSS  sg13_lv_nmos w=10u   l=8u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XFR    VCC   REF   fr    VSS  sg13_lv_nmos w=10u   l=8u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XKS    fs    VBN   VSS   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u m=2
XKR    fr    VBN   VSS   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u m=2

* xo falls when the sense drop exceeds REF's, which opens the sink
XMI1   sa    fs    tail  VSS  sg13_lv_nmos w=10u   l=8u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMI2   xo    fr    tail  VSS  sg13_lv_nmos w=10u   l=8u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMP1   sa    sa    VCC   VCC  sg13_lv_pmos w=6u    l=4u    ng=1 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
XMP2   xo    sa    VCC   VCC  sg13_lv_pmos w=6u    l=4u    ng=1 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u

* tail, 2 x 2.5 uA from the shared VBN diode
* The amplifier stays biased while its stage is off, because floating
* follower and tail nodes stopped the operating point at -20 C. ON gates the
* output alone, and PD removes VBN.
XMT    tail  VBN   VSS   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u m=2

* dominant pole, 0.2 pF with the sink gate
XCC    xo    VCC   cap_cmim w=11.5u l=11.5u

* off: output at VCC, so the sink is off
XMPU   xo    ON    VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

*-------------------------------------------------------------------------------
* sink
*-------------------------------------------------------------------------------
XMD    dg    xo    VCC   VCC  sg13_lv_pmos w=6u    l=1u    ng=1 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
XMSD   dg    dg    VSS   VSS  sg13_lv_nmos w=1u    l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMSK   IB    dg    VSS   VSS  sg13_lv_nmos w=1u    l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u m={ksink}

* wire-load estimates
CWX    xo    VSS   10f
CWS    SENSE VSS   20f

.ends bloop
