* startup: ESCAT bias and I_PTAT start-up from the zero-current state
* ============================================================================
* startup.sp  Bias and front-end start-up on a 10 us ramp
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
* Both DAC switches are closed, as the comparator holds them in reset.
xlsclk  vdd vddd 0 clk   clku  clkub   escat_lshift_up
xlsrst  vdd vddd 0 rst_n rstnu rstnub  escat_lshift_up
xlsswap vdd vddd 0 swap  swu   swub    escat_lshift_up
xctrl   vdd 0 clku clkub swu swub rstnu rstnub ch chb clkh swh swhb rsth rsthb escat_ctrl
xbias   vdd 0 ib_a1 ib_a2 ib_int2 vref             escat_bias
xfe     vdd 0 vg swh swhb vdd vdd vbeh vr1 x       escat_frontend
xa1     vdd 0 vr1 vbeh vg ib_a1 ch chb             escat_biasamp
xint1   vdd 0 vbeh x out1 vref ib_a2 rsth rsthb    escat_int1

* int2's bias diode, with the ammeter that reads the bias current
Vib2    ib_int2 ib_load 0
xmload  ib_load ib_load 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Cclkh   clkh  0 20f  $ comparator strobe input and wire

* step limit through the start-up, set in the control section
Vtick  tick 0  PWL(0 0 1u 0)
Rtick  tick 0  1k

* circuit temperature in degrees C, for the expected R1a drop
Btemp   celsius 0  V=temper

* ----------------------------------------------------------------------------
* Zero-current state
* ----------------------------------------------------------------------------
.ic v(xbias.vgn)=0 v(xbias.vgp)=0 v(vg)=0 v(xfe.nb)=0 v(xfe.ta)=0 v(xfe.ba)=0

* gmin is raised to 1e-10 S because the kit's npn stops the run near zero
* current at low supply. It adds at most 0.1 nA at a node. With reltol at
* 1e-3 alone the slow_cold run stopped at the npn just after the ramp. The
* tighter vntol and abstol let it finish in 67 CPU-s against 116 at 1e-4.
.option method=gear reltol=1e-3 vntol=1e-7 abstol=1e-13 itl4=100 gmin=1e-10 num_threads=1

* ----------------------------------------------------------------------------
* Ramp, then 150 us at full supply
* ----------------------------------------------------------------------------
* The run ends short of the row's 200 us to hold it near one CPU-minute. A
* start after 150 us leaves the last cycle off its operating point, and the
* gate below then prints nothing, which fails the row.
.control
save v(xfe.ta) v(xfe.ba) v(ch) v(vdd) v(celsius) i(Vib2)
* Vtick gets a corner every 100 ns up to 30 us. Steps of 100 to 500 ns while
* the bias and the I_P loop start stopped runs with "timestep too small".
let corners = 300
let index   = vector(2*corners)
let point   = floor(index/2)
let odd     = index - 2*point
let level   = 1m*(point - 2*floor(point/2))
let stamp   = point*100n
let ticks   = (1 - odd)*stamp + odd*level
alter @vtick[pwl] = ticks

tran 50n 160u 0 250n

* cycle averages of the drop across R1a, which carries I_PTAT, and of the bias current
let period = 10u
let tstop  = 160u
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
let ptat_final = drop_avg[cycles - 1]
let bias_final = bias_avg[cycles - 1]

* ready: end of the last cycle outside 5 % of the final value
let index = vector(cycles) + 1
let ptat_ready = vecmax((abs(drop_avg/ptat_final - 1) gt 0.05)*index)*period*1e6
let bias_ready = vecmax((abs(bias_avg/bias_final - 1) gt 0.05)*index)*period*1e6

* chopper swing over the last cycle
let t1 = tstop - period
meas tran ch_top    max v(ch)  from=$&t1 to=$&tstop
meas tran ch_bottom min v(ch)  from=$&t1 to=$&tstop
meas tran vdd_end   max v(vdd) from=$&t1 to=$&tstop
let swing = (ch_top - ch_bottom)/vdd_end

* Expected drop NF (kT/q) ln 7, with NF = 1.018 of the kit's npn13G2_NX_vbic
* model (sg13g2_hbt_mod.lib, equal at every hbt corner).
meas tran celsius_end avg v(celsius) from=$&t1 to=$&tstop
let kelvin     = celsius_end + 273.15
let ptat_ideal = 1.018*1.380649e-23*kelvin/1.602176634e-19*ln(7)
let ptat_error = ptat_final/ptat_ideal - 1

* bias window: 0.93 uA at 27 C, rppd at 234 to 286 Ohm/sq and VT from -40 to 125 C
let bias_min = 0.4e-6
let bias_max = 2.0e-6

let bias_final_ua = bias_final*1e6
let ptat_final_mv = ptat_final*1e3
let ptat_ideal_mv = ptat_ideal*1e3
print bias_final_ua ptat_final_mv ptat_ideal_mv swing

let ptat_ok  = abs(ptat_error) lt 0.05
let bias_ok  = (bias_final gt bias_min) & (bias_final lt bias_max)
let chop_ok  = swing gt 0.7
if ptat_ok & bias_ok & chop_ok
  let bias_ready_us = bias_ready
  let ptat_ready_us = ptat_ready
  print bias_ready_us ptat_ready_us
else
  echo "a loop did not come up or the chopper did not run, no start-up time printed"
end
.endc
.end
