* ============================================================================
* escat_comp.spice  StrongARM comparator with set-reset latch
* ============================================================================

.subckt escat_comp VDD VSS INP INN CLKH RSTH RSTHB BSH BSHB

* ----------------------------------------------------------------------------
* Strobe gating
* ----------------------------------------------------------------------------
* The strobe is held low in reset, so the latch inputs stay precharged and
* the reset cannot race a decision.

MPG1  CKB   CLKH  VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MPG2  CKB   RSTHB VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MNG1  CKB   CLKH  NG    VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MNG2  NG    RSTHB VSS   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MPG3  CKE   CKB   VDD   VDD   sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u   $ drives tail and four precharge gates
MNG3  CKE   CKB   VSS   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
MT    S     CKE   VSS   VSS   sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u
MI1   PA    INP   S     VSS   sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u   $ NMOS pair at VREF, overdrive 0.3 V or more
MI2   PB    INN   S     VSS   sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* cross-coupled pairs
MX1   DP    DN    PA    VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MX2   DN    DP    PB    VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MY1   DP    DN    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MY2   DN    DP    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* precharge
MR1   DP    CKE   VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
MR2   DN    CKE   VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
MR3   PA    CKE   VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
MR4   PB    CKE   VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* ----------------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------------
* DP and DN each drive a two-inverter buffer. Driving the latch gates directly
* loaded them by the latch state and gave 40 mV of hysteresis.

* isolation buffers
MPS1  SP    DP    VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
MNS1  SP    DP    VSS   VSS   sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
MPS2  SB    SP    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MNS2  SB    SP    VSS   VSS   sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
MPR1  RP    DN    VDD   VDD   sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
MNR1  RP    DN    VSS   VSS   sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u
MPR2  RB    RP    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MNR2  RB    RP    VSS   VSS   sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* Q = NAND(SB, QB) and QB = NAND(RB, Q, RSTHB); SB falls when INP > INN
MPQ1  Q     SB    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MPQ2  Q     QB    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MNQ1  Q     SB    NQ    VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MNQ2  NQ    QB    VSS   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u

MPB1  QB    RB    VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MPB2  QB    Q     VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MPB3  QB    RSTHB VDD   VDD   sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MNB1  QB    RB    NB1   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MNB2  NB1   Q     NB2   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
MNB3  NB2   RSTHB VSS   VSS   sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

MPO1  QN    Q     VDD   VDD   sg13_hv_pmos w=2u  l=1u as=0.68p ad=0.68p ps=4.7u  pd=4.7u
MNO1  QN    Q     VSS   VSS   sg13_hv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.7u  pd=2.7u
MPO2  BSH   QN    VDD   VDD   sg13_hv_pmos w=12u l=1u as=4.1p  ad=4.1p  ps=24.7u pd=24.7u  $ drives about 0.5 pF of switch gates within 5 ns
MNO2  BSH   QN    VSS   VSS   sg13_hv_nmos w=6u  l=1u as=2.0p  ad=2.0p  ps=12.7u pd=12.7u

MPO3  QBN   QB    VDD   VDD   sg13_hv_pmos w=2u  l=1u as=0.68p ad=0.68p ps=4.7u  pd=4.7u
MNO3  QBN   QB    VSS   VSS   sg13_hv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.7u  pd=2.7u
MPO4  BSHB  QBN   VDD   VDD   sg13_hv_pmos w=12u l=1u as=4.1p  ad=4.1p  ps=24.7u pd=24.7u
MNO4  BSHB  QBN   VSS   VSS   sg13_hv_nmos w=6u  l=1u as=2.0p  ad=2.0p  ps=12.7u pd=12.7u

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
