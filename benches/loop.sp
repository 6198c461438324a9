NutGbandAmp bias loop step response of a noise and a gain stage
*-------------------------------------------------------------------------------
* loop.sp  bias loop settling after a stage is enabled
*-------------------------------------------------------------------------------

.include blocks/nutgbandamp.spice

*-------------------------------------------------------------------------------
* Supplies and reference
*-------------------------------------------------------------------------------
* The supplies and the reference ramp up from zero, so the operating point is
* solved with every block unpowered, as in the self-test bench.
VCC        vcc      0        pwl(0 0 100n {vdd})
VDD        vdd      0        pwl(0 0 100n {vdd})
VIREF      iref     iref_snk 0
IREF_SINK  iref_snk 0        pwl(0 0 100n 50u)

*-------------------------------------------------------------------------------
* Control pins
*-------------------------------------------------------------------------------
* Every pin reaches the macro through 50 ohm and a kit buffer. Stage 6 runs
* from the start, stage 1 is enabled at 1 us and stage 4 at 2 us, each as a
* self-test step enables it. PD, CEN, DEN and the selects stay low.
VEN1       en1_src  0        pwl(0 0 1u 0 1.0002u {vdd})
VEN2       en2_src  0        0
VEN3       en3_src  0        0
VEN4       en4_src  0        pwl(0 0 2u 0 2.0002u {vdd})
VEN5       en5_src  0        0
VEN6       en6_src  0        pwl(0 0 100n {vdd})
VDEN       den_src  0        0
VCEN       cen_src  0        0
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
* Resistance gauge
*-------------------------------------------------------------------------------
* One rsil unit at the 2 mA unit current, fed from a supply of its own so
* that VCC carries the macro alone. Its drop converts each sense drop into a
* collector current at the corner of the run.
VGAUGE     gsup     0        pwl(0 0 100n {vdd})
IGAUGE     gauge    0        pwl(0 0 100n 2m)
XRGAUGE    gsup     gauge    0   rsil w=2u l=8u b=0

*-------------------------------------------------------------------------------
* Run
*-------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en1 en4 vcc gsup gauge xdut.vcc1 xdut.vcc4 xdut.vcc6
tran 1n 3u
wrdata loop.dat v(en1) v(en4) v(vcc) v(gsup) v(gauge) v(xdut.vcc1)
+ v(xdut.vcc4) v(xdut.vcc6)
.endc
.end
