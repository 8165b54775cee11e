ESCAT bias amplifier residual offset, chopping in the front-end loop

* ----------------------------------------------------------------------------
* Supplies and VDDD-domain pins
* ----------------------------------------------------------------------------
VDD   VDD   0     PWL(0 0 10u {vdd})
VDDD  VDDD  0     {vddd}
VCLK  CLKS  0     PULSE(0 {vddd} 5u 5n 5n 4.995u 10u)
RCLK  CLKS  CLK   1k
RRST  0     RST_N 1k
RSWP  0     SWAP  1k
* both DAC switches closed, as the comparator holds them in reset
VBS   BSS   0     {vdd}
RBS   BSS   BSH   1k
RBSB  BSS   BSHB  1k

* ----------------------------------------------------------------------------
* Clock path, bias, front end, A1 and first integrator in reset
* ----------------------------------------------------------------------------
XLC   VDD VDDD 0 CLK   CLKI  CLKIB  escat_lshift_up
XLR   VDD VDDD 0 RST_N RSTNI RSTNIB escat_lshift_up
XLS   VDD VDDD 0 SWAP  SWI   SWIB   escat_lshift_up
XCT   VDD 0 CLKI CLKIB SWI SWIB RSTNI RSTNIB CH CHB CLKH SWH SWHB RSTH RSTHB escat_ctrl
Xbias VDD 0 IBA1 IBA2 IBI2 VREF                  escat_bias
Xfe   VDD 0 VG SWH SWHB BSH BSHB VBEH VR1 X      escat_frontend
Xa1   VDD 0 VR1 VBEH VG IBA1 CH CHB              escat_biasamp
Xint1 VDD 0 VBEH X OUT1 VREF IBA2 RSTH RSTHB     escat_int1
XMLI  IBI2 IBI2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u
CCLKH CLKH  0     20f

* step limit through the start-up, set in the control section
Vtick  tick 0  PWL(0 0 1u 0)
Rtick  tick 0  1k

* The supply is ramped, so every sample starts from the same state without a
* search for the operating point. reltol is tightened because the figure is
* a few microvolts on nodes near 0.7 V. At reltol 1e-4 with a 0.2 us step
* limit two samples at slow_cold read within 2.1 uV of reltol 1e-5 with a
* 50 ns limit, in 210 CPU-s a sample against 400.
.options method=gear reltol=1e-4

.control
save VR1 VBEH CH VDD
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

tran 10n 76u 0 200n

* Four whole cycles, from the rising CLK edge at 35 us to the fourth after
* it. In the 20 slow_cold samples these four cycles read within 0.11 uV of
* the four from 65 us, and the 3-sigma figure was the same to 0.01 uV.
let diff = v(VR1) - v(VBEH)
meas tran mean_diff avg diff from=35u to=75u
let offset_uv = mean_diff*1e6

* Chopper phase high time at VDD/2
let half = v(VDD)[length(v(VDD)) - 1]/2
meas tran tch_high trig v(CH) val=$&half rise=4 targ v(CH) val=$&half fall=4
let ch_high_ns = tch_high*1e9
print offset_uv ch_high_ns
.endc

.end
