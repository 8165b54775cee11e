* stand-in cells: VR1 - VBEH rises at 0.1 uV/us, so a window from t1 to
* t2 averages 0.05 uV/us * (t1 + t2)

.subckt escat_lshift_up VDD VDDD VSS A Y YB
RY  A  Y   1k
RYB Y  YB  1meg
RG  YB VSS 1meg
.ends escat_lshift_up

.subckt escat_ctrl VDD VSS CLKI CLKIB SWI SWIB RSTNI RSTNIB CH CHB CLKH SWH SWHB RSTH RSTHB
RCH  CLKI  CH    1k
RCHB CLKIB CHB   1k
RCK  CLKI  CLKH  1k
RSW  SWI   SWH   1k
RSWB SWIB  SWHB  1k
RRS  RSTNIB RSTH  1k
RRSB RSTNI RSTHB 1k
.ends escat_ctrl

.subckt escat_bias VDD VSS IB_A1 IB_A2 IB_INT2 VREF
R1 VDD IB_A1   1meg
R2 VDD IB_A2   1meg
R3 VDD IB_INT2 1meg
R4 VDD VREF    1meg
R5 VREF VSS    1meg
.ends escat_bias

.subckt escat_frontend VDD VSS VG SWH SWHB BSH BSHB VBEH VR1 X
BR1 VR1  VSS V = 0.7 + 0.1*time
VBE VBEH VSS 0.7
RX  X    VSS 1meg
.ends escat_frontend

.subckt escat_biasamp VDD VSS INP INN OUT IB CH CHB
RO OUT VSS 1meg
.ends escat_biasamp

.subckt escat_int1 VDD VSS VBEH X OUT VREF IB RSTH RSTHB
RO OUT VREF 1k
.ends escat_int1

.subckt sg13_hv_nmos d g s b w=1u l=1u as=0 ad=0 ps=0 pd=0
R1 d s 1meg
.ends sg13_hv_nmos
