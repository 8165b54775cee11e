* convert: ESCAT whole-circuit conversion, 128 fast-mode cycles from reset
* ============================================================================
* convert.sp  Whole-circuit conversion from reset
* ============================================================================

.include spice/escat_afe.spice

.param tclk   = 10u
.param tedge  = 10n
.param trel   = 22u
.param tswap  = {25u + 64*tclk}
* stop 6 us after the 128th cycle, at 1311 us


* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vddd   vddd  0  {vddd}

* ----------------------------------------------------------------------------
* Logic inputs through 1 kOhm
* ----------------------------------------------------------------------------
Vclk   clk_s   0  PULSE(0 {vddd} 5u {tedge} {tedge} {tclk/2-tedge} {tclk})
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


* ngspice stops on a NaN at clock edges in about half of the runs at reltol
* 1e-3. The tighter setting below is what the finished runs used.
.option method=gear reltol=1e-4 minbreak=1n rshunt=1e12
.save v(clk) v(rst_n) v(swap) v(bs) v(xafe.xfe.ta) v(xafe.xfe.ba) v(xafe.xfe.tb) v(xafe.xfe.bb) v(xafe.x) v(xafe.out1) v(xafe.vref)

.control
tran 20n 1311u 0 1u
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
wrdata convert_wave.txt clk rst_n swap bs ta ba tb bb x out1 vref
.endc
.end
