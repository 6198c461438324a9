NutGbandAmp self-test of the whole macro with its sequencer
*-------------------------------------------------------------------------------
* selftest.sp  whole macro under the sequencer at 25 MHz
*-------------------------------------------------------------------------------

.include blocks/nutgbandamp.spice

*-------------------------------------------------------------------------------
* supplies and reference
*-------------------------------------------------------------------------------

* The supplies and the reference ramp up from zero, so the operating point is
* solved with every block unpowered. With full supplies it needs the
* transient fallback, because the sequencer's outputs start low and every
* stage sits at its keep-alive current.
VCC       vcc   0   pwl(0 0 100n {vdd})
VDD       vdd   0   pwl(0 0 100n {vdd})
IREF_SINK iref  0   pwl(0 0 100n 50u)

*-------------------------------------------------------------------------------
* tester: 25 MHz clock, reset release, test request, 50 ohm drivers
*-------------------------------------------------------------------------------

VTCK   tck_src   0  pulse(0 {vdd} 50n 2n 2n 18n 40n)
VTRST  trst_src  0  pwl(0 0 200n 0 202n {vdd})
VTEST  test_src  0  pwl(0 0 400n 0 402n {vdd})
VPD    pd_src    0  0
RTCK   tck_src   tck   50
RTRST  trst_src  trst  50
RTEST  test_src  test  50
RPD    pd_src    pd    50
CTCK   tck       0     0.5p
CTRST  trst      0     0.5p
CTEST  test      0     0.5p
CPD    pd        0     0.5p

*-------------------------------------------------------------------------------
* RF ports terminated
*-------------------------------------------------------------------------------

RIN   rfin   0  50
ROUT  rfout  0  50
CDET  det    0  100f

*-------------------------------------------------------------------------------
* macro
*-------------------------------------------------------------------------------

XDUT rfin rfout det iref pd en1 en2 en3 en4 en5 en6 den
+    sel1 sel2 sel3 sel4 sel5 sel6 sel7 cen inlo inhi vcc 0 nutgbandamp

*-------------------------------------------------------------------------------
* sequencer: Icarus through d_cosim, behind the kit's buffers
*-------------------------------------------------------------------------------

* Vectors are listed most significant bit first. Both bridge thresholds sit
* at half the supply, because an input between two thresholds reads as
* unknown, and Icarus counts 0 to X and X to 1 as two rising clock edges.
.model to_logic   adc_bridge  in_low={0.5*vdd} in_high={0.5*vdd}
.model to_analog  dac_bridge  out_low=0 out_high={vdd} t_rise=150p t_fall=150p
.model seq_model  d_cosim     simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]

XBI_TCK   tck_b   tck    vdd 0 sg13g2_buf_1
XBI_TRST  trst_b  trst   vdd 0 sg13g2_buf_1
XBI_TEST  test_b  test   vdd 0 sg13g2_buf_1
XBI_PD    pd_b    pd     vdd 0 sg13g2_buf_1
XBI_LO    inlo_b  inlo   vdd 0 sg13g2_buf_1
XBI_HI    inhi_b  inhi   vdd 0 sg13g2_buf_1

AIN  [inhi_b inlo_b pd_b test_b trst_b tck_b]
+    [d_inhi d_inlo d_pd d_test d_trst d_tck] to_logic
ASEQ [d_inhi d_inlo d_pd d_test d_trst d_tck]
+    [d_done d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_cen
+     d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_den d_e6 d_e5 d_e4 d_e3 d_e2 d_e1] seq_model
AOUT [d_e1 d_e2 d_e3 d_e4 d_e5 d_e6 d_den d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_s7 d_cen
+     d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_done]
+    [a_e1 a_e2 a_e3 a_e4 a_e5 a_e6 a_den a_s1 a_s2 a_s3 a_s4 a_s5 a_s6 a_s7 a_cen
+     a_f1 a_f2 a_f3 a_f4 a_f5 a_f6 a_f7 a_done] to_analog

XBO_E1   en1   a_e1   vdd 0 sg13g2_buf_1
XBO_E2   en2   a_e2   vdd 0 sg13g2_buf_1
XBO_E3   en3   a_e3   vdd 0 sg13g2_buf_1
XBO_E4   en4   a_e4   vdd 0 sg13g2_buf_1
XBO_E5   en5   a_e5   vdd 0 sg13g2_buf_1
XBO_E6   en6   a_e6   vdd 0 sg13g2_buf_1
XBO_DEN  den   a_den  vdd 0 sg13g2_buf_1
XBO_S1   sel1  a_s1   vdd 0 sg13g2_buf_1
XBO_S2   sel2  a_s2   vdd 0 sg13g2_buf_1
XBO_S3   sel3  a_s3   vdd 0 sg13g2_buf_1
XBO_S4   sel4  a_s4   vdd 0 sg13g2_buf_1
XBO_S5   sel5  a_s5   vdd 0 sg13g2_buf_1
XBO_S6   sel6  a_s6   vdd 0 sg13g2_buf_1
XBO_S7   sel7  a_s7   vdd 0 sg13g2_buf_1
XBO_CEN  cen   a_cen  vdd 0 sg13g2_buf_1
XBO_F1   flag1 a_f1   vdd 0 sg13g2_buf_1
XBO_F2   flag2 a_f2   vdd 0 sg13g2_buf_1
XBO_F3   flag3 a_f3   vdd 0 sg13g2_buf_1
XBO_F4   flag4 a_f4   vdd 0 sg13g2_buf_1
XBO_F5   flag5 a_f5   vdd 0 sg13g2_buf_1
XBO_F6   flag6 a_f6   vdd 0 sg13g2_buf_1
XBO_F7   flag7 a_f7   vdd 0 sg13g2_buf_1
XBO_DONE done  a_done vdd 0 sg13g2_buf_1

