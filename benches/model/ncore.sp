NutGbandAmp model: noise stages alone, Y and Cy at 180 GHz
*-------------------------------------------------------------------------------
* ncore.sp  noise stages 1 to 3 as six ports of one run
*-------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include blocks/passives.spice
.include @NETWORKS@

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
* Each collector takes its DC through its own network of the chain behind a
* 1 H choke, so it sits where it sits in the chain (a collector coil of
* 300 pH drops over 0.1 V) while the network stays out of the two-port.
LK1       c1     k1     1
LK2       c2     k2     1
LK3       c3     k3     1
XNET      0 nb1 k1 nb2 k2 nb3 k3 nb4 0 nb5 0 nb6 0 0
+         vcc1 vcc2 vcc3 0 0 0 0 chain_networks

*-------------------------------------------------------------------------------
* ports: base plate and collector of each stage
*-------------------------------------------------------------------------------
VP1       b1     0      dc 0 ac 0 portnum 1 z0 50
VP2       p2     0      dc 0 ac 0 portnum 2 z0 50
CP2       p2     c1     1
VP3       b2     0      dc 0 ac 0 portnum 3 z0 50
VP4       p4     0      dc 0 ac 0 portnum 4 z0 50
CP4       p4     c2     1
VP5       b3     0      dc 0 ac 0 portnum 5 z0 50
VP6       p6     0      dc 0 ac 0 portnum 6 z0 50
CP6       p6     c3     1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
sp lin 1 180e9 180e9 1
wrdata ncore.dat Y_1_1 Y_1_2 Y_2_1 Y_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
+ Y_3_3 Y_3_4 Y_4_3 Y_4_4 Cy_3_3 Cy_3_4 Cy_4_3 Cy_4_4
+ Y_5_5 Y_5_6 Y_6_5 Y_6_6 Cy_5_5 Cy_5_6 Cy_6_5 Cy_6_6
.endc
.end
