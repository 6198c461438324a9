NutGbandAmp ncore stage currents from ideal branch currents
*-------------------------------------------------------------------------------
* ncore_bias.sp  collector current of each noise stage at 0.5 mA per branch
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* supply, branch currents and enables
*-------------------------------------------------------------------------------
VCC       vcc    0      {vdd}
IB1       vcc    ib1    DC 0.5m
IB2       vcc    ib2    DC 0.5m
IB3       vcc    ib3    DC 0.5m

*-------------------------------------------------------------------------------
* collectors fed from the local rails through ammeters, emitter returns
*-------------------------------------------------------------------------------
VC1       vccl1  c1     0
VC2       vccl2  c2     0
VC3       vccl3  c3     0
RE1       e1     0      0.5
RE2       e2     0      0.5
RE3       e3     0      0.5
RB1       b1     0      50
RB2       b2     0      50
RB3       b3     0      50

XDUT b1 b2 b3 c1 c2 c3 e1 e2 e3 vccl1 vccl2 vccl3 ib1 ib2 ib3
+    vcc vcc vcc vcc 0 ncore

.control
set num_threads=1
save i(vc1) i(vc2) i(vc3)
tran 10p 3n

* A failed measure keeps the value it held, so each starts from a sentinel of
* the wrong sign and is checked before use.
let ic1 = -1
let ic2 = -1
let ic3 = -1
meas tran ic1 avg i(vc1) from=2n to=3n
meas tran ic2 avg i(vc2) from=2n to=3n
meas tran ic3 avg i(vc3) from=2n to=3n
if ic1 gt 0
  if ic2 gt 0
    if ic3 gt 0
      let ratio1 = ic1 / 4m
      let ratio2 = ic2 / 4m
      let ratio3 = ic3 / 4m
      let worst = ratio1
      if abs(ratio2 - 1) gt abs(worst - 1)
        let worst = ratio2
      end
      if abs(ratio3 - 1) gt abs(worst - 1)
        let worst = ratio3
      end
      echo "ic1_ratio = $&ratio1"
      echo "ic2_ratio = $&ratio2"
      echo "ic3_ratio = $&ratio3"
      echo "ic_worst_ratio = $&worst"
    else
      echo "ncore_bias: stage 3 current measure failed"
    end
  else
    echo "ncore_bias: stage 2 current measure failed"
  end
else
  echo "ncore_bias: stage 1 current measure failed"
end
.endc
.end
