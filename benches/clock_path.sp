Clock, swap and reset path from the VDDD pins to the analog drivers

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VDDA   VDDA  0  {vdd}
VDDL   VDDL  0  {vdd}
VDDC   VDDC  0  {vdd}
VDDD   VDDD  0  {vddd}
VBSW   NSW   0  0.7
VBRS   NRS   0  1.2

* ----------------------------------------------------------------------------
* Pins in the VDDD domain, 1 kOhm and 5 ns edges
* ----------------------------------------------------------------------------

VCLK   CLKS   0  PULSE(0 {vddd} 5u 5n 5n 4.995u 10u)
VRST   RSTS   0  PWL(0 0 22u 0 22.005u {vddd})
VSWP   SWPS   0  PWL(0 0 32u 0 32.005u {vddd} 52u {vddd} 52.005u 0)
RCLK   CLKS   CLK    1k
RRST   RSTS   RST_N  1k
RSWP   SWPS   SWAP   1k

* ----------------------------------------------------------------------------
* Shifters and drivers
* ----------------------------------------------------------------------------

XLC   VDDL  VDDD  0  CLK    CLKI   CLKIB   escat_lshift_up
XLR   VDDL  VDDD  0  RST_N  RSTNI  RSTNIB  escat_lshift_up
XLS   VDDL  VDDD  0  SWAP   SWI    SWIB    escat_lshift_up
XCT   VDDC  0  CLKI CLKIB SWI SWIB RSTNI RSTNIB CH CHB CLKH SWH SWHB RSTH RSTHB  escat_ctrl

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* chopper switches of A1, 4 small and 4 large on each phase
XLCH1   NSW  CH   NSW  0  sg13_hv_nmos  w=2u  l=0.5u  m=4  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XLCH2   NSW  CH   NSW  0  sg13_hv_nmos  w=4u  l=1u    m=4  as=1.44p  ad=1.44p  ps=8.72u  pd=8.72u
XLCB1   NSW  CHB  NSW  0  sg13_hv_nmos  w=2u  l=0.5u  m=4  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XLCB2   NSW  CHB  NSW  0  sg13_hv_nmos  w=4u  l=1u    m=4  as=1.44p  ad=1.44p  ps=8.72u  pd=8.72u

* comparator clock devices and latch
XLK1    NSW  CLKH  0     0     sg13_hv_nmos  w=2u  l=0.5u  m=3  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XLK2    VDDA CLKH  VDDA  VDDA  sg13_hv_pmos  w=2u  l=0.5u  m=2  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
CLK3    CLKH 0     20f

* front-end swap switches
XLSW1   NSW  SWH   NSW  0  sg13_hv_nmos  w=2u  l=1u  m=20  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XLSW2   NSW  SWHB  NSW  0  sg13_hv_nmos  w=2u  l=1u  m=20  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u

* reset switches
XLRS1   NRS  RSTH   NRS  0  sg13_hv_nmos  w=2u  l=1u  m=10  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XLRS2   NRS  RSTHB  NRS  0  sg13_hv_nmos  w=2u  l=1u  m=10  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u

* ----------------------------------------------------------------------------
* Bitstream down to VDDD
* ----------------------------------------------------------------------------

VBS    BSS   0  PULSE(0 {vdd} 7u 5n 5n 4.995u 10u)
RBS    BSS   BSH  1k
XLD    VDDA  VDDD  0  BSH  BS  escat_lshift_dn
CBS    BS    0  50f

.option method=gear reltol=1e-4
.save v(vdda) v(vddd) v(clk) v(rst_n) v(swap) v(ch) v(chb) v(clkh) v(swh) v(swhb) v(rsth) v(rsthb) v(bsh) v(bs) i(vddl) i(vddd) i(vddc)

.control
tran 10n 60u

let supply = v(vdda)[0]
let supplyd = v(vddd)[0]

