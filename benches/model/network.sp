NutGbandAmp model: one network alone, Y and Cy at 180 GHz
*-------------------------------------------------------------------------------
* network.sp  one network of the top level as a two-port
*-------------------------------------------------------------------------------

.include @HEADER@
.include blocks/passives.spice
.include @NETWORKS@

*-------------------------------------------------------------------------------
* networks
*-------------------------------------------------------------------------------
* The rails VCC1 to VCC6 are AC ground here. In the chain each is decoupled
* by 1.36 pF (0.65 ohm at 180 GHz) inside its stage.
XNET      rfin b1 c1 b2 c2 b3 c3 b4 c4 b5 c5 b6 c6 rfout
+         0 0 0 0 0 0 0 chain_networks

*-------------------------------------------------------------------------------
* ports: the network's input and output
*-------------------------------------------------------------------------------
* sp slows steeply with the number of ports (4 s for 9, over 20 s for 10), so
* each network has a run of its own. The others stay in place, unported.
VP1       @INPUT@  0    dc 0 ac 0 portnum 1 z0 50
VP2       @OUTPUT@ 0    dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
sp lin 1 180e9 180e9 1
wrdata @NAME@.dat Y_1_1 Y_1_2 Y_2_1 Y_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc
.end
