* supply: ESCAT supply current while converting
* ============================================================================
* supply.sp  Supply current of the converting macro
* ============================================================================

.include spice/escat_afe.spice

.param tramp  = 5u
.param tclk   = 10u
.param tedge  = 10n
.param tstart = 45u
.param trel   = {tstart + tclk - 3u}

* ----------------------------------------------------------------------------
* Supplies, ramped with reset held
* ----------------------------------------------------------------------------
* The slow corners find no operating point with the supplies up, so the run
* starts from 0 V as on a board, with the convert bench's timing.
Vdd    vdd   0  PWL(0 0 {tramp} {vdd})
Vddd   vddd  0  PWL(0 0 {tramp} {vddd})

* ----------------------------------------------------------------------------
* Logic inputs through 1 kOhm
* ----------------------------------------------------------------------------
Vclk   clk_s   0  PULSE(0 {vddd} {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vrst   rst_s   0  PWL(0 0 {trel} 0 {trel+tedge} {vddd})
Vswap  swap_s  0  0
Rclk   clk_s   clk    1k
Rrst   rst_s   rst_n  1k
Rswap  swap_s  swap   1k
Vhalf  half    0  {vddd/2}

* ----------------------------------------------------------------------------
* Macro and its load
* ----------------------------------------------------------------------------
xafe   vdd vddd 0 clk rst_n swap bs  escat_afe
Cbs    bs 0 10f  $ decimator input and wire

* step limit through the start-up, set in the control section
Vtick  tick 0  PWL(0 0 1u 0)
Rtick  tick 0  1k

.option method=gear reltol=1e-3 trtol=50 minbreak=1n rshunt=1e12 klu
.save v(bs) v(half) i(Vdd)

* ----------------------------------------------------------------------------
* Average over ten cycles from the 10th after reset, once BS has toggled
* ----------------------------------------------------------------------------
.control
* Vtick gets a corner every 100 ns up to 12 us and every 250 ns up to 45 us,
* as in the convert bench, where longer steps stopped the start-up.
let fine    = 120
let corners = 252
let index   = vector(2*corners)
let point   = floor(index/2)
let odd     = index - 2*point
let level   = 1m*(point - 2*floor(point/2))
let stamp   = point*100n + (point gt fine)*(point - fine)*150n
let ticks   = (1 - odd)*stamp + odd*level
alter @vtick[pwl] = ticks

tran 20n 256u 0 0.25u
meas tran bs_rise  when v(bs)=v(half) rise=1 from=155u to=255u
meas tran bs_fall  when v(bs)=v(half) fall=1 from=155u to=255u
meas tran idd_avg  avg i(Vdd) from=155u to=255u
let idd_ua = -1e6*idd_avg
if bs_rise > 0 & bs_fall > 0
  echo "idd_ua = $&idd_ua"
else
  echo "BS did not toggle, no supply current printed"
end
.endc
.end
