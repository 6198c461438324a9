NutGbandAmp model: detector alone with a 180 GHz tone
*-------------------------------------------------------------------------------
* det_tone.sp  detector rise and settling for one tone amplitude
*-------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

*-------------------------------------------------------------------------------
* supplies and bias
*-------------------------------------------------------------------------------
* Detector branch on. The others are off and held by 1 Mohm, so no node floats.
VCC       vcc    0      {vdd}
IREF_SINK iref   0      DC 50u
XREF      iref 0 0 0 0 0 0 vcc 0 0 ib1 ib2 ib3 ib4 ib5 ib6 ibd ibt on1 on2 on3 on4 on5 on6 ond ref vbn vcc 0 irefdist
RIB1      ib1    0      1meg
RIB2      ib2    0      1meg
RIB3      ib3    0      1meg
RIB4      ib4    0      1meg
RIB5      ib5    0      1meg
RIB6      ib6    0      1meg
RIBT      ibt    0      1meg

*-------------------------------------------------------------------------------
* detector and tone
*-------------------------------------------------------------------------------
* The tone is applied from 1 ohm and read at IN itself. It starts at 0.1 ns
* and lasts until the run stops, which the model bench sets.
XDET      in det dtap ibd vcc vcc 0 det
CDET      det    0      100f
VTONE     src    0      dc 0 sin(0 @AMPLITUDE@ 180e9 0.1n)
RTONE     src    in     1

.option interp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(det)
* 0.2 ps steps, as in the tone bench
tran 0.2p @STOP@ 0 0.2p
wrdata @NAME@.dat v(in) v(det)
.endc
.end
