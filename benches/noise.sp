NutGbandAmp noise figure at 180 GHz
*-------------------------------------------------------------------------------
* noise.sp  .noise from a 50 ohm source into a 50 ohm load
*-------------------------------------------------------------------------------

.include blocks/nutgbandamp.spice

*-------------------------------------------------------------------------------
* supplies and reference
*-------------------------------------------------------------------------------
VCC       vcc    0      {vdd}
VDD       vdd    0      {vdd}
IREF_SINK iref   0      DC 50u

*-------------------------------------------------------------------------------
* source and load
*-------------------------------------------------------------------------------
VSRC      src    0      dc 0 ac 1
RSRC      src    rfin   50

* The load is noiseless, because a two-port's noise figure leaves out the
* noise of whatever follows it.
RLOAD     rfout  0      50     noisy=0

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

* KLU breaks .noise, so the default solver stays on.
noise v(rfout) vsrc lin 3 179e9 181e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum

* Band sweep for the datasheet plot. nf_180_db reads noise.dat alone.
noise v(rfout) vsrc lin 81 100e9 260e9
setplot noise3
wrdata noise_band.dat inoise_spectrum onoise_spectrum
.endc
.end
