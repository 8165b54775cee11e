* int1_range: output range of A2, the first integrator's amplifier
* ============================================================================
* int1_range.sp  Output range of A2 from its open-loop DC transfer
* ============================================================================

.include spice/escat_int1.spice
.include spice/escat_bias.spice

* ----------------------------------------------------------------------------
* Supplies, bias and run-mode controls
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vrst   rsth   0  0
Vrstb  rsthb  0  {vdd}
Vbeh   vbeh   0  0.7
xbias  vdd 0 ib_a1 ib_a2 ib_int2 vref  escat_bias
Rla1   vdd ib_a1  1meg  $ keeps the unused bias outputs in saturation
Rli2   ib_int2 0  1meg

* ----------------------------------------------------------------------------
* A2 as an inverting amplifier of gain 10
* ----------------------------------------------------------------------------
* The feedback holds the output at a known point, and the open-loop gain is
* the output step over the step of the error at the inverting gate. The
* range is where that gain stays within 6 dB of its peak.
xint1  vdd 0 vbeh x xg out1 vref ib_a2 rsth rsthb  escat_int1_core
Vx     x   0  0.7
Vin    in  0  0.7
Rin    in  xg  1meg
Rfb    out1 xg 10meg

.option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-9
.control
dc Vin 0.78 0.30 -1m
let error = v(xg) - 0.7
let gain = -deriv(v(out1))/deriv(error)
let peak = vecmax(gain)
let half = peak/2
meas dc out_low_v  find v(out1) when gain=half cross=1
meas dc out_high_v find v(out1) when gain=half cross=last
let gain_db = 20*log10(peak)
echo "a2_gain_db = $&gain_db"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
.endc
.end