* tester pin loads
CF1   flag1  0  1p
CF2   flag2  0  1p
CF3   flag3  0  1p
CF4   flag4  0  1p
CF5   flag5  0  1p
CF6   flag6  0  1p
CF7   flag7  0  1p
CDONE done   0  1p

*-------------------------------------------------------------------------------
* run and flags
*-------------------------------------------------------------------------------

.control
set num_threads=1
save flag1 flag2 flag3 flag4 flag5 flag6 flag7 done vdd tck inlo inhi
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7
tran 1n 4.41u

* flags after DONE
let missing = 0
let vfin = -999
meas tran vfin find v(vdd) at=4.36u
let half = 0.5*vfin
let done_v = -999
meas tran done_v find v(done) at=4.36u
if done_v eq -999
  let missing = missing + 1
end
let passes = 0
foreach k 1 2 3 4 5 6 7
  let flag_v = -999
  meas tran flag_v find v(flag$k) at=4.36u
  if flag_v eq -999
    let missing = missing + 1
  end
  let bit = flag_v gt half
  echo flag_$k = $&bit
  let passes = passes + bit
end
let done_bit = done_v gt half

* Latest comparator decision in each step against the TCK edge at which the
* first synchroniser flop samples it. The flag is latched at the edge that
* ends the step, and that flop sampled INLO and INHI two cycles earlier.
let least_slack = 1000
foreach k 1 2 3 4 5 6 7
  let t_on = -999
  meas tran t_on when v(sel$k)=$&half rise=1
  let t_off = -999
  meas tran t_off when v(sel$k)=$&half fall=1
  if t_on eq -999 or t_off eq -999
    let missing = missing + 1
  else
    let t_sample = t_off - 80.5n
    let t_lo = t_on
    let t_hi = t_on
    meas tran t_lo when v(inlo)=$&half cross=last from=$&t_on to=$&t_sample
    meas tran t_hi when v(inhi)=$&half cross=last from=$&t_on to=$&t_sample
    let t_dec = t_lo
    if t_hi gt t_lo
      let t_dec = t_hi
    end
    let step_ns = 1e9*(t_off - t_on)
    let dec_ns = 1e9*(t_dec - t_on)
    let slack_ns = 1e9*(t_sample - t_dec)
    echo step_ns_$k = $&step_ns
    echo decision_ns_$k = $&dec_ns
    echo latch_slack_ns_$k = $&slack_ns
    if slack_ns lt least_slack
      let least_slack = slack_ns
    end
  end
end

* Zero-drop check after step 7: VCC1 is selected with every stage off, so
* INLO must fall before the first synchroniser flop samples it.
let t_zero = -999
meas tran t_zero when v(sel7)=$&half fall=1
let t_end = -999
meas tran t_end when v(sel1)=$&half fall=2
if t_zero eq -999 or t_end eq -999
  let missing = missing + 1
else
  let t_sample = t_end - 80.5n
  let t_fall = -999
  meas tran t_fall when v(inlo)=$&half fall=1 from=$&t_zero to=$&t_sample
  if t_fall eq -999
    let missing = missing + 1
  else
    let dec_ns = 1e9*(t_fall - t_zero)
    let slack_ns = 1e9*(t_sample - t_fall)
    echo zero_decision_ns = $&dec_ns
    echo zero_latch_slack_ns = $&slack_ns
    if slack_ns lt least_slack
      let least_slack = slack_ns
    end
  end
end

* Sink check after the zero-drop check: no rail is selected, so the sink
* pulls SNS below both thresholds. INLO must rise and INHI fall before the
* first synchroniser flop samples them, and the later of the two counts.
let t_sink = t_end
let t_done = -999
meas tran t_done when v(done)=$&half rise=1
if t_end eq -999 or t_done eq -999
  let missing = missing + 1
else
  let t_sample = t_done - 80.5n
  let t_rise = -999
  meas tran t_rise when v(inlo)=$&half rise=last from=$&t_sink to=$&t_sample
  let t_drop = -999
  meas tran t_drop when v(inhi)=$&half fall=last from=$&t_sink to=$&t_sample
  if t_rise eq -999 or t_drop eq -999
    let missing = missing + 1
  else
    let t_dec = t_rise
    if t_drop gt t_rise
      let t_dec = t_drop
    end
    let dec_ns = 1e9*(t_dec - t_sink)
    let slack_ns = 1e9*(t_sample - t_dec)
    echo sink_decision_ns = $&dec_ns
    echo sink_latch_slack_ns = $&slack_ns
    if slack_ns lt least_slack
      let least_slack = slack_ns
    end
  end
end

if missing = 0
  let flags_pass = passes*done_bit
  echo done = $&done_bit
  echo latch_slack_ns = $&least_slack
  echo flags_pass = $&flags_pass
else
  echo selftest: $&missing figures missing
end
.endc

.end