* Chopper phase at VDD/2 over the cycle from 45 us
let half = supply / 2
meas tran tch_high trig v(ch) val=$&half rise=5 targ v(ch) val=$&half fall=5
meas tran tch_low  trig v(ch) val=$&half fall=5 targ v(ch) val=$&half rise=6
let ch_high_ns = tch_high * 1e9
let ch_low_ns = tch_low * 1e9
let ch_skew_ns = (tch_high - tch_low) * 1e9
echo "ch_high_ns = $&ch_high_ns"
echo "ch_low_ns = $&ch_low_ns"
echo "ch_duty_error_ns = $&ch_skew_ns"

* Strobe delay from the CLK pin
let halfd = supplyd / 2
meas tran tclkh trig v(clk) val=$&halfd rise=5 targ v(clkh) val=$&half rise=5
let clk_to_clkh_ns = tclkh * 1e9
echo "clk_to_clkh_ns = $&clk_to_clkh_ns"

* Edges at the chopper switches
let low = 0.1 * supply
let high = 0.9 * supply
meas tran tch_rise trig v(ch) val=$&low rise=5 targ v(ch) val=$&high rise=5
meas tran tch_fall trig v(ch) val=$&high fall=5 targ v(ch) val=$&low fall=5
let ch_rise_ns = tch_rise * 1e9
let ch_fall_ns = tch_fall * 1e9
echo "ch_rise_ns = $&ch_rise_ns"
echo "ch_fall_ns = $&ch_fall_ns"

* Reset and swap arrive
meas tran trst trig v(rst_n) val=$&halfd rise=1 targ v(rsth) val=$&half fall=1
meas tran tswp trig v(swap) val=$&halfd rise=1 targ v(swh) val=$&half rise=1
let rst_delay_ns = trst * 1e9
let swap_delay_ns = tswp * 1e9
echo "rst_delay_ns = $&rst_delay_ns"
echo "swap_delay_ns = $&swap_delay_ns"
meas tran tswr trig v(swh) val=$&low rise=1 targ v(swh) val=$&high rise=1
let swh_rise_ns = tswr * 1e9
echo "swh_rise_ns = $&swh_rise_ns"

* Rails: the largest shortfall of any output from VSS or VDD, overshoot counted as zero
let rail = 0
foreach node ch chb clkh swh swhb rsth rsthb
  let wave = v($node)
  let top = supply - vecmax(wave)
  let bottom = vecmin(wave)
  let rail = max(rail, max(top, bottom))
end
let rail_mv = max(rail, 0) * 1000
echo "rail_error_mv = $&rail_mv"

* Bitstream to VDDD
meas tran tbs trig v(bsh) val=$&half rise=2 targ v(bs) val=$&halfd rise=2
meas tran tbsf trig v(bsh) val=$&half fall=2 targ v(bs) val=$&halfd fall=2
let dn_rise_ns = tbs * 1e9
let dn_fall_ns = tbsf * 1e9
let bs_top = supplyd - vecmax(v(bs))
let bs_bottom = vecmin(v(bs))
let dn_rail_mv = max(max(bs_top, bs_bottom), 0) * 1000
echo "dn_rise_ns = $&dn_rise_ns"
echo "dn_fall_ns = $&dn_fall_ns"
echo "dn_rail_error_mv = $&dn_rail_mv"

* Quiet current of the three shifters and the drivers, just before the edge at 55 us
meas tran ishift avg i(vddl) from=54u to=54.9u
meas tran ishiftd avg i(vddd) from=54u to=54.9u
meas tran idrive avg i(vddc) from=54u to=54.9u
let shift_ua = -ishift * 1e6
let shiftd_ua = -ishiftd * 1e6
let drive_ua = -idrive * 1e6
echo "shift_idd_ua = $&shift_ua"
echo "shift_iddd_ua = $&shiftd_ua"
echo "ctrl_idd_ua = $&drive_ua"

* Average current over the whole cycle from 45 us
meas tran ishavg avg i(vddl) from=45u to=55u
meas tran ictavg avg i(vddc) from=45u to=55u
let shift_avg_ua = -ishavg * 1e6
let ctrl_avg_ua = -ictavg * 1e6
echo "shift_idd_avg_ua = $&shift_avg_ua"
echo "ctrl_idd_avg_ua = $&ctrl_avg_ua"
.endc

.end
