*-------------------------------------------------------------------------------
* netlist_sections.spice  ruled sections for the section reader's tests
*-------------------------------------------------------------------------------
.subckt amp RFIN RFOUT B1 C1 VSS

*-------------------------------------------------------------------------------
* input network
*-------------------------------------------------------------------------------
* shunt coil at the pad
XLIN     RFIN    VSS     VSS      coil    l=100p
XTIN     RFIN    nb1     VSS      line    l=10p
+        c=4f
XFB1     nb1     B1               capfeed c=100f

*-------------------------------------------------------------------------------
* output network
*-------------------------------------------------------------------------------
XLC1     C1      RFOUT   VSS      coil    l=50p

*-------------------------------------------------------------------------------
* spare network
*-------------------------------------------------------------------------------
* nothing placed yet

*-------------------------------------------------------------------------------
* spare network
*-------------------------------------------------------------------------------

.ends amp
