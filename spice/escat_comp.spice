* ============================================================================
* escat_comp.spice  StrongARM comparator with set-reset latch
* ============================================================================

.subckt escat_comp VDD VSS INP INN CLKH RSTH RSTHB BSH BSHB

* ----------------------------------------------------------------------------
* Strobe gating
* ----------------------------------------------------------------------------
* The strobe is held low in reset, so the latch inputs stay precharged and
* the reset cannot race a decision.

XMPG1  CKB   CLKH  VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMPG2  CKB   RSTHB VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMNG1  CKB   CLKH  NG    VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMNG2  NG    RSTHB VSS   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMPG3  CKE   CKB   VDD   VDD   sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u   $ drives tail and four precharge gates
XMNG3  CKE   CKB   VSS   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
XMT    S     CKE   VSS   VSS   sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u
XMI1   PA    INP   S     VSS   sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u   $ NMOS pair at VREF, overdrive 0.3 V or more
XMI2   PB    INN   S     VSS   sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* cross-coupled pairs
XMX1   DP    DN    PA    VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMX2   DN    DP    PB    VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMY1   DP    DN    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMY2   DN    DP    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* precharge
XMR1   DP    CKE   VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMR2   DN    CKE   VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMR3   PA    CKE   VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMR4   PB    CKE   VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* ----------------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------------
* DP and DN each drive a two-inverter buffer. Driving the latch gates directly
* loaded them by the latch state and gave 40 mV of hysteresis.

* isolation buffers
XMPS1  SP    DP    VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMNS1  SP    DP    VSS   VSS   sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMPS2  SB    SP    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMNS2  SB    SP    VSS   VSS   sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMPR1  RP    DN    VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMNR1  RP    DN    VSS   VSS   sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMPR2  RB    RP    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMNR2  RB    RP    VSS   VSS   sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* Q = NAND(SB, QB) and QB = NAND(RB, Q, RSTHB); SB falls when INP > INN
XMPQ1  Q     SB    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMPQ2  Q     QB    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMNQ1  Q     SB    NQ    VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMNQ2  NQ    QB    VSS   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u

XMPB1  QB    RB    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMPB2  QB    Q     VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMPB3  QB    RSTHB VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMNB1  QB    RB    NB1   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMNB2  NB1   Q     NB2   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMNB3  NB2   RSTHB VSS   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

XMPO1  QN    Q     VDD   VDD   sg13_hv_pmos w=2u  l=1u as=0.68p ad=0.68p ps=4.7u  pd=4.7u
XMNO1  QN    Q     VSS   VSS   sg13_hv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.7u  pd=2.7u
XMPO2  BSH   QN    VDD   VDD   sg13_hv_pmos w=12u l=1u as=4.1p  ad=4.1p  ps=24.7u pd=24.7u  $ drives about 0.5 pF of switch gates within 5 ns
XMNO2  BSH   QN    VSS   VSS   sg13_hv_nmos w=6u  l=1u as=2.0p  ad=2.0p  ps=12.7u pd=12.7u

XMPO3  QBN   QB    VDD   VDD   sg13_hv_pmos w=2u  l=1u as=0.68p ad=0.68p ps=4.7u  pd=4.7u
XMNO3  QBN   QB    VSS   VSS   sg13_hv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.7u  pd=2.7u
XMPO4  BSHB  QBN   VDD   VDD   sg13_hv_pmos w=12u l=1u as=4.1p  ad=4.1p  ps=24.7u pd=24.7u
XMNO4  BSHB  QBN   VSS   VSS   sg13_hv_nmos w=6u  l=1u as=2.0p  ad=2.0p  ps=12.7u pd=12.7u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CwCKB  CKB   VSS  3f
CwCKE  CKE   VSS  8f
CwS    S     VSS  3f
CwPA   PA    VSS  2f
CwPB   PB    VSS  2f
CwDP   DP    VSS  4f
CwDN   DN    VSS  4f
CwSP   SP    VSS  2f
CwSB   SB    VSS  3f
CwRP   RP    VSS  2f
CwRB   RB    VSS  3f
CwQ    Q     VSS  4f
CwQB   QB    VSS  4f
CwQN   QN    VSS  3f
CwQBN  QBN   VSS  3f
CwBSH  BSH   VSS  20f
CwBSHB BSHB  VSS  20f

.ends escat_comp
