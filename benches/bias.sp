NutGbandAmp bias bench: each self-test state against the comparator's own trip points
*-------------------------------------------------------------------------------
* bias.sp  sense drops against the comparator trip points
*-------------------------------------------------------------------------------

.include blocks/nutgbandamp.spice

*-------------------------------------------------------------------------------
* Supplies and reference
*-------------------------------------------------------------------------------
VCC        vcc      0        {vdd}
VDD        vdd      0        {vdd}
IREF_SINK  iref     0        DC 50u

*-------------------------------------------------------------------------------
* Control pins
*-------------------------------------------------------------------------------
* One source a pin, so that the control block can set each self-test state.
* Every pin reaches the macro through 50 ohm and a kit buffer.
VEN1       en1_src  0        0
VEN2       en2_src  0        0
VEN3       en3_src  0        0
VEN4       en4_src  0        0
VEN5       en5_src  0        0
VEN6       en6_src  0        0
* DEN rises only in the transient that enters the detector's state (below)
VDEN       den_src  0        DC 0 PWL(0 0 20n 0 30n {vdd})
VCEN       cen_src  0        {vdd}
VPD        pd_src   0        0
VSEL1      sel1_src 0        0
VSEL2      sel2_src 0        0
VSEL3      sel3_src 0        0
VSEL4      sel4_src 0        0
VSEL5      sel5_src 0        0
VSEL6      sel6_src 0        0
VSEL7      sel7_src 0        0

RSEN1      en1_src  en1_in   50
RSEN2      en2_src  en2_in   50
RSEN3      en3_src  en3_in   50
RSEN4      en4_src  en4_in   50
RSEN5      en5_src  en5_in   50
RSEN6      en6_src  en6_in   50
RSDEN      den_src  den_in   50
RSCEN      cen_src  cen_in   50
RSPD       pd_src   pd_in    50
RSSEL1     sel1_src sel1_in  50
RSSEL2     sel2_src sel2_in  50
RSSEL3     sel3_src sel3_in  50
RSSEL4     sel4_src sel4_in  50
RSSEL5     sel5_src sel5_in  50
RSSEL6     sel6_src sel6_in  50
RSSEL7     sel7_src sel7_in  50

XB_EN1     en1      en1_in   vdd 0 sg13g2_buf_1
XB_EN2     en2      en2_in   vdd 0 sg13g2_buf_1
XB_EN3     en3      en3_in   vdd 0 sg13g2_buf_1
XB_EN4     en4      en4_in   vdd 0 sg13g2_buf_1
XB_EN5     en5      en5_in   vdd 0 sg13g2_buf_1
XB_EN6     en6      en6_in   vdd 0 sg13g2_buf_1
XB_DEN     den      den_in   vdd 0 sg13g2_buf_1
XB_CEN     cen      cen_in   vdd 0 sg13g2_buf_1
XB_PD      pd       pd_in    vdd 0 sg13g2_buf_1
XB_S1      sel1     sel1_in  vdd 0 sg13g2_buf_1
XB_S2      sel2     sel2_in  vdd 0 sg13g2_buf_1
XB_S3      sel3     sel3_in  vdd 0 sg13g2_buf_1
XB_S4      sel4     sel4_in  vdd 0 sg13g2_buf_1
XB_S5      sel5     sel5_in  vdd 0 sg13g2_buf_1
XB_S6      sel6     sel6_in  vdd 0 sg13g2_buf_1
XB_S7      sel7     sel7_in  vdd 0 sg13g2_buf_1

*-------------------------------------------------------------------------------
* RF ports and loads
*-------------------------------------------------------------------------------
RIN        rfin     0        50
ROUT       rfout    0        50
CDET       det      0        100f
CLO        inlo     0        20f
CHI        inhi     0        20f

