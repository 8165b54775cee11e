* ============================================================================
* escat_bias.spice  Beta-multiplier bias and mid-supply reference
* ============================================================================

.subckt escat_bias VDD VSS IB_A1 IB_A2 IB_INT2 VREF

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* nmos pair, 1 : 4
XMN1  VGN  VGN  VSS  VSS  sg13_hv_nmos  w=16u  l=6u  m=1  as=5.76p  ad=5.76p  ps=32.72u  pd=32.72u  $ weak inversion at 1 uA
XMN2  VGP  VGN  NR   VSS  sg13_hv_nmos  w=16u  l=6u  m=4  as=5.76p  ad=5.76p  ps=32.72u  pd=32.72u  $ K = 4 sets dVGS = VT ln 4

* pmos mirror
XMP1  VGN  VGP  VDD  VDD  sg13_hv_pmos  w=12u  l=8u  m=1  as=4.32p  ad=4.32p  ps=24.72u  pd=24.72u  $ long L keeps the current within 2 % over 2.5 to 3.6 V
XMP2  VGP  VGP  VDD  VDD  sg13_hv_pmos  w=12u  l=8u  m=1  as=4.32p  ad=4.32p  ps=24.72u  pd=24.72u

* degeneration
XR1   NR   NR1  VSS  rppd  w=1u  l=62u  $ rppd for its small TC, 4 x 62u sets 0.93 uA at 27 C
XR2   NR1  NR2  VSS  rppd  w=1u  l=62u
XR3   NR2  NR3  VSS  rppd  w=1u  l=62u
XR4   NR3  VSS  VSS  rppd  w=1u  l=62u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The pull-up pair lifts SU whenever the supply is up and VGN is low, and MS1
* then joins both gates, so the core starts on any ramp and after any dip.
* Once VGN runs, MS3 holds SU within 12 mV of VSS, and the pair's 35 to
* 130 nA, cut by the running VGN on its gates, flows through it. A stack with
* its gates on VSS needed four 100 um devices for the same current, and
* charging their channels held the start at slow_cold until after a 10 us ramp.
XMSP1 SP1  VGN  VDD  VDD  sg13_hv_pmos  w=0.3u  l=100u  as=0.11p  ad=0.11p  ps=1.32u   pd=1.32u   $ tens of nA while running
XMSP2 SU   VGN  SP1  VDD  sg13_hv_pmos  w=0.3u  l=100u  as=0.11p  ad=0.11p  ps=1.32u   pd=1.32u
XMS1  VGP  SU   VGN  VSS  sg13_hv_nmos  w=1u    l=1u    as=0.36p  ad=0.36p  ps=2.72u   pd=2.72u   $ kick, shorts both gates
XMS3  SU   VGN  VSS  VSS  sg13_hv_nmos  w=4u    l=1u    as=1.44p  ad=1.44p  ps=8.72u   pd=8.72u   $ 1.5 x the core density, outpulls the pair once the core carries 15 % of its current

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------

XMN3  IB_A1    VGN  VSS  VSS  sg13_hv_nmos  w=16u  l=6u  m=1  as=5.76p  ad=5.76p  ps=32.72u  pd=32.72u
XMN4  IB_A2    VGN  VSS  VSS  sg13_hv_nmos  w=16u  l=6u  m=1  as=5.76p  ad=5.76p  ps=32.72u  pd=32.72u
XMP3  IB_INT2  VGP  VDD  VDD  sg13_hv_pmos  w=12u  l=8u  m=1  as=4.32p  ad=4.32p  ps=24.72u  pd=24.72u

* ----------------------------------------------------------------------------
* Mid-supply reference
* ----------------------------------------------------------------------------

XRH1   VDD  NH1   VSS  rhigh  w=0.5u  l=100u  $ 10 x 0.3 MOhm a side keeps the divider near 0.55 uA
XRH2   NH1  NH2   VSS  rhigh  w=0.5u  l=100u
XRH3   NH2  NH3   VSS  rhigh  w=0.5u  l=100u
XRH4   NH3  NH4   VSS  rhigh  w=0.5u  l=100u
XRH5   NH4  NH5   VSS  rhigh  w=0.5u  l=100u
XRH6   NH5  NH6   VSS  rhigh  w=0.5u  l=100u
XRH7   NH6  NH7   VSS  rhigh  w=0.5u  l=100u
XRH8   NH7  NH8   VSS  rhigh  w=0.5u  l=100u
XRH9   NH8  NH9   VSS  rhigh  w=0.5u  l=100u
XRH10  NH9  VREF  VSS  rhigh  w=0.5u  l=100u
XRL1   VREF NL1   VSS  rhigh  w=0.5u  l=100u
XRL2   NL1  NL2   VSS  rhigh  w=0.5u  l=100u
XRL3   NL2  NL3   VSS  rhigh  w=0.5u  l=100u
XRL4   NL3  NL4   VSS  rhigh  w=0.5u  l=100u
XRL5   NL4  NL5   VSS  rhigh  w=0.5u  l=100u
XRL6   NL5  NL6   VSS  rhigh  w=0.5u  l=100u
XRL7   NL6  NL7   VSS  rhigh  w=0.5u  l=100u
XRL8   NL7  NL8   VSS  rhigh  w=0.5u  l=100u
XRL9   NL8  NL9   VSS  rhigh  w=0.5u  l=100u
XRL10  NL9  VSS   VSS  rhigh  w=0.5u  l=100u

* Split the decoupling between both rails so that VREF follows VDD/2 through supply steps.
XCRH  VDD   VREF  cap_cmim  w=40u  l=40u  $ 2.4 pF
XCRL  VREF  VSS   cap_cmim  w=40u  l=40u  $ 2.4 pF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CwGN   VGN      VSS  10f
CwGP   VGP      VSS  10f
CwNR   NR       VSS  5f
CwSU   SU       VSS  2f
CwA1   IB_A1    VSS  20f
CwA2   IB_A2    VSS  20f
CwI2   IB_INT2  VSS  20f
CwRF   VREF     VSS  20f

.ends escat_bias
