*-------------------------------------------------------------------------------
* irefdist.spice  reference current distribution to the stage mirrors
*-------------------------------------------------------------------------------
.subckt irefdist IREF EN1 EN2 EN3 EN4 EN5 EN6 DEN CEN PD
+ IB1 IB2 IB3 IB4 IB5 IB6 IBD IBT ON1 ON2 ON3 ON4 ON5 ON6 OND REF VBN VCC VSS

*-------------------------------------------------------------------------------
* Reference and gate bus
*-------------------------------------------------------------------------------
* Every PMOS of the mirror is the same 20u/1u unit at 2.5 uA, so each branch
* ratio is a unit count. At 0.125 uA/um the units sit in weak inversion, which
* keeps their saturation voltage near 100 mV at -20 C for the replica stack.
XMR0   rtop  rtop  VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=20
XCR0   IREF  IREF  rtop  VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=20

* The branch gates add up to some 34000 um2, and IREF alone recharges them
* too slowly after a branch is switched on. The bus is therefore driven by a
* 160-unit diode at eight times IREF.
XPTR   gr    PD    rtop  VCC  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XNTR   gr    pdb   rtop  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XPUR   gr    pdb   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* The copy of IREF is cascoded from the IREF pin, as the reference is, so both
* sit at the same source-drain voltage. Without it the copy ran 11 % low at
* slow_cold, where the NMOS diode stack left it 0.13 V.
XMR1   drvm  gr    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=20
XCR1   drvc  IREF  drvm  VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=20

* 1:8 NMOS mirror, its output cascode biased one diode above the input, so
* both bottom devices see the same drain voltage
XMDD   drvc  drvc  VSS   VSS  sg13_lv_nmos w=40u   l=8u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XMDO   drvo  drvc  VSS   VSS  sg13_lv_nmos w=40u   l=8u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u  m=8
XMDK   bus   vcas  drvo  VSS  sg13_lv_nmos w=5u    l=0.5u  ng=1 ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u  m=8
XMR2   vcas  gr    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=2
XMDB   vcas  vcas  vmid  VSS  sg13_lv_nmos w=0.5u  l=0.5u  ng=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMDA   vmid  vmid  VSS   VSS  sg13_lv_nmos w=4u    l=8u    ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XNDR   drvc  PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* The bus diode's drain sits about 0.1 V above its gate, so its source-drain
* voltage lies between those of the noise and the gain branches.
XMRB   busd  bus   VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=160
XRBD   busd  bus   VSS        rppd w=2u l=2u b=0

* power-down inverter
XPP    pdb   PD    VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNP    pdb   PD    VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u

*-------------------------------------------------------------------------------
* Gated branches
*-------------------------------------------------------------------------------
* A branch is on when its enable is high and PD is low. Its gate then joins the
* gate bus through a transmission gate; otherwise the gate is pulled to
* VCC. No switch sits in series with a branch drain. A stage branch carries
* 1.5 times its replica's nominal current, and the stage's bias loop sinks
* the excess.

* The ports ON1 to ON6 and OND are the nodes on1 to on6 and onD themselves,
* because ngspice folds case. They drive the keep-alives of the stages and the
* detector, so a branch turned off by PD leaves no replica at zero current.

* stage 1, 0.75 mA
XPA1  off1  EN1   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XPB1  off1  pdb   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNA1  off1  EN1   mid1  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XNB1  mid1  pdb   VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPI1  on1   off1  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNI1  on1   off1  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPT1  g1    off1  bus   VCC  sg13_lv_pmos w=20u   l=0.13u ng=4 ad=3.8p   as=5.3p   pd=21.5u  ps=32.1u
XNT1  g1    on1   bus   VSS  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u
XPU1  g1    on1   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMB1  IB1   g1    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=300

* stage 2, 0.75 mA
XPA2  off2  EN2   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XPB2  off2  pdb   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNA2  off2  EN2   mid2  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XNB2  mid2  pdb   VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPI2  on2   off2  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNI2  on2   off2  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPT2  g2    off2  bus   VCC  sg13_lv_pmos w=20u   l=0.13u ng=4 ad=3.8p   as=5.3p   pd=21.5u  ps=32.1u
XNT2  g2    on2   bus   VSS  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u
XPU2  g2    on2   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMB2  IB2   g2    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=300

