NutGbandAmp model: rails of the noise stages, Y and Cy at 180 GHz
*-------------------------------------------------------------------------------
* ncore_rail.sp  local rails VCC1 to VCC3 of the noise stages
*-------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include blocks/passives.spice

*-------------------------------------------------------------------------------
* supplies and bias
*-------------------------------------------------------------------------------
* Branches 1 to 3 on. The others are off and held by 1 Mohm, so no node floats.
VCC       vcc    0      {vdd}
IREF_SINK iref   0      DC 50u
XREF      iref vcc vcc vcc 0 0 0 0 0 0 ib1 ib2 ib3 ib4 ib5 ib6 ibd ibt on1 on2 on3 on4 on5 on6 ond ref vbn vcc 0 irefdist
RIB4      ib4    0      1meg
RIB5      ib5    0      1meg
RIB6      ib6    0      1meg
RIBD      ibd    0      1meg
RIBT      ibt    0      1meg

*-------------------------------------------------------------------------------
* noise stages with their emitter returns
*-------------------------------------------------------------------------------
XCORE     b1 b2 b3 c1 c2 c3 e1 e2 e3 vcc1 vcc2 vcc3 ib1 ib2 ib3
+         vcc vcc vcc vcc 0 ncore
XER1      e1     0      eret
XER2      e2     0      eret
XER3      e3     0      eret

*-------------------------------------------------------------------------------
* bias loops of stages 1 to 3
*-------------------------------------------------------------------------------
XBL1      vcc1 ref ib1 on1 vbn vcc 0 bloop
XBL2      vcc2 ref ib2 on2 vbn vcc 0 bloop
XBL3      vcc3 ref ib3 on3 vbn vcc 0 bloop

*-------------------------------------------------------------------------------
* collector feeds
*-------------------------------------------------------------------------------
* Each collector takes its DC from its rail through a 1 H choke. The
* networks stay out, because their coils belong to the network runs.
LK1       c1     vcc1   1
LK2       c2     vcc2   1
LK3       c3     vcc3   1

*-------------------------------------------------------------------------------
* ports: the local rails, each behind a 1 F DC block
*-------------------------------------------------------------------------------
* Bases and collectors sit on 50 ohm, as between networks.
RB1       b1     0      50
CC1       c1     t1     1
RC1       t1     0      50
RB2       b2     0      50
CC2       c2     t2     1
RC2       t2     0      50
RB3       b3     0      50
CC3       c3     t3     1
RC3       t3     0      50
VP1       p1     0      dc 0 ac 0 portnum 1 z0 50
CP1       p1     vcc1   1
VP2       p2     0      dc 0 ac 0 portnum 2 z0 50
CP2       p2     vcc2   1
VP3       p3     0      dc 0 ac 0 portnum 3 z0 50
CP3       p3     vcc3   1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
sp lin 1 180e9 180e9 1
wrdata ncore_rail.dat Y_1_1 Cy_1_1 Y_2_2 Cy_2_2 Y_3_3 Cy_3_3
.endc
.end
