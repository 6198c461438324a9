NutGbandAmp ncore stage currents under irefdist and the bias loops
*-------------------------------------------------------------------------------
* ncore_bias.sp  noise stage currents with loops and network loads
*-------------------------------------------------------------------------------
.include blocks/passives.spice
.include blocks/irefdist.spice
.include blocks/bloop.spice

*-------------------------------------------------------------------------------
* supply, reference and bias distribution
*-------------------------------------------------------------------------------
* Branches 1 to 3 on and PD low. The others are off and held by 1 Mohm, so no
* node floats.
VCC       vcc    0      pwl(0 0 100n {vdd})
IREF_SINK iref   0      pwl(0 0 100n 50u)
XREF      iref vcc vcc vcc 0 0 0 0 0 0 ib1 ib2 ib3 ib4 ib5 ib6 ibd ibt
+         on1 on2 on3 on4 on5 on6 ond ref vbn vcc 0 irefdist
RIB4      ib4    0      1meg
RIB5      ib5    0      1meg
RIB6      ib6    0      1meg
RIBD      ibd    0      1meg
RIBT      ibt    0      1meg

*-------------------------------------------------------------------------------
* bias loops of stages 1 to 3
*-------------------------------------------------------------------------------
XBL1      VCC1 ref ib1 on1 vbn vcc 0 bloop
XBL2      VCC2 ref ib2 on2 vbn vcc 0 bloop
XBL3      VCC3 ref ib3 on3 vbn vcc 0 bloop

*-------------------------------------------------------------------------------
* noise stages
*-------------------------------------------------------------------------------
XCORE     B1 B2 B3 col1 col2 col3 E1 E2 E3 VCC1 VCC2 VCC3 ib1 ib2 ib3
+         on1 on2 on3 vcc 0 ncore

* The ammeters sit at the collector pins, not on the collector coils alone,
* because each collector also takes DC from its rail through the next base
* coil and the interstage line, the lower-resistance path.
VIC1      C1     col1   0
VIC2      C2     col2   0
VIC3      C3     col3   0

*-------------------------------------------------------------------------------
* input network
*-------------------------------------------------------------------------------
RRFIN    RFIN    0      50
XLIN     RFIN    0      0        coil    l=288.6p
XTIN     RFIN    nb1    0        line    l=1.0p    c=0.1f
XLB1     nb1     0      0        coil    l=19.1p
XFB1     nb1     B1              capfeed c=94.9f

*-------------------------------------------------------------------------------
* interstage 1 to 2
*-------------------------------------------------------------------------------
XLC1     C1      VCC1   0        coil    l=150.9p
XT1      C1      nb2    0        line    l=15.0p   c=1.5f
XLB2     nb2     VCC1   0        coil    l=14.1p
XFB2     nb2     B2              capfeed c=603.2f

*-------------------------------------------------------------------------------
* interstage 2 to 3
*-------------------------------------------------------------------------------
XLC2     C2      VCC2   0        coil    l=300.3p
XT2      C2      nb3    0        line    l=19.3p   c=2.9f
XLB3     nb3     VCC2   0        coil    l=41.0p
XFB3     nb3     B3              capfeed c=561.8f

*-------------------------------------------------------------------------------
* interstage 3 to 4
*-------------------------------------------------------------------------------
* Stage 4's input is its 603 fF coupling cap into 50 ohm.
XLC3     C3      VCC3   0        coil    l=35.1p
XT3      C3      nb4    0        line    l=26.4p   c=8.6f
XLB4     nb4     VCC3   0        coil    l=301.9p
XFB4     nb4     B4              capfeed c=603.2f
XCB4     B4      b4in            cap_cmim w=20.0u l=20.0u
RB4      b4in    0      50

*-------------------------------------------------------------------------------
* emitter returns
*-------------------------------------------------------------------------------
XER1     E1      0      eret
XER2     E2      0      eret
XER3     E3      0      eret

*-------------------------------------------------------------------------------
* run and figures
*-------------------------------------------------------------------------------
.control
set num_threads=1
save i(vic1) i(vic2) i(vic3)
tran 1n 1.6u

* A failed measure keeps the value it held, so each starts from a sentinel of
* the wrong sign and is checked before use.
let ic1 = -1
let ic2 = -1
let ic3 = -1
meas tran ic1 avg i(vic1) from=1.4u to=1.6u
meas tran ic2 avg i(vic2) from=1.4u to=1.6u
meas tran ic3 avg i(vic3) from=1.4u to=1.6u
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