* stage 3, 0.75 mA
XPA3  off3  EN3   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XPB3  off3  pdb   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNA3  off3  EN3   mid3  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XNB3  mid3  pdb   VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPI3  on3   off3  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNI3  on3   off3  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPT3  g3    off3  bus   VCC  sg13_lv_pmos w=20u   l=0.13u ng=4 ad=3.8p   as=5.3p   pd=21.5u  ps=32.1u
XNT3  g3    on3   bus   VSS  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u
XPU3  g3    on3   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMB3  IB3   g3    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=300

* stage 4, 0.75 mA
XPA4  off4  EN4   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XPB4  off4  pdb   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNA4  off4  EN4   mid4  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XNB4  mid4  pdb   VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPI4  on4   off4  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNI4  on4   off4  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPT4  g4    off4  bus   VCC  sg13_lv_pmos w=20u   l=0.13u ng=4 ad=3.8p   as=5.3p   pd=21.5u  ps=32.1u
XNT4  g4    on4   bus   VSS  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u
XPU4  g4    on4   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMB4  IB4   g4    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=300

* stage 5, 0.75 mA
XPA5  off5  EN5   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XPB5  off5  pdb   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNA5  off5  EN5   mid5  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XNB5  mid5  pdb   VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPI5  on5   off5  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNI5  on5   off5  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPT5  g5    off5  bus   VCC  sg13_lv_pmos w=20u   l=0.13u ng=4 ad=3.8p   as=5.3p   pd=21.5u  ps=32.1u
XNT5  g5    on5   bus   VSS  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u
XPU5  g5    on5   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMB5  IB5   g5    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=300

* stage 6, 0.75 mA
XPA6  off6  EN6   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XPB6  off6  pdb   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNA6  off6  EN6   mid6  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XNB6  mid6  pdb   VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPI6  on6   off6  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNI6  on6   off6  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPT6  g6    off6  bus   VCC  sg13_lv_pmos w=20u   l=0.13u ng=4 ad=3.8p   as=5.3p   pd=21.5u  ps=32.1u
XNT6  g6    on6   bus   VSS  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u
XPU6  g6    on6   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMB6  IB6   g6    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=300

* detector replica, 0.4 mA
XPAD  offD  DEN   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XPBD  offD  pdb   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNAD  offD  DEN   midD  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XNBD  midD  pdb   VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPID  onD   offD  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNID  onD   offD  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPTD  gD    offD  bus   VCC  sg13_lv_pmos w=20u   l=0.13u ng=4 ad=3.8p   as=5.3p   pd=21.5u  ps=32.1u
XNTD  gD    onD   bus   VSS  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u
XPUD  gD    onD   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBD  IBD   gD    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=160

* ladder, 0.1 mA
XPAT  offT  CEN   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XPBT  offT  pdb   VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNAT  offT  CEN   midT  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XNBT  midT  pdb   VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPIT  onT   offT  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u  ps=2.92u
XNIT  onT   offT  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u  ps=2.16u
XPTT  gT    offT  bus   VCC  sg13_lv_pmos w=20u   l=0.13u ng=4 ad=3.8p   as=5.3p   pd=21.5u  ps=32.1u
XNTT  gT    onT   bus   VSS  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u
XPUT  gT    onT   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