*-------------------------------------------------------------------------------
* Macro
*-------------------------------------------------------------------------------
XDUT rfin rfout det iref pd en1 en2 en3 en4 en5 en6 den
+    sel1 sel2 sel3 sel4 sel5 sel6 sel7 cen inlo inhi vcc 0 nutgbandamp

*-------------------------------------------------------------------------------
* Trip-point probes
*-------------------------------------------------------------------------------
* A bench current drawn from each sensed rail moves its drop until INLO or
* INHI flips, so every edge is read through the comparator of the same sample.
IX1        xdut.vcc1 0       DC 0
IX2        xdut.vcc2 0       DC 0
IX3        xdut.vcc3 0       DC 0
IX4        xdut.vcc4 0       DC 0
IX5        xdut.vcc5 0       DC 0
IX6        xdut.vcc6 0       DC 0
IX7        xdut.dtap 0       DC 0

*-------------------------------------------------------------------------------
* Resistance gauge
*-------------------------------------------------------------------------------
* One rsil unit outside the macro carries the 2 mA unit current, so its drop
* is the nominal sense drop V_N at whatever corner the run is at.
IGAUGE     gauge    0        DC 2m
XRGAUGE    vcc      gauge    0   rsil w=2u l=8u b=0

*-------------------------------------------------------------------------------
* Run and figures
*-------------------------------------------------------------------------------
.control
set num_threads=1

* A 1e12 ohm shunt at every node keeps the matrix from going singular
* when a poly resistor pinches in an early Newton step at an off stage.
option rshunt=1e12
save vcc gauge inlo inhi xdut.vcc1 xdut.vcc2 xdut.vcc3 xdut.vcc4 xdut.vcc5
+ xdut.vcc6 xdut.dtap xdut.ib1 xdut.ib2 xdut.ib3 xdut.ib4 xdut.ib5 xdut.ib6
+ xdut.ibd
let vsup = @vcc[dc]
let vhalf = vsup/2
let missing = 0
let margin = 1000
let stage_margin = 1000
let det_margin = 1000
let ratio_min = 1000
let ratio_max = -1000

* Every stage runs in every state, and only the state's own stage is turned
* off while its trip points are read. With the other stages near zero current
* single mismatch samples found no operating point at slow_cold and slow_hot.
* A rail carries its own stage's current alone, so the other stages do not
* move its reading.
foreach j 1 2 3 4 5 6
  alter VEN$j dc = $&vsup
end

