* ============================================================================
* escat_ctrl.spice  Chopper, strobe, swap and reset drivers
* ============================================================================

.subckt escat_ctrl VDD VSS CLKI CLKIB SWI SWIB RSTNI RSTNIB CH CHB CLKH SWH SWHB RSTH RSTHB

* ----------------------------------------------------------------------------
* Chopper phases and strobe
* ----------------------------------------------------------------------------

* Both chopper chains carry the same devices and loads, including a dummy strobe stage on the CLKIB side, so CH keeps the duty cycle of CLK.
* Every stage is long-channel so that its output slews at 0.3 V/ns or less, which keeps the simulator's first Newton try at a CLK edge
* within reach of the solution. Edges of 20 to 40 ns cost nothing at 100 kHz.
* true chain
XMPCA1   CA1    CLKI   VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u  $ first stage, light load on the shifter
XMNCA1   CA1    CLKI   VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPCA2   CH     CA1    VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u  $ 8 chopper gates
XMNCA2   CH     CA1    VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPSA2   CLKH   CA1    VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u  $ comparator clock and latch
XMNSA2   CLKH   CA1    VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u

* complement chain
XMPCB1   CB1    CLKIB  VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNCB1   CB1    CLKIB  VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPCB2   CHB    CB1    VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNCB2   CHB    CB1    VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPSB2   CLKHD  CB1    VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u  $ dummy strobe, matches the load on CA1
XMNSB2   CLKHD  CB1    VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u

* ----------------------------------------------------------------------------
* Swap and reset
* ----------------------------------------------------------------------------

* swap
XMPWA1   WA1    SWI    VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNWA1   WA1    SWI    VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPWA2   SWH    WA1    VDD  VDD  sg13_hv_pmos  w=4u  l=10u  as=1.44p  ad=1.44p  ps=8.72u  pd=8.72u  $ about 20 switch gates
XMNWA2   SWH    WA1    VSS  VSS  sg13_hv_nmos  w=2u  l=20u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMPWB1   WB1    SWIB   VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNWB1   WB1    SWIB   VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPWB2   SWHB   WB1    VDD  VDD  sg13_hv_pmos  w=4u  l=10u  as=1.44p  ad=1.44p  ps=8.72u  pd=8.72u
XMNWB2   SWHB   WB1    VSS  VSS  sg13_hv_nmos  w=2u  l=20u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u

* reset, RSTH high while RST_N is low
* Each phase is a NOR of the pin and the other phase, so RSTH and RSTHB never
* overlap. int1 swaps A2's input from VREF to V_BEH at release, and an
* overlap shorted VREF to V_BEH and pulled VREF down by 0.13 V.
XMPRA1   RA1S   RSTNI  VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMPRA2   RA1    RSTHB  RA1S VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNRA1   RA1    RSTNI  VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMNRA2   RA1    RSTHB  VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPRA3   RA2    RA1    VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNRA3   RA2    RA1    VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPRA4   RSTH   RA2    VDD  VDD  sg13_hv_pmos  w=4u  l=10u  as=1.44p  ad=1.44p  ps=8.72u  pd=8.72u  $ about 14 switch gates
XMNRA4   RSTH   RA2    VSS  VSS  sg13_hv_nmos  w=2u  l=20u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u

XMPRB1   RB1S   RSTNIB VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMPRB2   RB1    RSTH   RB1S VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNRB1   RB1    RSTNIB VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMNRB2   RB1    RSTH   VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPRB3   RB2    RB1    VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNRB3   RB2    RB1    VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPRB4   RSTHB  RB2    VDD  VDD  sg13_hv_pmos  w=4u  l=10u  as=1.44p  ad=1.44p  ps=8.72u  pd=8.72u
XMNRB4   RSTHB  RB2    VSS  VSS  sg13_hv_nmos  w=2u  l=20u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u

XCRA1S   RA1S   VSS  cap_cmim  w=5.8u  l=5.8u  $ stack nodes, 50 fF so that gate coupling cannot swing them
XCRB1S   RB1S   VSS  cap_cmim  w=5.8u  l=5.8u

* ----------------------------------------------------------------------------
* Antenna diodes
* ----------------------------------------------------------------------------
* p+ antenna diode to the supply on every switching net, as in escat_lshift_up

XDCA1        CA1    VDD  dpantenna
XDCB1        CB1    VDD  dpantenna
XDCH         CH     VDD  dpantenna
XDCHB        CHB    VDD  dpantenna
XDCLKH       CLKH   VDD  dpantenna
XDCLKHD      CLKHD  VDD  dpantenna
XDWA1        WA1    VDD  dpantenna
XDWB1        WB1    VDD  dpantenna
XDSWH        SWH    VDD  dpantenna
XDSWHB       SWHB   VDD  dpantenna
XDRA1S       RA1S   VDD  dpantenna
XDRA1        RA1    VDD  dpantenna
XDRA2        RA2    VDD  dpantenna
XDRB1S       RB1S   VDD  dpantenna
XDRB1        RB1    VDD  dpantenna
XDRB2        RB2    VDD  dpantenna
XDRSTH       RSTH   VDD  dpantenna
XDRSTHB      RSTHB  VDD  dpantenna

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CwCA1   CA1    VSS  2f
CwCB1   CB1    VSS  2f
CwCH    CH     VSS  20f
CwCHB   CHB    VSS  20f
CwCLKH  CLKH   VSS  10f
CwCLKHD CLKHD  VSS  10f
CwWA1   WA1    VSS  2f
CwWB1   WB1    VSS  2f
CwSWH   SWH    VSS  30f
CwSWHB  SWHB   VSS  30f
CwRA1   RA1    VSS  2f
CwRB1   RB1    VSS  2f
CwRA2   RA2    VSS  2f
CwRB2   RB2    VSS  2f
CwRSTH  RSTH   VSS  20f
CwRSTHB RSTHB  VSS  20f

.ends escat_ctrl
