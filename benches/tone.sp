NutGbandAmp 180 GHz tone through the whole macro
*-------------------------------------------------------------------------------
* tone.sp  -35 dBm tone at 180 GHz, gain and detector rise
*-------------------------------------------------------------------------------

.include blocks/nutgbandamp.spice

*-------------------------------------------------------------------------------
* supplies and reference
*-------------------------------------------------------------------------------
VCC       vcc    0      {vdd}
VDD       vdd    0      {vdd}
IREF_SINK iref   0      DC 50u

*-------------------------------------------------------------------------------
* tone source and load
*-------------------------------------------------------------------------------
* 11.25 mV EMF behind 50 ohm is -35 dBm available. The detector's slowest time
* constant is at most 0.56 ns (slow_hot), so the tone runs 2.8 ns, five of
* them, after a 0.8 ns quiet start.
* The datasheet's detector sweep moves the EMF with --at vtone=VOLTS.
.param vtone = 11.25m
VSRC      src    0      dc 0 sin(0 {vtone} 180e9 0.8n)
RSRC      src    rfin   50
RLOAD     rfout  0      50

*-------------------------------------------------------------------------------
* macro in normal mode
*-------------------------------------------------------------------------------
XDUT rfin rfout det iref 0 vdd vdd vdd vdd vdd vdd vdd
+    0 0 0 0 0 0 0 0 inlo inhi vcc 0 nutgbandamp
CDET      det    0      100f
CINLO     inlo   0      5f
CINHI     inhi   0      5f

.option interp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout) v(det)
* 0.2 ps steps give 27.8 points a cycle and 18,000 points in all
tran 0.2p 3.6n 0 0.2p
wrdata tone.dat v(src) v(rfout) v(det)
.endc
.end