foreach k 1 2 3 4 5 6 7

  * probe range up to 1.6 of the nominal current, which holds both flips
  if $k < 4
    let inom = 4m
  else
    if $k < 7
      let inom = 6m
    else
      let inom = 0.4m
    end
  end
  let ihi = 1.6*inom
  let istep = inom/100

  * Trip points: the rail selected with its stage off, ladder and comparator
  * on, and a bench current drawn through its sense resistor. The stage's bias
  * loop would cancel a probe on a running stage, so the edges are read here,
  * through the same resistor, switch and comparator of the same sample.
  if $k < 7
    alter VEN$k dc = 0
  end
  alter VSEL$k dc = $&vsup
  dc IX$k 0 $&ihi $&istep
  if $k < 7
    let vdrop = v(vcc) - v(xdut.vcc$k)
  else
    let vdrop = v(vcc) - v(xdut.dtap)
  end
  let vnom = v(vcc) - v(gauge)
  let vlo = v(inlo)
  let vhi = v(inhi)

  * every figure starts from a sentinel, because a failed meas keeps its value
  let vn = -999
  meas dc vn find vnom at=0
  let trip_lo = -999
  meas dc trip_lo find vdrop when vlo=$&vhalf
  let trip_hi = -999
  meas dc trip_hi find vdrop when vhi=$&vhalf
  set vn_v = $&vn
  set trip_lo_v = $&trip_lo
  set trip_hi_v = $&trip_hi
  setplot const

  * state k: stage k (or the detector) with its branch, loop, ladder and
  * comparator, no probe current, entered from the solved trip-point state.
  * A plain operating point of the detector's state failed from scratch at
  * hbt_slow_res_slow_cap_fast and in one mismatch sample at slow_cold, and a
  * DC sweep of DEN lost its point on the way up in that sample.
  let drop0 = -999
  let vd = -999
  if $k < 7
    * A stage's enable is swept up in 100 DC steps and the last step read;
    * a sweep that stops short leaves the sentinels. In 20 steps one
    * mismatch sample at slow_hot lost its point at EN6 = 0.59 V.
    let estep = vsup/100
    dc VEN$k 0 $&vsup $&estep
    let last = length(v(vcc)) - 1
    if last = 100
      let drop0 = v(vcc)[last] - v(xdut.vcc$k)[last]
      let vd = v(xdut.ib$k)[last]
    end
    alter VEN$k dc = $&vsup
  else
    * The detector has no loop: DEN rises at 20 ns in a transient and the
    * drop is read at 990 ns, where it must lie within 0.1 mV of its value at
    * 790 ns, or the sentinels stay. It settles with about 70 ns at slow_cold.
    tran 1n 1u
    let dtr = v(vcc) - v(xdut.dtap)
    let ibdt = v(xdut.ibd)
    let d_a = -999
    let d_b = 999
    let vd_b = -999
    meas tran d_a find dtr at=790n
    meas tran d_b find dtr at=990n
    meas tran vd_b find ibdt at=990n
    if abs(d_b - d_a) < 1e-4
      let drop0 = d_b
      let vd = vd_b
    end
  end
  set drop0_v = $&drop0
  set vd_v = $&vd
  setplot const
  let vn = $vn_v
  let trip_lo = $trip_lo_v
  let trip_hi = $trip_hi_v
  let drop0 = $drop0_v
  let vd = $vd_v

  * A stage far off nominal still gives both edges, one of them negative.
  * A missing flip means a broken comparator or ladder, and a drop that did
  * not settle a state that was not reached; either fails the run.
  let bad = (vn eq -999) + (trip_lo eq -999) + (trip_hi eq -999) + (drop0 eq -999)
  if bad > 0
    echo bias: state $k has a flip missing from the probe range or no settled drop
    set state_edge = -1000
  else
    let edge_lo = 100*(drop0 - trip_lo)/vn
    let edge_hi = 100*(trip_hi - drop0)/vn
    let lo_mv = 1000*trip_lo
    let hi_mv = 1000*trip_hi
    echo trip_lo_mv_$k = $&lo_mv
    echo trip_hi_mv_$k = $&hi_mv
    let edge = edge_lo
    if edge_hi < edge_lo
      let edge = edge_hi
    end
    let ratio = drop0/vn
    echo edge_lo_$k = $&edge_lo
    echo edge_hi_$k = $&edge_hi
    if $k < 7
      echo ic_ratio_$k = $&ratio
      echo vd_ib_$k = $&vd
    else
      echo dtap_ratio = $&ratio
      echo vd_ib_d = $&vd
    end
    set state_edge = $&edge
  end

  * back to the constant plot, where the running minima live
  setplot const
  if $state_edge < -999
    let missing = missing + 1
  end
  if $state_edge < margin
    let margin = $state_edge
  end
  if $k < 7
    if $state_edge < stage_margin
      let stage_margin = $state_edge
    end
    if $state_edge > -999
      let ratio_k = $drop0_v/$vn_v
      if ratio_k < ratio_min
        let ratio_min = ratio_k
      end
      if ratio_k > ratio_max
        let ratio_max = ratio_k
      end
    end
  else
    let det_margin = $state_edge
  end

  alter VSEL$k dc = 0
end

if missing = 0
  echo stage_margin_pct = $&stage_margin
  echo det_margin_pct = $&det_margin
  echo window_margin_pct = $&margin
  echo stage_ratio_min = $&ratio_min
  echo stage_ratio_max = $&ratio_max
end
.endc

.end
