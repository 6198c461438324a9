NutGbandAmp model: rails of the gain stages, Y and Cy at 180 GHz
*-------------------------------------------------------------------------------
* gstage_rail.sp  local rails VCC4 to VCC6 of the gain stages
*-------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include blocks/passives.spice

*-------------------------------------------------------------------------------
* supplies and bias
*-------------------------------------------------------------------------------
* Branches 4 to 6 on. The others are off and held by 1 Mohm, so no node floats.
VCC       vcc    0      {vdd}
IREF_SINK iref   0      DC 50u
XREF      iref 0 0 0 vcc vcc vcc 0 0 0 ib1 ib2 ib3 ib4 ib5 ib6 ibd ibt on1 on2 on3 on4 on5 on6 ond ref vbn vcc 0 irefdist
RIB1      ib1    0      1meg
RIB2      ib2    0      1meg
RIB3      ib3    0      1meg
RIBD      ibd    0      1meg
RIBT      ibt    0      1meg

*-------------------------------------------------------------------------------
* gain stages with their emitter returns
*-------------------------------------------------------------------------------
XG4       b4  c4  e4  vcc4  ib4  vcc  vcc  0  gstage
XG5       b5  c5  e5  vcc5  ib5  vcc  vcc  0  gstage
XG6       b6  c6  e6  vcc6  ib6  vcc  vcc  0  gstage
XER4      e4     0      eret
XER5      e5     0      eret
XER6      e6     0      eret

*-------------------------------------------------------------------------------
* bias loops of stages 4 to 6
*-------------------------------------------------------------------------------
XBL4      vcc4 ref ib4 on4 vbn vcc 0 bloop
XBL5      vcc5 ref ib5 on5 vbn vcc 0 bloop
XBL6      vcc6 ref ib6 on6 vbn vcc 0 bloop

*-------------------------------------------------------------------------------
* collector feeds
*-------------------------------------------------------------------------------
* Each collector takes its DC from its rail through a 1 H choke. The
* networks stay out, because their coils belong to the network runs.
LK4       c4     vcc4   1
LK5       c5     vcc5   1
LK6       c6     vcc6   1

*-------------------------------------------------------------------------------
* ports: the local rails, each behind a 1 F DC block
*-------------------------------------------------------------------------------
* Bases and collectors sit on 50 ohm, as between networks.
RB1       b4     0      50
CC1       c4     t1     1
RC1       t1     0      50
RB2       b5     0      50
CC2       c5     t2     1
RC2       t2     0      50
RB3       b6     0      50
CC3       c6     t3     1
RC3       t3     0      50
VP1       p1     0      dc 0 ac 0 portnum 1 z0 50
CP1       p1     vcc4   1
VP2       p2     0      dc 0 ac 0 portnum 2 z0 50
CP2       p2     vcc5   1
VP3       p3     0      dc 0 ac 0 portnum 3 z0 50
CP3       p3     vcc6   1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
sp lin 1 180e9 180e9 1
wrdata gstage_rail.dat Y_1_1 Cy_1_1 Y_2_2 Cy_2_2 Y_3_3 Cy_3_3
.endc
.end
