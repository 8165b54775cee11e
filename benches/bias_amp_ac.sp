ESCAT bias amplifier open-loop gain in both chopper states

.param ch=1

* ----------------------------------------------------------------------------
* Supplies and static controls
* ----------------------------------------------------------------------------
VDD   VDD   0     {vdd}
VCH   CH    0     {vdd*ch}
VCHB  CHB   0     {vdd*(1-ch)}
VRST  RSTH  0     {vdd}
VRSTB RSTHB 0     0

* ----------------------------------------------------------------------------
* A1 driving the front end
* ----------------------------------------------------------------------------
* The inputs take their DC from the front end through 1 MH and their signal
* through 1 F, so the loop is closed at DC only. Both DAC switches are
* closed, as the comparator holds them in reset.
Xa1   VDD 0 INP INN VG IBA1 CH CHB               escat_biasamp
Xfe   VDD 0 VG 0 VDD VDD VDD VBEH VR1 X          escat_frontend
Xbias VDD 0 IBA1 IBA2 IBI2 VREF                  escat_bias
Xint1 VDD 0 VBEH X OUT1 VREF IBA2 RSTH RSTHB     escat_int1
XMLI  IBI2 IBI2 0 0 sg13_hv_nmos w=10u l=2u as=4p ad=4p ps=21u pd=21u

LP    VR1   INP   1Meg
LN    VBEH  INN   1Meg
CP    INP   SIG   1
CN    INN   0     1
VSIG  SIG   0     dc 0 ac 1

.options method=gear reltol=1e-4
.nodeset v(VG)={vdd-1.15} v(xfe.VCASP)={vdd-1.6} v(xfe.NB)=0.8 v(xfe.SU)=0
.nodeset v(xfe.TA)=0.72 v(xfe.BA)=0.68 v(xfe.TB)=1.0 v(xfe.BB)=0.72 v(X)=0.72

.control
save VG

* chopper direct
alterparam ch=1
reset
ac lin 1 1 1
let gain_direct = vdb(VG)

* chopper crossed
alterparam ch=0
reset
ac lin 1 1 1
let gain_crossed = vdb(VG)

let both = vector(2)
let both[0] = ac1.gain_direct
let both[1] = gain_crossed
let dc_gain_db = vecmin(both)
print dc_gain_db
.endc

.end
