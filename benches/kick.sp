NutGbandAmp ring-down of the whole chain after a kick
*-------------------------------------------------------------------------------
* kick.sp  all stages on, a 2 ps kick, no tone
*-------------------------------------------------------------------------------

.include blocks/nutgbandamp.spice

*-------------------------------------------------------------------------------
* supplies, reference and normal-mode controls
*-------------------------------------------------------------------------------

VCC       vcc   0   {vdd}
VDD       vdd   0   {vdd}
IREF_SINK iref  0   DC 50u

*-------------------------------------------------------------------------------
* 20 mV kick for 2 ps from 50 ohm, 50 ohm load
*-------------------------------------------------------------------------------

* The kick's spectrum is flat to about 200 GHz, so it excites any loop mode
* between the stages, not only the band.
VSRC  src    0      pwl(0 0 20p 0 20.5p 20m 22p 20m 22.5p 0)
RSRC  src    rfin   50
RLOAD rfout  0      50
CDET  det    0      100f
CLO   inlo   0      5f
CHI   inhi   0      5f

*-------------------------------------------------------------------------------
* macro
*-------------------------------------------------------------------------------

XDUT rfin rfout det iref 0 vdd vdd vdd vdd vdd vdd vdd
+    0 0 0 0 0 0 0 0 inlo inhi vcc 0 nutgbandamp

*-------------------------------------------------------------------------------
* run
*-------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save src rfout
tran 0.1p 620p 0 0.1p
linearize v(src) v(rfout)
wrdata kick.dat v(src) v(rfout)
.endc

.end
