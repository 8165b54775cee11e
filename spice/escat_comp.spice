* ============================================================================
* escat_comp.spice  StrongARM comparator with set-reset latch
* ============================================================================

.subckt escat_comp VDD VSS INP INN CLKH RSTH RSTHB BSH BSHB

* ----------------------------------------------------------------------------
* Strobe gating
* ----------------------------------------------------------------------------
* The strobe is held low in reset, so the latch inputs stay precharged and
* the reset cannot race a decision.

XMPG1  CKB   CLKH  VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMPG2  CKB   RSTHB VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMNG1  CKB   CLKH  NG    VSS   sg13_hv_nmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMNG2  NG    RSTHB VSS   VSS   sg13_hv_nmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XCNG   NG    VSS   cap_cmim w=5.8u l=5.8u  $ stack node, 50 fF so that gate coupling cannot swing it
XMPG3  CKE   CKB   VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u   $ drives the tail and four precharge gates
XMNG3  CKE   CKB   VSS   VSS   sg13_hv_nmos w=1u  l=20u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
XMT    S     CKE   VSS   VSS   sg13_hv_nmos w=1u  l=20u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMI1   PA    INP   S     VSS   sg13_hv_nmos w=4u  l=1u  as=1.36p  ad=1.36p  ps=8.7u  pd=8.7u   $ NMOS pair at VREF, overdrive 0.3 V or more
XMI2   PB    INN   S     VSS   sg13_hv_nmos w=4u  l=1u  as=1.36p  ad=1.36p  ps=8.7u  pd=8.7u

* cross-coupled pairs
* The latch runs on a 16 uA tail with long devices and 50 fF on PA, PB and S,
* so it decides in tens of ns and no node slews faster than about 0.3 V/ns.
* A decision in 0.1 ns made the simulator's first Newton try of a CLK edge
* step overshoot by volts.
XMX1   DP    DN    PA    VSS   sg13_hv_nmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMX2   DN    DP    PB    VSS   sg13_hv_nmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMY1   DP    DN    VDD   VDD   sg13_hv_pmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMY2   DN    DP    VDD   VDD   sg13_hv_pmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u

* precharge
XMR1   DP    CKE   VDD   VDD   sg13_hv_pmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMR2   DN    CKE   VDD   VDD   sg13_hv_pmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMR3   PA    CKE   VDD   VDD   sg13_hv_pmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMR4   PB    CKE   VDD   VDD   sg13_hv_pmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u

XCPA   PA    VSS   cap_cmim w=5.8u l=5.8u  $ 50 fF edge limit
XCPB   PB    VSS   cap_cmim w=5.8u l=5.8u
XCS    S     VSS   cap_cmim w=5.8u l=5.8u

* ----------------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------------
* DP and DN each drive a two-inverter buffer. Driving the latch gates directly
* loaded them by the latch state and gave 40 mV of hysteresis.

* isolation buffers
XMPS1  SP    DP    VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMNS1  SP    DP    VSS   VSS   sg13_hv_nmos w=1u  l=20u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMPS2  SB    SP    VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMNS2  SB    SP    VSS   VSS   sg13_hv_nmos w=1u  l=20u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMPR1  RP    DN    VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMNR1  RP    DN    VSS   VSS   sg13_hv_nmos w=1u  l=20u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMPR2  RB    RP    VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMNR2  RB    RP    VSS   VSS   sg13_hv_nmos w=1u  l=20u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u

* Q = NAND(SB, QB) and QB = NAND(RB, Q, RSTHB); SB falls when INP > INN
XMPQ1  Q     SB    VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMPQ2  Q     QB    VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMNQ1  Q     SB    NQ    VSS   sg13_hv_nmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMNQ2  NQ    QB    VSS   VSS   sg13_hv_nmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u

XCNQ   NQ    VSS   cap_cmim w=5.8u l=5.8u  $ stack nodes
XCNB1  NB1   VSS   cap_cmim w=5.8u l=5.8u
XCNB2  NB2   VSS   cap_cmim w=5.8u l=5.8u

