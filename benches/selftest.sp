NutGbandAmp self-test of the whole macro with its sequencer
*-------------------------------------------------------------------------------
* selftest.sp  whole macro under the sequencer at 10 MHz
*-------------------------------------------------------------------------------

.include blocks/nutgbandamp.spice

*-------------------------------------------------------------------------------
* supplies and reference
*-------------------------------------------------------------------------------

VCC       vcc   0   {vdd}
VDD       vdd   0   {vdd}
IREF_SINK iref  0   DC 50u

*-------------------------------------------------------------------------------
* tester: 10 MHz clock, reset release, test request, 50 ohm drivers
*-------------------------------------------------------------------------------

VTCK   tck_src   0  pulse(0 {vdd} 50n 2n 2n 48n 100n)
VTRST  trst_src  0  pwl(0 0 300n 0 302n {vdd})
VTEST  test_src  0  pwl(0 0 1u 0 1.002u {vdd})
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

* Vectors are listed most significant bit first.
.model to_logic   adc_bridge  in_low={0.4*vdd} in_high={0.6*vdd}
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
save flag1 flag2 flag3 flag4 flag5 flag6 flag7 done vdd inlo inhi cen sel1 en1
tran 1n 9.5u
meas tran done_v  find v(done)  at=9.4u
meas tran flag1_v find v(flag1) at=9.4u
meas tran flag2_v find v(flag2) at=9.4u
meas tran flag3_v find v(flag3) at=9.4u
meas tran flag4_v find v(flag4) at=9.4u
meas tran flag5_v find v(flag5) at=9.4u
meas tran flag6_v find v(flag6) at=9.4u
meas tran flag7_v find v(flag7) at=9.4u
meas tran vdd_v   find v(vdd)   at=9.4u
let half = 0.5 * vdd_v
let done_bit = done_v gt half
let passes = (flag1_v gt half) + (flag2_v gt half) + (flag3_v gt half) + (flag4_v gt half)
let passes = passes + (flag5_v gt half) + (flag6_v gt half) + (flag7_v gt half)
let flags_pass = passes * done_bit
echo "done = $&done_bit"
echo "flag_1 = $&flag1_v"
echo "flag_2 = $&flag2_v"
echo "flag_3 = $&flag3_v"
echo "flag_4 = $&flag4_v"
echo "flag_5 = $&flag5_v"
echo "flag_6 = $&flag6_v"
echo "flag_7 = $&flag7_v"
echo "flags_pass = $&flags_pass"
.endc

.end
