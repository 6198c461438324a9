NutGbandAmp model: detector input alone, Y and Cy at 180 GHz
*-------------------------------------------------------------------------------
* det_sp.sp  detector input admittance and noise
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
* detector, loaded as in the chain's benches
*-------------------------------------------------------------------------------
XDET      in det dtap ibd vcc vcc 0 det
CDET      det    0      100f

*-------------------------------------------------------------------------------
* ports
*-------------------------------------------------------------------------------
* sp takes two ports, so the second sits on a lone resistor.
VP1       in     0      dc 0 ac 0 portnum 1 z0 50
VP2       p2     0      dc 0 ac 0 portnum 2 z0 50
RP2       p2     0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
sp lin 1 180e9 180e9 1
wrdata det_sp.dat Y_1_1 Cy_1_1
.endc
.end
