NutGbandAmp model: gain stages alone, Y and Cy at 180 GHz
*-------------------------------------------------------------------------------
* gstage.sp  gain stages 4 to 6 as six ports of one run
*-------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include blocks/passives.spice
.include @NETWORKS@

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
* Each collector takes its DC through its own network of the chain behind a
* 1 H choke, so it sits where it sits in the chain (a collector coil of
* 300 pH drops over 0.1 V) while the network stays out of the two-port.
LK4       c4     k4     1
LK5       c5     k5     1
LK6       c6     k6     1
XNET      0 nb1 0 nb2 0 nb3 0 nb4 k4 nb5 k5 nb6 k6 0
+         0 0 0 vcc4 vcc5 vcc6 0 chain_networks

*-------------------------------------------------------------------------------
* ports: base plate and collector of each stage
*-------------------------------------------------------------------------------
VP1       b4     0      dc 0 ac 0 portnum 1 z0 50
VP2       p2     0      dc 0 ac 0 portnum 2 z0 50
CP2       p2     c4     1
VP3       b5     0      dc 0 ac 0 portnum 3 z0 50
VP4       p4     0      dc 0 ac 0 portnum 4 z0 50
CP4       p4     c5     1
VP5       b6     0      dc 0 ac 0 portnum 5 z0 50
VP6       p6     0      dc 0 ac 0 portnum 6 z0 50
CP6       p6     c6     1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
sp lin 1 180e9 180e9 1
wrdata gstage.dat Y_1_1 Y_1_2 Y_2_1 Y_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
+ Y_3_3 Y_3_4 Y_4_3 Y_4_4 Cy_3_3 Cy_3_4 Cy_4_3 Cy_4_4
+ Y_5_5 Y_5_6 Y_6_5 Y_6_6 Cy_5_5 Cy_5_6 Cy_6_5 Cy_6_6
.endc
.end
