density sweep of one common-emitter stage
*-------------------------------------------------------------------------------
* cestage.sp  common-emitter stage for the density sweep
*-------------------------------------------------------------------------------
@LIBS@
.temp @TEMP@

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
* source impedance and base choke
*-------------------------------------------------------------------------------
Vsrc     src   0      dc 0 ac 0
Rs       src   s1     50
Ls       s1    s2     1e-18
Cs       s2    s3     1
Lchoke   s3    0      1
Vbase    s3    b      0

*-------------------------------------------------------------------------------
* collector held at VCE, output current sensed noiselessly
*-------------------------------------------------------------------------------
Ecol     cn    0      x 0 1
Vcol     c     cn     dc @VCE@ ac 0
Hout     out   0      Vcol 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach current @CURRENTS@
  alter ibias dc = $current

  alter rs = 50
  alter ls = 1e-18
  alter cs = 1
  alter vsrc acmag = 1
  alter vcol acmag = 0
  ac lin 1 180e9 180e9
  let ibase = i(vbase)
  let icol = -i(vcol)
  wrdata ydrive1.dat v(b) ibase v(c) icol
  destroy all

  alter vsrc acmag = 0
  alter vcol acmag = 1
  ac lin 1 180e9 180e9
  let ibase = i(vbase)
  let icol = -i(vcol)
  wrdata ydrive2.dat v(b) ibase v(c) icol
  destroy all

  alter vcol acmag = 0
@NOISERUNS@
end
.endc
.end
