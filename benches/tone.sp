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
* 11.25 mV EMF behind 50 ohm is -35 dBm available. The tone starts at 2.5 ns,
* five times the detector's slowest time constant (about 0.5 ns, from a run of
* the detector alone), and runs as long again.
VSRC      src    0      dc 0 sin(0 11.25m 180e9 2.5n)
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
tran 0.1p 5n 0 0.1p
wrdata tone.dat v(src) v(rfout) v(det)
.endc
.end
