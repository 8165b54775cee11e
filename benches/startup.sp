* startup: ESCAT bias and I_PTAT start-up from the zero-current state
* ============================================================================
* startup.sp  Bias and front-end start-up on 10 us and 1 ms ramps
* ============================================================================

.param tramp = 10u

* ----------------------------------------------------------------------------
* Supplies and logic inputs through 1 kOhm
* ----------------------------------------------------------------------------
Vdd    vdd     0  PWL(0 0 {tramp} {vdd})
Vddd   vddd    0  {vddd}
Vclk   clk_s   0  PULSE(0 {vddd} 0 5n 5n 4.995u 10u)
Rclk   clk_s   clk    1k
Rrst   0       rst_n  1k
Rswap  0       swap   1k

* ----------------------------------------------------------------------------
* Clock path, bias, front end, A1 and the first integrator in reset
* ----------------------------------------------------------------------------
xlsclk  vdd vddd 0 clk   clku  clkub   escat_lshift_up
xlsrst  vdd vddd 0 rst_n rstnu rstnub  escat_lshift_up
xlsswap vdd vddd 0 swap  swu   swub    escat_lshift_up
xctrl   vdd 0 clku clkub swu swub rstnu rstnub ch chb clkh swh swhb rsth rsthb escat_ctrl
xbias   vdd 0 ib_a1 ib_a2 ib_int2 vref             escat_bias
xfe     vdd 0 vg swh swhb 0 vdd vbeh vr1 x         escat_frontend
xa1     vdd 0 vr1 vbeh vg ib_a1 ch chb             escat_biasamp
xint1   vdd 0 vbeh x out1 vref ib_a2 rsth rsthb    escat_int1

* int2's bias diode, with the ammeter that reads the bias current
Vib2    ib_int2 ib_load 0
xmload  ib_load ib_load 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Cclkh   clkh 0 20f  $ comparator strobe input and wire

* ----------------------------------------------------------------------------
* Zero-current state
* ----------------------------------------------------------------------------
.ic v(xbias.vgn)=0 v(xbias.vgp)=0 v(vg)=0 v(xfe.nb)=0 v(xfe.ta)=0 v(xfe.ba)=0

* gmin is raised to 1e-10 S because the kit's npn stops the run near zero
* current at low supply. It adds at most 0.1 nA at a node.
.option method=gear reltol=1e-4 itl4=100 gmin=1e-10

* ----------------------------------------------------------------------------
* Both ramps, each followed by 250 us at full supply
* ----------------------------------------------------------------------------
.control
save v(xfe.ta) v(xfe.ba) v(ch) v(vdd) i(Vib2)
let period     = 10u
let bias_ready = vector(2)
let ptat_ready = vector(2)
let bias_final = vector(2)
let ptat_final = vector(2)
let swing      = vector(2)
let k = 0
foreach ramp 10u 1m
  alterparam tramp = $ramp
  reset
  let ramp_s = $ramp
  let tstop  = ramp_s + 250u
  tran 50n $&tstop 0 250n

  * cycle averages of the drop across R1a, which carries I_PTAT, and of the bias current
  let drop   = v(xfe.ta) - v(xfe.ba)
  let ibias  = abs(i(Vib2))
  let cycles = floor(tstop/period)
  let drop_avg = vector(cycles)
  let bias_avg = vector(cycles)
  let j = 0
  while j < cycles
    let t1 = j*period
    let t2 = (j + 1)*period
    meas tran window_drop avg drop  from=$&t1 to=$&t2
    meas tran window_bias avg ibias from=$&t1 to=$&t2
    let drop_avg[j] = window_drop
    let bias_avg[j] = window_bias
    let j = j + 1
  end
  let ptat_final[k] = drop_avg[cycles - 1]
  let bias_final[k] = bias_avg[cycles - 1]

  * ready: end of the last cycle outside 5 % of the fast ramp's final value
  let index = vector(cycles) + 1
  let ptat_ready[k] = vecmax((abs(drop_avg/ptat_final[0] - 1) gt 0.05)*index)*period*1e6
  let bias_ready[k] = vecmax((abs(bias_avg/bias_final[0] - 1) gt 0.05)*index)*period*1e6

  meas tran ch_top    max v(ch) from=$&t1 to=$&tstop
  meas tran ch_bottom min v(ch) from=$&t1 to=$&tstop
  meas tran vdd_end   max v(vdd) from=$&t1 to=$&tstop
  let swing[k] = (ch_top - ch_bottom)/vdd_end
  let k = k + 1
end

* The figures are timed on the 10 us ramp, from its start. The 1 ms ramp
* must bring both loops up as well, so nothing is printed unless its last
* cycle agrees with the fast ramp within 5 % and the chopper runs in both.
let bias_ready_slow_after_ramp_us = bias_ready[1] - 1000
let ptat_ready_slow_after_ramp_us = ptat_ready[1] - 1000
print bias_ready_slow_after_ramp_us ptat_ready_slow_after_ramp_us
let slow_ok = (abs(bias_final[1]/bias_final[0] - 1) lt 0.05) & (abs(ptat_final[1]/ptat_final[0] - 1) lt 0.05)
if slow_ok & (vecmin(swing) > 0.7) & (ptat_final[0] > 0.02)
  let bias_ready_us = bias_ready[0]
  let ptat_ready_us = ptat_ready[0]
  print bias_ready_us ptat_ready_us
else
  echo "a loop did not come up or the chopper did not run, no start-up time printed"
end
.endc
.end
