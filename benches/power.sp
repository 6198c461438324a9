NutGbandAmp DC power in normal mode
*-------------------------------------------------------------------------------
* power.sp  supply power with no input, all stages on
*-------------------------------------------------------------------------------

.include blocks/nutgbandamp.spice

*-------------------------------------------------------------------------------
* supplies and reference
*-------------------------------------------------------------------------------
VCC       vcc    0      {vdd}
VDD       vdd    0      {vdd}
IREF_SINK iref   0      DC 50u

*-------------------------------------------------------------------------------
* RF ports terminated, no input
*-------------------------------------------------------------------------------
RIN       rfin   0      50
RLOAD     rfout  0      50

*-------------------------------------------------------------------------------
* macro in normal mode
*-------------------------------------------------------------------------------
XDUT rfin rfout det iref 0 vdd vdd vdd vdd vdd vdd vdd
+    0 0 0 0 0 0 0 0 inlo inhi vcc 0 nutgbandamp
CDET      det    0      100f
CINLO     inlo   0      5f
CINHI     inhi   0      5f

.control
set num_threads=1
save i(vcc) i(vdd) v(vcc) v(vdd)
tran 10p 20n

* A failed measure keeps the value it held, so each starts from a sentinel of
* the wrong sign and is checked before use.
let ivcc = 1
let ivdd = 1
meas tran ivcc avg i(vcc) from=10n to=20n
meas tran ivdd avg i(vdd) from=10n to=20n
meas tran vvcc avg v(vcc) from=10n to=20n
meas tran vvdd avg v(vdd) from=10n to=20n
if ivcc lt 0
  if ivdd lt 1e-3
    let pdc_mw = -1000 * (ivcc * vvcc + ivdd * vvdd)
    echo "pdc_mw = $&pdc_mw"
  else
    echo "power: logic supply current measure failed"
  end
else
  echo "power: supply current measure failed"
end
.endc
.end
