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
XLIN     RFIN    VSS     VSS      coil    l=301.9p
XTIN     RFIN    nb1     VSS      line    l=1.0p    c=0.1f
XLB1     nb1     VSS     VSS      coil    l=18.2p
XFB1     nb1     B1               capfeed c=134.0f

*-------------------------------------------------------------------------------
* interstage 1 to 2
*-------------------------------------------------------------------------------
XLC1     C1      VCC1    VSS      coil    l=301.3p
XT1      C1      nb2     VSS      line    l=13.1p   c=1.3f
XLB2     nb2     VCC1    VSS      coil    l=12.8p
XFB2     nb2     B2               capfeed c=621.4f

*-------------------------------------------------------------------------------
* interstage 2 to 3
*-------------------------------------------------------------------------------
XLC2     C2      VCC2    VSS      coil    l=303.3p
XT2      C2      nb3     VSS      line    l=18.4p   c=4.1f
XLB3     nb3     VCC2    VSS      coil    l=47.7p
XFB3     nb3     B3               capfeed c=609.2f

*-------------------------------------------------------------------------------
* interstage 3 to 4
*-------------------------------------------------------------------------------
XLC3     C3      VCC3    VSS      coil    l=35.4p
XT3      C3      nb4     VSS      line    l=26.9p   c=9.9f
XLB4     nb4     VCC3    VSS      coil    l=304.7p
XFB4     nb4     B4               capfeed c=615.3f

*-------------------------------------------------------------------------------
* interstage 4 to 5
*-------------------------------------------------------------------------------
XLC4     C4      VCC4    VSS      coil    l=284.4p
XT4      C4      nb5     VSS      line    l=11.7p   c=10.5f
XLB5     nb5     VCC4    VSS      coil    l=12.5p
XFB5     nb5     B5               capfeed c=615.3f

*-------------------------------------------------------------------------------
* interstage 5 to 6
*-------------------------------------------------------------------------------
XLC5     C5      VCC5    VSS      coil    l=310.0p
XT5      C5      nb6     VSS      line    l=37.8p   c=9.2f
XLB6     nb6     VCC5    VSS      coil    l=302.0p
XFB6     nb6     B6               capfeed c=615.3f

*-------------------------------------------------------------------------------
* output network
*-------------------------------------------------------------------------------
XLC6     C6      VCC6    VSS      coil    l=33.9p
XT6      C6      nout    VSS      line    l=14.0p   c=10.0f
XFOUT    nout    ncout            capfeed c=521.9f
XCOUT    ncout   RFOUT   cap_cmim w=18.6u l=18.6u
* The shunt coil keeps a resistive path at RFOUT below the band for stability.
XLOUT    RFOUT   VSS     VSS      coil    l=50.9p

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
XCORE    B1 B2 B3 C1 C2 C3 E1 E2 E3 VCC1 VCC2 VCC3 IB1 IB2 IB3
+        EN1 EN2 EN3 VCC VSS ncore

*-------------------------------------------------------------------------------
* gain stages 4 to 6
*-------------------------------------------------------------------------------
XG4      B4  C4  E4  VCC4  IB4  EN4  VCC  VSS  gstage
XG5      B5  C5  E5  VCC5  IB5  EN5  VCC  VSS  gstage
XG6      B6  C6  E6  VCC6  IB6  EN6  VCC  VSS  gstage

*-------------------------------------------------------------------------------
* detector, bias distribution and self-test path
*-------------------------------------------------------------------------------
* The detector takes the last collector, which swings more than RFOUT, and
* its input capacitance is part of the output network.
XDET     C6    DET DTAP IBD DEN VCC VSS det
XREF     IREF EN1 EN2 EN3 EN4 EN5 EN6 DEN CEN PD
+        IB1 IB2 IB3 IB4 IB5 IB6 IBD IBT VCC VSS irefdist
XMUX     VCC1 VCC2 VCC3 VCC4 VCC5 VCC6 DTAP SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+        SNS VCC VSS smux
XCMP     SNS IBT CEN INLO INHI VCC VSS wcmp

.ends nutgbandamp