*-------------------------------------------------------------------------------
* Bias loop reference and tail bias
*-------------------------------------------------------------------------------
* On whenever PD is low. REF sits 20 rsil units of the 2 mA unit below VCC at
* one twentieth of that current, which is the nominal sense drop V_N of every
* stage, so each loop holds its stage at a unit count times IREF.
XPTA  gA    PD    bus   VCC  sg13_lv_pmos w=20u   l=0.13u ng=4 ad=3.8p   as=5.3p   pd=21.5u  ps=32.1u
XNTA  gA    pdb   bus   VSS  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u
XPUA  gA    pdb   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* tail bias, one unit into the VBN diode
XMBL  VBN   gA    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u
XMNL  VBN   VBN   VSS   VSS  sg13_lv_nmos w=2u    l=4u    ng=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XNDL  VBN   PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* reference string, 20 units from VCC
XRR1  VCC   ref1  VSS  rsil w=2u l=8u b=0
XRR2  ref1  ref2  VSS  rsil w=2u l=8u b=0
XRR3  ref2  ref3  VSS  rsil w=2u l=8u b=0
XRR4  ref3  ref4  VSS  rsil w=2u l=8u b=0
XRR5  ref4  ref5  VSS  rsil w=2u l=8u b=0
XRR6  ref5  ref6  VSS  rsil w=2u l=8u b=0
XRR7  ref6  ref7  VSS  rsil w=2u l=8u b=0
XRR8  ref7  ref8  VSS  rsil w=2u l=8u b=0
XRR9  ref8  ref9  VSS  rsil w=2u l=8u b=0
XRR10 ref9  ref10 VSS  rsil w=2u l=8u b=0
XRR11 ref10 ref11 VSS  rsil w=2u l=8u b=0
XRR12 ref11 ref12 VSS  rsil w=2u l=8u b=0
XRR13 ref12 ref13 VSS  rsil w=2u l=8u b=0
XRR14 ref13 ref14 VSS  rsil w=2u l=8u b=0
XRR15 ref14 ref15 VSS  rsil w=2u l=8u b=0
XRR16 ref15 ref16 VSS  rsil w=2u l=8u b=0
XRR17 ref16 ref17 VSS  rsil w=2u l=8u b=0
XRR18 ref17 ref18 VSS  rsil w=2u l=8u b=0
XRR19 ref18 ref19 VSS  rsil w=2u l=8u b=0
XRR20 ref19 REF   VSS  rsil w=2u l=8u b=0

* cascoded 1:1 sink of 0.1 mA, as the ladder's
XMBR  rsnkc gA    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=40
XMRC  rsnkc rsnkc rsnkg VSS  sg13_lv_nmos w=10u   l=0.5u  ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMRD  rsnkg rsnkg VSS   VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XMRO  rsnko rsnkg VSS   VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XMRK  REF   rsnkc rsnko VSS  sg13_lv_nmos w=10u   l=0.5u  ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XNDR2 rsnkc PD    VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

*-------------------------------------------------------------------------------
* Ladder sink
*-------------------------------------------------------------------------------
* Cascoded 1:1 sink. The stacked input diodes give the bottom pair equal drain
* voltages and leave the branch PMOS near the source-drain voltage of the stage
* branches, because a plain mirror runs high on both counts.
XMBT  sinkc gT    VCC   VCC  sg13_lv_pmos w=20u   l=1u    ng=2 ad=3.8p   as=6.8p   pd=20.76u ps=41.36u m=40
XMNC   sinkc sinkc sinkg VSS  sg13_lv_nmos w=10u   l=0.5u  ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XMND   sinkg sinkg VSS   VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XMNO   sinko sinkg VSS   VSS  sg13_lv_nmos w=40u   l=2u    ng=4 ad=7.6p   as=10.6p  pd=41.5u  ps=42.0u
XMNK   IBT   sinkc sinko VSS  sg13_lv_nmos w=10u   l=0.5u  ng=1 ad=3.4p   as=3.4p   pd=20.7u  ps=20.7u
XNDT   sinkc offT  VSS   VSS  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

*-------------------------------------------------------------------------------
* Wire-load estimates
*-------------------------------------------------------------------------------
CWREF  IREF  VSS   40f
CWBUS  bus   VSS   200f
CWB1   IB1   VSS   40f
CWB2   IB2   VSS   40f
CWB3   IB3   VSS   40f
CWB4   IB4   VSS   60f
CWB5   IB5   VSS   60f
CWB6   IB6   VSS   60f
CWBD   IBD   VSS   60f
CWBT   IBT   VSS   40f
CWREF2 REF   VSS   120f
CWVBN  VBN   VSS   120f

.ends irefdist