XMPB1  QB    RB    VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMPB2  QB    Q     VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMPB3  QB    RSTHB VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMNB1  QB    RB    NB1   VSS   sg13_hv_nmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMNB2  NB1   Q     NB2   VSS   sg13_hv_nmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMNB3  NB2   RSTHB VSS   VSS   sg13_hv_nmos w=1u  l=10u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

XMPO1  QN    Q     VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMNO1  QN    Q     VSS   VSS   sg13_hv_nmos w=1u  l=20u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
* BSH = NAND(QN, RSTHB) and BSHB = NAND(QBN, VDD). Both are high in reset, which
* closes both DAC switches of every unit and rests X on the dumper while int1
* precharges its output. The BSHB gate copies the BSH gate so that both edges
* keep the same delay.
* Each line rises through a pull-up a quarter as strong as its pull-down, so
* while BS changes the rising line reaches the switch threshold about when
* the falling one leaves it. With equal strengths both switches of a unit
* were fully on for about 100 ns at each change of BS and joined X to the
* dumper, which sits up to 67 mV below X while BS = 0; that took about
* 0.13 % of the DAC charge from X in benches/dac_charge.sp and read -1.20 C
* at slow_cold, 125 C in the conversion
* (doc/notes/conversion-hot-readout.md).
XMPO2  BSH   QN    VDD   VDD   sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.7u  pd=1.7u   $ slow rise; drives 12 DAC switch gates and the down shifter
XMPO2R BSH   RSTHB VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u   $ pulls BSH high in reset
XMNO2  BSH   QN    NO2   VSS   sg13_hv_nmos w=2u  l=20u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u   $ twice the inverter's width for the series pair
XMNO2R NO2   RSTHB VSS   VSS   sg13_hv_nmos w=2u  l=20u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u

XMPO3  QBN   QB    VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMNO3  QBN   QB    VSS   VSS   sg13_hv_nmos w=1u  l=20u as=0.34p  ad=0.34p  ps=2.7u  pd=2.7u
XMPO4  BSHB  QBN   VDD   VDD   sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.7u  pd=1.7u   $ slow rise, as XMPO2
XMPO4R BSHB  VDD   VDD   VDD   sg13_hv_pmos w=2u  l=10u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u   $ off, matches XMPO2R
XMNO4  BSHB  QBN   NO4   VSS   sg13_hv_nmos w=2u  l=20u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u
XMNO4R NO4   VDD   VSS   VSS   sg13_hv_nmos w=2u  l=20u as=0.68p  ad=0.68p  ps=4.7u  pd=4.7u   $ on, matches XMNO2R

* ----------------------------------------------------------------------------
* Antenna diodes
* ----------------------------------------------------------------------------
* p+ antenna diode to the supply on every switching net, as in escat_lshift_up

XDCKB        CKB    VDD  dpantenna
XDCKE        CKE    VDD  dpantenna
XDNG         NG     VDD  dpantenna
XDS          S      VDD  dpantenna
XDPA         PA     VDD  dpantenna
XDPB         PB     VDD  dpantenna
XDDP         DP     VDD  dpantenna
XDDN         DN     VDD  dpantenna
XDSP         SP     VDD  dpantenna
XDSB         SB     VDD  dpantenna
XDRP         RP     VDD  dpantenna
XDRB         RB     VDD  dpantenna
XDQ          Q      VDD  dpantenna
XDQB         QB     VDD  dpantenna
XDNQ         NQ     VDD  dpantenna
XDNB1        NB1    VDD  dpantenna
XDNB2        NB2    VDD  dpantenna
XDQN         QN     VDD  dpantenna
XDQBN        QBN    VDD  dpantenna
XDBSH        BSH    VDD  dpantenna
XDBSHB       BSHB   VDD  dpantenna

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
CwNO2  NO2   VSS  2f
CwNO4  NO4   VSS  2f

.ends escat_comp
