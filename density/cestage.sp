density sweep of one common-emitter stage
*-------------------------------------------------------------------------------
* cestage.sp  common-emitter stage for the density sweep
*-------------------------------------------------------------------------------
@LIBS@
.temp @TEMP@
.option reltol=1e-4 method=gear

*-------------------------------------------------------------------------------
* device and emitter return
*-------------------------------------------------------------------------------
@DEVICES@
Rret     e     ret    0.5
Lret     ret   x      0.7p

* The emitter is fed from an ideal current source behind a 1 F bypass, so the
* sweep sets the collector current exactly and node x is an AC ground.
Cret     x     0      1
Ibias    x     neg    1m
Vneg     neg   0      -3

*-------------------------------------------------------------------------------
* ports, DC blocks and chokes
*-------------------------------------------------------------------------------
Vport1   p1    0      dc 0 ac 1 portnum 1 z0 50
Cblock1  p1    b      1
Lchoke1  b     0      1

Ecol     cn    0      x 0 1
Vcol     cbias cn     dc @VCE@
Lchoke2  cbias c      1
Cblock2  p2    c      1
Vport2   p2    0      dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
