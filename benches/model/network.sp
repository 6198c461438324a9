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
* A network's own rail is its third port, and the bench terminates it with
* the rail admittance of the stage block that decouples it. Taking the rail as
* AC ground put the model 0.7 dB above the chain at every corner. The other
* rails sit on VSS.
XNET      rfin b1 c1 b2 c2 b3 c3 b4 c4 b5 c5 b6 c6 rfout
+         @RAILS@ 0 chain_networks

*-------------------------------------------------------------------------------
* ports: the network's input, output and rail
*-------------------------------------------------------------------------------
* sp slows steeply with the number of ports (4 s for 9, over 20 s for 10), so
* each network has a run of its own. The others stay in place, unported.
VP1       @INPUT@  0    dc 0 ac 0 portnum 1 z0 50
VP2       @OUTPUT@ 0    dc 0 ac 0 portnum 2 z0 50
@RAILPORT@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
sp lin 1 180e9 180e9 1
wrdata @NAME@.dat @VECTORS@
.endc
.end
