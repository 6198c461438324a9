NutGbandAmp bias bench: idle currents, branch drains and the comparator window
*-------------------------------------------------------------------------------
* bias.sp  stage currents against the window thresholds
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
* Normal mode with the ladder and comparators also on (CEN high), so that the
* thresholds exist. The enables are high from the start: with every branch
* off, the operating point of some mismatch samples failed to converge.
* The currents are still read late in a transient, never from the operating
* point alone.
VON        on_src   0        {vdd}
VOFF       off_src  0        0
RON        on_src   on_in    50
ROFF       off_src  off_in   50
CON        on_in    0        0.5p
COFF       off_in   0        0.5p

XB_EN1     en1      on_in    vdd 0 sg13g2_buf_1
XB_EN2     en2      on_in    vdd 0 sg13g2_buf_1
XB_EN3     en3      on_in    vdd 0 sg13g2_buf_1
XB_EN4     en4      on_in    vdd 0 sg13g2_buf_1
XB_EN5     en5      on_in    vdd 0 sg13g2_buf_1
XB_EN6     en6      on_in    vdd 0 sg13g2_buf_1
XB_DEN     den      on_in    vdd 0 sg13g2_buf_1
XB_CEN     cen      on_in    vdd 0 sg13g2_buf_1
XB_PD      pd       off_in   vdd 0 sg13g2_buf_1
XB_S1      sel1     off_in   vdd 0 sg13g2_buf_1
XB_S2      sel2     off_in   vdd 0 sg13g2_buf_1
XB_S3      sel3     off_in   vdd 0 sg13g2_buf_1
XB_S4      sel4     off_in   vdd 0 sg13g2_buf_1
XB_S5      sel5     off_in   vdd 0 sg13g2_buf_1
XB_S6      sel6     off_in   vdd 0 sg13g2_buf_1
XB_S7      sel7     off_in   vdd 0 sg13g2_buf_1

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
* Resistance gauge
*-------------------------------------------------------------------------------
* One rsil unit outside the macro carries the 2 mA unit current, so a sense
* drop converts to a collector current at whatever corner the run is at.
IGAUGE     gauge    0        DC 2m
XRGAUGE    vcc      gauge    0   rsil w=2u l=8u b=0

*-------------------------------------------------------------------------------
* Run and figures
*-------------------------------------------------------------------------------
.control
set num_threads=1
save vcc gauge xdut.vcc1 xdut.vcc2 xdut.vcc3 xdut.vcc4 xdut.vcc5 xdut.vcc6
+ xdut.dtap xdut.ibt xdut.xcmp.vlo xdut.ib1 xdut.ib2 xdut.ib3 xdut.ib4
+ xdut.ib5 xdut.ib6 xdut.ibd
tran 1n 1.5u

* averages over the last 200 ns
let missing = 0
let sentinel = -999
let vcc_av = sentinel
meas tran vcc_av avg v(vcc) from=1.3u to=1.5u
let gauge_av = sentinel
meas tran gauge_av avg v(gauge) from=1.3u to=1.5u
let lo_av = sentinel
meas tran lo_av avg v(xdut.xcmp.vlo) from=1.3u to=1.5u
let hi_av = sentinel
meas tran hi_av avg v(xdut.ibt) from=1.3u to=1.5u
let tap_av = sentinel
meas tran tap_av avg v(xdut.dtap) from=1.3u to=1.5u
let ibd_av = sentinel
meas tran ibd_av avg v(xdut.ibd) from=1.3u to=1.5u
foreach k 1 2 3 4 5 6
  let rail$k = sentinel
  meas tran rail$k avg v(xdut.vcc$k) from=1.3u to=1.5u
  let ib$k = sentinel
  meas tran ib$k avg v(xdut.ib$k) from=1.3u to=1.5u
end

* every average must exist
foreach name vcc_av gauge_av lo_av hi_av tap_av ibd_av rail1 rail2 rail3 rail4 rail5 rail6 ib1 ib2 ib3 ib4 ib5 ib6
  if $name = sentinel
    echo bias: measure $name missing
    let missing = missing + 1
  end
end

if missing = 0
  * Every sense unit carries 2 mA at nominal current, whatever the stage.
  let r_unit = (vcc_av - gauge_av)/2m
  let drop_lo = vcc_av - lo_av
  let drop_hi = vcc_av - hi_av
  let v_nom = (drop_lo + drop_hi)/2
  let drop_tap = vcc_av - tap_av
  let margin = 100*min(drop_tap - drop_lo, drop_hi - drop_tap)/v_nom
  let k = 1
  foreach rail rail1 rail2 rail3 rail4 rail5 rail6
    let drop = vcc_av - $rail
    let ratio = drop/(r_unit*2m)
    let edge = 100*min(drop - drop_lo, drop_hi - drop)/v_nom
    if edge < margin
      let margin = edge
    end
    echo ic_ratio_$&k = $&ratio
    let k = k + 1
  end
  foreach k 1 2 3 4 5 6
    let vd = ib$k
    echo vd_ib_$k = $&vd
  end
  echo vd_ib_d = $&ibd_av
  let drop_lo_mv = 1000*drop_lo
  let drop_hi_mv = 1000*drop_hi
  let drop_tap_mv = 1000*drop_tap
  echo thr_lo_drop_mv = $&drop_lo_mv
  echo thr_hi_drop_mv = $&drop_hi_mv
  echo dtap_drop_mv = $&drop_tap_mv
  echo window_margin_pct = $&margin
end
.endc

.end
