* loops: ESCAT loop gains of the I_P loop, A2 and the int2 OTA
* ============================================================================
* loops.sp  Phase margins of the three feedback amplifiers
* ============================================================================

.param swh=0 ch=1 bs=1

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vswh   swh    0  {vdd*swh}
Vswhb  swhb   0  {vdd*(1-swh)}
Vch    ch     0  {vdd*ch}
Vchb   chb    0  {vdd*(1-ch)}
Vbsh   bsh    0  {vdd*bs}
Vbshb  bshb   0  {vdd*(1-bs)}
Vrun   run    0  0
Vrunb  runb   0  {vdd}

* ----------------------------------------------------------------------------
* I_P loop, broken between A1 and the mirror gates
* ----------------------------------------------------------------------------
* Voltage injection in one copy and current injection in the other give the
* loop gain without assuming that A1's output impedance is low. Iinji drives
* the load side, and A1 takes i(Vinji) of it, so the current return ratio is
* i/(1 - i).

* voltage injection
xa1v    vdd 0 vr1v vbehv aov ibv ch chb                escat_biasamp
Vinjv   vgv aov dc 0 ac 1
xfev    vdd 0 vgv swh swhb bsh bshb vbehv vr1v xv      escat_frontend
xbiasv  vdd 0 ibv ib2v ibiv vrefv                      escat_bias
xint1v  vdd 0 vbehv xv outv vrefv ib2v run runb        escat_int1
Lholdv  outv xv 1G                                     $ A2 follows V_BEH onto X at DC, open at the loop frequencies
xmliv   ibiv ibiv 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* current injection
xa1i    vdd 0 vr1i vbehi aoi ibi ch chb                escat_biasamp
Vinji   vgi aoi dc 0
Iinji   0 vgi dc 0 ac 1
xfei    vdd 0 vgi swh swhb bsh bshb vbehi vr1i xi      escat_frontend
xbiasi  vdd 0 ibi ib2i ibii vrefi                      escat_bias
xint1i  vdd 0 vbehi xi outi vrefi ib2i run runb        escat_int1
Lholdi  outi xi 1G
xmlii   ibii ibii 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* ----------------------------------------------------------------------------
* A2 in its integrator loop, broken at its inverting gate
* ----------------------------------------------------------------------------
* L1 closes the loop at DC and Cinj drives the gate in AC. Lfb and Vshift
* hold OUT1 near VDD/2 at DC and carry the DC difference of the DAC and R2
* currents into X.
xbias2  vdd 0 ib2a ib2b ib2c vref2                     escat_bias
xfe2    vdd 0 vg2 0 vdd vdd 0 vbeh2 vr12 x2            escat_frontend
xa12    vdd 0 vr12 vbeh2 vg2 ib2a vdd 0                escat_biasamp
xint1   vdd 0 vbeh2 x2 xg out1 vref2 ib2b run runb     escat_int1_core
L1      x2 xg 1G
Cinj    inj xg 1
Vinj    inj 0 dc 0 ac 1
Lfb     out1 ls1 1G
Vshift  ls1 x2 {vdd/2 - 0.7}
xint2l  vdd 0 out1 vref2 out2l ib2c run runb           escat_int2
xcompl  vdd 0 out2l vref2 0 run runb bsl bslb          escat_comp
Cbsl    bsl  0 500f  $ front-end switch gates and wire
Cbslb   bslb 0 500f

* ----------------------------------------------------------------------------
* int2 OTA in its loop, broken at its gate
* ----------------------------------------------------------------------------
* Opened at the OTA gate VG3; Lfb2 makes the OTA a follower at DC. The input
* is held at VDD/2 through the closed first integrator's output resistance.
xbias3  vdd 0 ib3a ib3b ib3c vref3                     escat_bias
xmlp3a  ib3a ib3a vdd vdd sg13_hv_pmos w=8u l=4u as=2.7p ad=2.7p ps=16.7u pd=16.7u
xmlp3b  ib3b ib3b vdd vdd sg13_hv_pmos w=8u l=4u as=2.7p ad=2.7p ps=16.7u pd=16.7u
Vin3    in3s 0 {vdd/2}
Rin3    in3s in3 1k
xint2   vdd 0 in3 vref3 vs3 vg3 out2 ib3c run runb     escat_int2_core
xcomp   vdd 0 out2 vref3 0 run runb bs bsb             escat_comp
Cbs     bs  0 500f
Cbsb    bsb 0 500f
L2      vs3 vg3 1G
Cinj2   inj2 vg3 1
Vinj2   inj2 0 dc 0 ac 1
Lfb2    out2 vs3 1G

.option method=gear reltol=1e-4
.nodeset v(aov)={vdd-1.15} v(xfev.vcasp)={vdd-1.6} v(xfev.nb)=0.8 v(xfev.su)=0
.nodeset v(xfev.ta)=0.72 v(xfev.ba)=0.68 v(xfev.tb)=1.0 v(xfev.bb)=0.72 v(xv)=0.72
.nodeset v(aoi)={vdd-1.15} v(xfei.vcasp)={vdd-1.6} v(xfei.nb)=0.8 v(xfei.su)=0
.nodeset v(xfei.ta)=0.72 v(xfei.ba)=0.68 v(xfei.tb)=1.0 v(xfei.bb)=0.72 v(xi)=0.72
.nodeset v(vg2)={vdd-1.15} v(xfe2.vcasp)={vdd-1.6} v(xfe2.nb)=0.8 v(xfe2.su)=0
.nodeset v(xfe2.ta)=0.72 v(xfe2.ba)=0.68 v(xfe2.tb)=1.0 v(xfe2.bb)=0.72 v(x2)=0.72

.control
save aov vgv vinji#branch x2 xg vs3 vg3

* ----------------------------------------------------------------------------
* I_P loop in every swap, chopper and BS state, Middlebrook double injection
* ----------------------------------------------------------------------------
let pm_list = vector(8)
let k = 0
foreach bs_state 1 0
  foreach ch_state 1 0
    foreach swh_state 0 1
      alterparam bs=$bs_state
      alterparam ch=$ch_state
      alterparam swh=$swh_state
      reset
      ac dec 20 10 100Meg
      let tv   = -v(aov)/v(vgv)
      let iy   = vinji#branch
      let ti   = iy/(1 - iy)
      let tl   = (tv*ti - 1)/(tv + ti + 2)
      let tmag = db(tl)
      let tph  = 180/pi*cph(tl)
      meas ac fc  when tmag=0 fall=1
      meas ac phc find tph when tmag=0 fall=1
      let pm_list[k] = 180 + phc
      echo "I_P loop bs=$bs_state ch=$ch_state swh=$swh_state"
      print fc pm_list[k]
      let k = k + 1
    end
  end
end
let frontend_pm_deg = vecmin(pm_list)
print frontend_pm_deg

* ----------------------------------------------------------------------------
* Integrator amplifiers, phase unwrapped from 1 kHz
* ----------------------------------------------------------------------------
ac dec 40 1k 1g
let t1    = -v(x2)/v(xg)
let t1db  = db(t1)
let t1ph  = 180/pi*cph(t1)
let t2    = -v(vs3)/v(vg3)
let t2db  = db(t2)
let t2ph  = 180/pi*cph(t2)
meas ac fu1 when t1db=0 fall=last
meas ac ph1 find t1ph at=fu1
meas ac fu2 when t2db=0 fall=last
meas ac ph2 find t2ph at=fu2
let int1_pm_deg = 180 + ph1
let int2_pm_deg = 180 + ph2
print int1_pm_deg int2_pm_deg
.endc
.end
