* supply: ESCAT supply current while converting
* ============================================================================
* supply.sp  Supply current of the converting macro
* ============================================================================

.include spice/escat_afe.spice

.param tclk   = 10u
.param tedge  = 10n

* ----------------------------------------------------------------------------
* Supplies and logic inputs through 1 kOhm
* ----------------------------------------------------------------------------
Vdd    vdd     0  {vdd}
Vddd   vddd    0  {vddd}
Vclk   clk_s   0  PULSE(0 {vddd} 5u {tedge} {tedge} {tclk/2-tedge} {tclk})
Vrst   rst_s   0  PWL(0 0 12u 0 {12u+tedge} {vddd})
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

* ngspice stops on a NaN at clock edges in some runs at reltol 1e-3, see the
* conversion bench
.option method=gear reltol=1e-4 minbreak=1n rshunt=1e12
.save v(bs) v(half) i(Vdd)

* ----------------------------------------------------------------------------
* Average over cycles 10 to 20, after BS has both risen and fallen
* ----------------------------------------------------------------------------
.control
tran 20n 205u 0 100n
meas tran bs_rise  when v(bs)=v(half) rise=1 from=105u to=205u
meas tran bs_fall  when v(bs)=v(half) fall=1 from=105u to=205u
meas tran idd_avg  avg i(Vdd) from=105u to=205u
let idd_ua = -1e6*idd_avg
if bs_rise > 0 & bs_fall > 0
  echo "idd_ua = $&idd_ua"
else
  echo "BS did not toggle, no supply current printed"
end
.endc
.end
