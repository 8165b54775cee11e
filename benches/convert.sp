* convert: ESCAT whole-circuit conversion with escat_dig in the loop, from power-up to the first fast word
* ============================================================================
* convert.sp  Whole-circuit conversion with the decimator in the loop
* ============================================================================

.include spice/escat_afe.spice

.param tramp  = 5u
.param tclk   = 10u
.param tedge  = 10n
.param tstart = 45u
.param tfirst = {tstart + tclk}
.param trel   = {tfirst - 3u}
* counting starts at the CLK edge at 55 us, and DONE of the first fast word
* comes within 128 cycles, before the run ends 6 us after the 128th cycle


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
Vclk   clk_s    0  PULSE(0 {vddd} {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vrst   rst_s    0  PWL(0 0 {trel} 0 {trel+tedge} {vddd})
Vrange range_s  0  0
Rclk   clk_s    clk    1k
Rrst   rst_s    rst_n  1k
Rrange range_s  range  1k

* ----------------------------------------------------------------------------
* Macro and its load
* ----------------------------------------------------------------------------
xafe   vdd vddd 0 clk rst_n swap bs  escat_afe
Cbs    bs 0 10f  $ decimator input and wire

* ----------------------------------------------------------------------------
* Sequencer and decimator
* ----------------------------------------------------------------------------
* escat_dig runs in Icarus through d_cosim. The .control section compiles it
* into the run folder before tran, because d_cosim loads it at the first
* time point. Both bridges switch at VDDD/2 with no unknown band, which
* would give the logic a second posedge on every CLK edge.
abridge [clk rst_n range bs] [dclk drst_n drange dbs] logic_in
adig    [dclk drst_n drange dbs] [dswap ddone dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] escat_dig
aswap   [dswap] [swap_s] logic_out
Rswap   swap_s swap  1k
aread   [ddone dout23 dout22 dout21 dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] [done word23 word22 word21 word20 word19 word18 word17 word16 word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0] logic_out
.model logic_in  adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=10n t_fall=10n)
.model escat_dig d_cosim simulation="ivlng" sim_args=["escat_dig.vvp"]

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
.save v(clk) v(rst_n) v(swap) v(bs) v(xafe.xfe.ta) v(xafe.xfe.ba) v(xafe.xfe.tb) v(xafe.xfe.bb) v(xafe.x) v(xafe.out1) v(xafe.vref) v(xafe.out2) v(xafe.ch) v(vdd) v(vddd) v(done)
+ v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7) v(word8) v(word9) v(word10) v(word11) v(word12) v(word13) v(word14) v(word15) v(word16) v(word17) v(word18) v(word19) v(word20) v(word21) v(word22) v(word23)

.control
shell iverilog -g2012 -s escat_dig_cosim -o escat_dig.vvp $ROOT/benches/escat_dig_cosim.sv $ROOT/rtl/escat_dig.sv

let fine    = 120
let corners = 252
let index   = vector(2*corners)
let point   = floor(index/2)
let odd     = index - 2*point
let level   = 1m*(point - 2*floor(point/2))
let stamp   = point*100n + (point gt fine)*(point - fine)*150n
let ticks   = (1 - odd)*stamp + odd*level
alter @vtick[pwl] = ticks

* XSPICE devices cut trtol to 1 unless xtrtol is set, and the default of 7
* already takes about 320 time points a cycle.
set xtrtol = 50
tran 20n 1341u 0 0.25u

let word   = 0*v(done)
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let word   = word + weight*(v(word$bit) gt 0.5*v(vddd))
  let weight = 2*weight
end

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
let done  = v(done)
wrdata convert_wave.txt clk rst_n swap bs ta ba tb bb x out1 vref out2 ch vdda done word
.endc
.end
