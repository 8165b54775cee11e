ESCAT front end DC sweep over temperature in both swap and chopper states

.param swh=0 ch=1

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
VDD   VDD   0     {vdd}
VSWH  SWH   0     {vdd*swh}
VSWHB SWHB  0     {vdd*(1-swh)}
VCH   CH    0     {vdd*ch}
VCHB  CHB   0     {vdd*(1-ch)}
VBSH  BSH   0     {vdd}
VBSHB BSHB  0     {vdd}
VRST  RSTH  0     {vdd}
VRSTB RSTHB 0     0

* ----------------------------------------------------------------------------
* Front end, A1, bias and first integrator in reset
* ----------------------------------------------------------------------------
* In reset both DAC switches are closed and X rests on the dumper, as in the
* macro before a conversion.
Xfe   VDD 0 VG SWH SWHB BSH BSHB VBEH VR1 X      escat_frontend
Xa1   VDD 0 VR1 VBEH VG IBA1 CH CHB              escat_biasamp
Xbias VDD 0 IBA1 IBA2 IBI2 VREF                  escat_bias
Xint1 VDD 0 VBEH X OUT1 VREF IBA2 RSTH RSTHB     escat_int1
XMLI  IBI2 IBI2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u

.options method=gear reltol=1e-4

* operating-point guesses for the kit's slow and cold models
.nodeset v(VG)={vdd-1.15} v(xfe.VCASP)={vdd-1.6} v(xfe.NB)=0.8 v(xfe.SU)=0
.nodeset v(OUT1)={vdd/2} v(xint1.xcore.ao)={vdd/2} v(xint1.xcore.inp)={vdd/2} v(xfe.DUMP)=0.72
.nodeset v(xfe.TA)=0.72 v(xfe.BA)=0.68 v(xfe.TB)=1.0 v(xfe.BB)=0.72 v(X)=0.72

.control
save v(xfe.ta) v(xfe.ba) v(xfe.tb) v(xfe.bb)

* swap low, chopper direct
alterparam swh=0
alterparam ch=1
reset
dc temp -40 125 5
let vbeh_a = v(xfe.bb)
let dvbe_a = v(xfe.ta) - v(xfe.ba)

* swap high, chopper direct
alterparam swh=1
alterparam ch=1
reset
dc temp -40 125 5
let vbeh_b = v(xfe.ba)
let dvbe_b = v(xfe.tb) - v(xfe.bb)

* swap low, chopper crossed
alterparam swh=0
alterparam ch=0
reset
dc temp -40 125 5
let vbeh_c = v(xfe.bb)
let dvbe_c = v(xfe.ta) - v(xfe.ba)

* swap high, chopper crossed
alterparam swh=1
alterparam ch=0
reset
dc temp -40 125 5
let vbeh_d = v(xfe.ba)
let dvbe_d = v(xfe.tb) - v(xfe.bb)

* table for the linearizer fit
let vbeh_swl_chh = dc1.vbeh_a
let dvbe_swl_chh = dc1.dvbe_a
let vbeh_swh_chh = dc2.vbeh_b
let dvbe_swh_chh = dc2.dvbe_b
let vbeh_swl_chl = dc3.vbeh_c
let dvbe_swl_chl = dc3.dvbe_c
let vbeh_swh_chl = vbeh_d
let dvbe_swh_chl = dvbe_d
set wr_singlescale
set wr_vecnames
wrdata frontend_dc.txt vbeh_swl_chh dvbe_swl_chh vbeh_swh_chh dvbe_swh_chh vbeh_swl_chl dvbe_swl_chl vbeh_swh_chl dvbe_swh_chl

* X and mu at 27 C, between the 25 and 30 C points
let xr = (vbeh_swl_chh/dvbe_swl_chh + vbeh_swh_chh/dvbe_swh_chh + vbeh_swl_chl/dvbe_swl_chl + vbeh_swh_chl/dvbe_swh_chl)/4
let x_27c = xr[13] + 0.4*(xr[14] - xr[13])
let mu_27c = 1 - x_27c/27
print x_27c mu_27c
let x_m40c = xr[0]
let x_125c = xr[33]
print x_m40c x_125c
.endc

.end
