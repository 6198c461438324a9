*-------------------------------------------------------------------------------
* nutgbandamp.spice  six-stage G-band LNA with bias and self-test
*-------------------------------------------------------------------------------
.include blocks/passives.spice

.subckt nutgbandamp RFIN RFOUT DET IREF PD EN1 EN2 EN3 EN4 EN5 EN6 DEN
+ SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CEN INLO INHI VCC VSS

*-------------------------------------------------------------------------------
* input network
*-------------------------------------------------------------------------------
* The shunt coil also gives RFIN its DC and low-frequency return.
XLIN     RFIN    VSS     VSS      coil    l=288.6p
XTIN     RFIN    nb1     VSS      line    l=1.0p    c=0.1f
XLB1     nb1     VSS     VSS      coil    l=19.1p
XFB1     nb1     B1               capfeed c=94.9f

*-------------------------------------------------------------------------------
* interstage 1 to 2
*-------------------------------------------------------------------------------
XLC1     C1      VCC1    VSS      coil    l=150.9p
XT1      C1      nb2     VSS      line    l=15.0p   c=1.5f
XLB2     nb2     VCC1    VSS      coil    l=14.1p
XFB2     nb2     B2               capfeed c=603.2f

*-------------------------------------------------------------------------------
* interstage 2 to 3
*-------------------------------------------------------------------------------
XLC2     C2      VCC2    VSS      coil    l=300.3p
XT2      C2      nb3     VSS      line    l=19.3p   c=2.9f
XLB3     nb3     VCC2    VSS      coil    l=41.0p
XFB3     nb3     B3               capfeed c=561.8f

*-------------------------------------------------------------------------------
* interstage 3 to 4
*-------------------------------------------------------------------------------
XLC3     C3      VCC3    VSS      coil    l=35.1p
XT3      C3      nb4     VSS      line    l=26.4p   c=8.6f
XLB4     nb4     VCC3    VSS      coil    l=301.9p
XFB4     nb4     B4               capfeed c=603.2f

*-------------------------------------------------------------------------------
* interstage 4 to 5
*-------------------------------------------------------------------------------
XLC4     C4      VCC4    VSS      coil    l=300.5p
XT4      C4      nb5     VSS      line    l=13.4p   c=13.6f
XLB5     nb5     VCC4    VSS      coil    l=10.7p
XFB5     nb5     B5               capfeed c=603.2f

*-------------------------------------------------------------------------------
* interstage 5 to 6
*-------------------------------------------------------------------------------
XLC5     C5      VCC5    VSS      coil    l=301.2p
XT5      C5      nb6     VSS      line    l=40.5p   c=6.3f
XLB6     nb6     VCC5    VSS      coil    l=300.1p
XFB6     nb6     B6               capfeed c=603.2f

*-------------------------------------------------------------------------------
* output network
*-------------------------------------------------------------------------------
XLC6     C6      VCC6    VSS      coil    l=38.0p
XT6      C6      nout    VSS      line    l=8.4p   c=6.2f
XFOUT    nout    ncout            capfeed c=603.2f
XCOUT    ncout   RFOUT   cap_cmim w=20.0u l=20.0u
* The shunt coil keeps a resistive path at RFOUT below the band for stability.
XLOUT    RFOUT   VSS     VSS      coil    l=53.7p

*-------------------------------------------------------------------------------
* emitter returns
*-------------------------------------------------------------------------------
XER1     E1      VSS     eret
XER2     E2      VSS     eret
XER3     E3      VSS     eret
XER4     E4      VSS     eret
XER5     E5      VSS     eret
XER6     E6      VSS     eret

*-------------------------------------------------------------------------------
* noise stages 1 to 3
*-------------------------------------------------------------------------------
* Each keep-alive and the detector's fold switch take their branch's own on
* node from irefdist, not the EN or DEN pin, so they follow PD as well.
XCORE    B1 B2 B3 C1 C2 C3 E1 E2 E3 VCC1 VCC2 VCC3 IB1 IB2 IB3
+        ON1 ON2 ON3 VCC VSS ncore

*-------------------------------------------------------------------------------
* gain stages 4 to 6
*-------------------------------------------------------------------------------
XG4      B4  C4  E4  VCC4  IB4  ON4  VCC  VSS  gstage
XG5      B5  C5  E5  VCC5  IB5  ON5  VCC  VSS  gstage
XG6      B6  C6  E6  VCC6  IB6  ON6  VCC  VSS  gstage

*-------------------------------------------------------------------------------
* bias loops
*-------------------------------------------------------------------------------
* Each loop holds its stage's sense drop at REF by sinking part of the
* branch current from the replica node.
XBL1     VCC1 REF IB1 ON1 VBN VCC VSS bloop
XBL2     VCC2 REF IB2 ON2 VBN VCC VSS bloop
XBL3     VCC3 REF IB3 ON3 VBN VCC VSS bloop
XBL4     VCC4 REF IB4 ON4 VBN VCC VSS bloop
XBL5     VCC5 REF IB5 ON5 VBN VCC VSS bloop
XBL6     VCC6 REF IB6 ON6 VBN VCC VSS bloop

*-------------------------------------------------------------------------------
* detector, bias distribution and self-test path
*-------------------------------------------------------------------------------
* The detector takes the last collector, which swings more than RFOUT, and
* its input capacitance is part of the output network.
XDET     C6    DET DTAP IBD OND VCC VSS det
XREF     IREF EN1 EN2 EN3 EN4 EN5 EN6 DEN CEN PD
+        IB1 IB2 IB3 IB4 IB5 IB6 IBD IBT ON1 ON2 ON3 ON4 ON5 ON6 OND REF VBN
+        VCC VSS irefdist
XMUX     VCC1 VCC2 VCC3 VCC4 VCC5 VCC6 DTAP SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+        SNS VCC VSS smux
XCMP     SNS IBT CEN INLO INHI VCC VSS wcmp

.ends nutgbandamp
