* ============================================================================
* escat_ctrl.spice  Chopper, strobe, swap and reset drivers
* ============================================================================

.subckt escat_ctrl VDD VSS CLKI CLKIB SWI SWIB RSTNI RSTNIB CH CHB CLKH SWH SWHB RSTH RSTHB

* ----------------------------------------------------------------------------
* Chopper phases and strobe
* ----------------------------------------------------------------------------

* Both chopper chains carry the same devices and loads, including a dummy strobe stage on the CLKIB side, so CH keeps the duty cycle of CLK.
* true chain
XMPCA1   CA1    CLKI   VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u  $ first stage, light load on the shifter
XMNCA1   CA1    CLKI   VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u
XMPCA2   CH     CA1    VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u  $ 8 chopper gates, edges of a few ns
XMNCA2   CH     CA1    VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u
XMPSA2   CLKH   CA1    VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u  $ comparator clock and latch
XMNSA2   CLKH   CA1    VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u

* complement chain
XMPCB1   CB1    CLKIB  VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMNCB1   CB1    CLKIB  VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u
XMPCB2   CHB    CB1    VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMNCB2   CHB    CB1    VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u
XMPSB2   CLKHD  CB1    VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u  $ dummy strobe, matches the load on CA1
XMNSB2   CLKHD  CB1    VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u

* ----------------------------------------------------------------------------
* Swap and reset
* ----------------------------------------------------------------------------

* swap
XMPWA1   WA1    SWI    VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMNWA1   WA1    SWI    VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u
XMPWA2   SWH    WA1    VDD  VDD  sg13_hv_pmos  w=2u   l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u  $ about 20 switch gates
XMNWA2   SWH    WA1    VSS  VSS  sg13_hv_nmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPWB1   WB1    SWIB   VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMNWB1   WB1    SWIB   VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u
XMPWB2   SWHB   WB1    VDD  VDD  sg13_hv_pmos  w=2u   l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNWB2   SWHB   WB1    VSS  VSS  sg13_hv_nmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u

* reset, RSTH high while RST_N is low
XMPRA1   RA1    RSTNIB VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMNRA1   RA1    RSTNIB VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u
XMPRA2   RSTH   RA1    VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u  $ about 10 switch gates
XMNRA2   RSTH   RA1    VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u
XMPRB1   RB1    RSTNI  VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMNRB1   RB1    RSTNI  VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u
XMPRB2   RSTHB  RB1    VDD  VDD  sg13_hv_pmos  w=1u   l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMNRB2   RSTHB  RB1    VSS  VSS  sg13_hv_nmos  w=0.5u l=1u  as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u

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
CwRSTH  RSTH   VSS  20f
CwRSTHB RSTHB  VSS  20f

.ends escat_ctrl
