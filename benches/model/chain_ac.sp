NutGbandAmp model: whole chain S-parameters at 180 GHz
*-------------------------------------------------------------------------------
* chain_ac.sp  two-port .ac of the whole macro, port 1 then port 2 driven
*-------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include blocks/nutgbandamp.spice

*-------------------------------------------------------------------------------
* supplies and reference
*-------------------------------------------------------------------------------
VCC       vcc    0      {vdd}
VDD       vdd    0      {vdd}
IREF_SINK iref   0      DC 50u

*-------------------------------------------------------------------------------
* ports: 1 V EMF behind 50 ohm
*-------------------------------------------------------------------------------
VP1       port1  0      dc 0 ac 1
RP1       port1  rfin   50
VP2       port2  0      dc 0 ac 0
RP2       port2  rfout  50

*-------------------------------------------------------------------------------
* macro in normal mode
*-------------------------------------------------------------------------------
XDUT rfin rfout det iref 0 vdd vdd vdd vdd vdd vdd vdd
+    0 0 0 0 0 0 0 0 inlo inhi vcc 0 nutgbandamp
CDET      det    0      100f
CINLO     inlo   0      5f
CINHI     inhi   0      5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 3 179e9 181e9
wrdata chain_sp1.dat v(rfin) v(rfout) v(port1) v(port2)

alter vp1 acmag = 0
alter vp2 acmag = 1
ac lin 3 179e9 181e9
wrdata chain_sp2.dat v(rfin) v(rfout) v(port1) v(port2)
.endc
.end
