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
XKS    fs    VBN   ksw   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u m=2
XKR    fr    VBN   ksw   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u m=2
XKSW   ksw   ON    VSS   VSS  sg13_lv_nmos w=4u    l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* xo falls when the sense drop exceeds REF's, which opens the sink
XMI1   sa    fs    tail  VSS  sg13_lv_nmos w=10u   l=8u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMI2   xo    fr    tail  VSS  sg13_lv_nmos w=10u   l=8u    ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMP1   sa    sa    VCC   VCC  sg13_lv_pmos w=20u   l=8u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u
XMP2   xo    sa    VCC   VCC  sg13_lv_pmos w=20u   l=8u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u

* tail, 2 x 2.5 uA from the shared VBN diode, switched at its foot
XMT    tail  VBN   tsw   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u m=2
XMTS   tsw   ON    VSS   VSS  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* dominant pole, about 0.5 pF
XCC    xo    VCC   cap_cmim w=18u l=18u

* off: output at VCC, so the sink is off
XMPU   xo    ON    VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

*-------------------------------------------------------------------------------
* sink
*-------------------------------------------------------------------------------
XMD    dg    xo    VCC   VCC  sg13_lv_pmos w=60u   l=8u    ng=6 ad=11.4p  as=14.4p  pd=62.3u  ps=63.0u
XMSD   dg    dg    VSS   VSS  sg13_lv_nmos w=1u    l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMSK   IB    dg    VSS   VSS  sg13_lv_nmos w=1u    l=1u    ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u m={ksink}

* wire-load estimates
CWX    xo    VSS   10f
CWS    SENSE VSS   20f

.ends bloop
