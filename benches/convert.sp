* convert: ESCAT whole-circuit conversion, 128 fast-mode cycles from power-up
* ============================================================================
* convert.sp  Whole-circuit conversion from a supply ramp
* ============================================================================

.include spice/escat_afe.spice

.param tramp  = 5u
.param tclk   = 10u
.param tedge  = 10n
.param tstart = 45u
.param tfirst = {tstart + tclk}
.param trel   = {tfirst - 3u}
.param tswap  = {tfirst + 64*tclk}
* counting starts at the CLK edge at 55 us and the run ends 6 us after the 128th cycle


* ----------------------------------------------------------------------------
* Supplies, ramped with reset held
* ----------------------------------------------------------------------------
* slow_cold at -40 C finds no operating point with the supplies up, so the
* run starts from 0 V as on a board. Reset is released 47 us after the ramp,
* seven time constants of VREF's divider and decoupling.
Vdd    vdd   0  PWL(0 0 {tramp} {vdd})
Vddd   vddd  0  PWL(0 0 {tramp} {vddd})

* ----------------------------------------------------------------------------
* Logic inputs through 1 kOhm
* ----------------------------------------------------------------------------
Vclk   clk_s   0  PULSE(0 {vddd} {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vrst   rst_s   0  PWL(0 0 {trel} 0 {trel+tedge} {vddd})
Vswap  swap_s  0  PWL(0 0 {tswap} 0 {tswap+tedge} {vddd})
Rclk   clk_s   clk    1k
Rrst   rst_s   rst_n  1k
Rswap  swap_s  swap   1k

* ----------------------------------------------------------------------------
* Macro and its load
* ----------------------------------------------------------------------------
xafe   vdd vddd 0 clk rst_n swap bs  escat_afe
Cbs    bs 0 10f  $ decimator input and wire

* ----------------------------------------------------------------------------
* Step limit through the start-up
* ----------------------------------------------------------------------------
* The control section gives Vtick a corner every 100 ns up to 12 us and every
* 250 ns up to 45 us. The bias and the I_P loop start within a few us of the
* ramp and take up to 15 us more at slow_cold, and steps of 100 to 500 ns
* there stopped the run with "timestep too small".
Vtick  tick 0  PWL(0 0 1u 0)
Rtick  tick 0  1k

* trtol 50 takes about 110 time points a cycle where the default takes 320.
* The 0.25 us step limit in tran keeps the I_P loop's slow transients from
* being crossed in one step.
.option method=gear reltol=1e-3 trtol=50 minbreak=1n rshunt=1e12 klu
.save v(clk) v(rst_n) v(swap) v(bs) v(xafe.xfe.ta) v(xafe.xfe.ba) v(xafe.xfe.tb) v(xafe.xfe.bb) v(xafe.x) v(xafe.out1) v(xafe.vref) v(xafe.out2) v(xafe.ch) v(vdd)

.control
let fine    = 120
let corners = 252
let index   = vector(2*corners)
let point   = floor(index/2)
let odd     = index - 2*point
let level   = 1m*(point - 2*floor(point/2))
let stamp   = point*100n + (point gt fine)*(point - fine)*150n
let ticks   = (1 - odd)*stamp + odd*level
alter @vtick[pwl] = ticks

tran 20n 1341u 0 0.25u

set wr_singlescale
set wr_vecnames
let clk   = v(clk)
let rst_n = v(rst_n)
let swap  = v(swap)
let bs    = v(bs)
let ta    = v(xafe.xfe.ta)
let ba    = v(xafe.xfe.ba)
let tb    = v(xafe.xfe.tb)
let bb    = v(xafe.xfe.bb)
let x     = v(xafe.x)
let out1  = v(xafe.out1)
let vref  = v(xafe.vref)
let out2  = v(xafe.out2)
let ch    = v(xafe.ch)
let vdda  = v(vdd)
wrdata convert_wave.txt clk rst_n swap bs ta ba tb bb x out1 vref out2 ch vdda
.endc
.end
