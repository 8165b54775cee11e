* bias_ramps: ESCAT bias and I_PTAT start-up on slow ramps and a brown-out
* ============================================================================
* bias_ramps.sp  Clock-free start-up on 10 us to 100 ms ramps and a brown-out
* ============================================================================

.param tramp = 10u
.param tdip  = 310u
.param vlow  = 1.0

* ----------------------------------------------------------------------------
* Supply: ramp, hold, then a dip to vlow for 100 us with 10 us edges
* ----------------------------------------------------------------------------
Vdd    vdd  0  PWL(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+10u} {vlow} {tdip+110u} {vlow} {tdip+120u} {vdd})

* ----------------------------------------------------------------------------
* Bias, front end and A1
* ----------------------------------------------------------------------------
* No clock: swap low, chopper direct and the DAC on the dumper, each control
* tied to a rail. The first integrator is replaced by its bias diode, as in
* the start-up bench.
xbias   vdd 0 ib_a1 ib_a2 ib_int2 vref             escat_bias
xfe     vdd 0 vg 0 vdd vdd 0 vbeh vr1 x            escat_frontend
xa1     vdd 0 vr1 vbeh vg ib_a1 vdd 0              escat_biasamp
xmpb    ib_a2 ib_a2 vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u  $ A2's bias diode

* int2's bias diode, with the ammeter that reads the bias current
Vib2    ib_int2 ib_load 0
xmload  ib_load ib_load 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* circuit temperature in degrees C, for the expected R1a drop
Btemp   celsius 0  V=temper

* ----------------------------------------------------------------------------
* Zero-current state
* ----------------------------------------------------------------------------
.ic v(xbias.vgn)=0 v(xbias.vgp)=0 v(vg)=0 v(xfe.nb)=0 v(xfe.ta)=0 v(xfe.ba)=0

* gmin is raised to 1e-10 S because the kit's npn stops the run near zero
* current at low supply. It adds at most 0.1 nA at a node.
.option method=gear reltol=1e-4 itl4=100 gmin=1e-10 num_threads=1

.control
save v(xfe.ta) v(xfe.ba) v(vdd) v(celsius) i(Vib2)

* ----------------------------------------------------------------------------
* Cases: 10 us, 1 ms and 100 ms ramps, and a dip to 1.0 V after a 10 us ramp
* ----------------------------------------------------------------------------
* Each case ends 300 us after its supply is back at full value. The ramps
* end before their dip would start. The 1 ms ramp takes steps of at most
* 1 us, because with 2 us the slow_cold run stopped at the front end's PC9.
* The 100 ms ramp takes 5 us, because with 10 us ngspice stopped at the
* dumper npn while VDD was below about 1 V.
let ramps = vector(4)
let dips  = vector(4)
let stops = vector(4)
let steps = vector(4)
let ramps[0] = 10u
let dips[0]  = 310u
let stops[0] = 310u
let steps[0] = 250n
let ramps[1] = 1m
let dips[1]  = 1.3m
let stops[1] = 1.3m
let steps[1] = 1u
let ramps[2] = 100m
let dips[2]  = 100.3m
let stops[2] = 100.3m
let steps[2] = 5u
let ramps[3] = 10u
let dips[3]  = 310u
let stops[3] = 730u
let steps[3] = 250n
let late    = vector(4)
let in_spec = vector(4)
let k = 0
foreach case ramp_10us ramp_1ms ramp_100ms brownout
  let tramp = ramps[k]
  let tdip  = dips[k]
  let tstop = stops[k]
  let tmax  = steps[k]
  alterparam tramp = $&tramp
  alterparam tdip  = $&tdip
  reset
  tran 50n $&tstop 0 $&tmax

  * final values over 50 us before the end
  let t1 = tstop - 51u
  let t2 = tstop - 1u
  meas tran vdd_end     max v(vdd) from=$&t1 to=$&t2
  meas tran celsius_end avg v(celsius) from=$&t1 to=$&t2
  let ibias = abs(i(Vib2))
  let drop  = v(xfe.ta) - v(xfe.ba)
  meas tran bias_end    avg ibias from=$&t1 to=$&t2
  meas tran drop_end    avg drop  from=$&t1 to=$&t2

  * supply last rising through 95 %, then the last instant either loop is 5 % off
  let v95 = 0.95*vdd_end
  meas tran t_supply when v(vdd)=$&v95 rise=last
  let off   = (abs(ibias/bias_end - 1) gt 0.05) | (abs(drop/drop_end - 1) gt 0.05)
  let t_last = vecmax(off*time)
  let late[k] = t_last - t_supply
  if late[k] lt 0
    let late[k] = 0
  end

  * NF = 1.018 of the kit's npn13G2_NX_vbic model (sg13g2_hbt_mod.lib)
  let ptat_ideal = 1.018*1.380649e-23*(celsius_end + 273.15)/1.602176634e-19*ln(7)
  let ideal_mv = ptat_ideal*1e3
  let bias_ua = bias_end*1e6
  let drop_mv = drop_end*1e3
  let late_us = late[k]*1e6
  echo "$case: bias $&bias_ua uA, R1a drop $&drop_mv mV against $&ideal_mv mV, settled $&late_us us after the supply"
  let in_spec[k] = (abs(drop_end/ptat_ideal - 1) lt 0.05) & (bias_ua gt 0.4) & (bias_ua lt 2.0)
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figure, printed only when every case ends at its operating point
* ----------------------------------------------------------------------------
if vecmin(in_spec) gt 0
  let slow_ready_us = vecmax(late)*1e6
  print slow_ready_us
else
  echo "a case ended away from the operating point, no figure printed"
end
.endc
.end
