* ============================================================================
* escat_biasamp.spice  Chopped two-stage Miller bias amplifier
* ============================================================================

.subckt escat_biasamp VDD VSS INP INN OUT IB CH CHB

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPB   IB    IB    VDD   VDD sg13_hv_pmos w=4u  l=4u  as=1.6p ad=1.6p ps=8.8u  pd=8.8u   $ takes the 1 uA sunk by the bias block
XMPT   TAIL  IB    VDD   VDD sg13_hv_pmos w=4u  l=4u  as=1.6p ad=1.6p ps=8.8u  pd=8.8u m=2 $ 2 uA tail

* ----------------------------------------------------------------------------
* Input chopper
* ----------------------------------------------------------------------------
XSIP   GB    CH    INP   VSS sg13_hv_nmos w=1u  l=1u   as=0.4p ad=0.4p ps=2.8u  pd=2.8u   $ minimum charge, the node is below 1.1 V
XSIN   GA    CH    INN   VSS sg13_hv_nmos w=1u  l=1u   as=0.4p ad=0.4p ps=2.8u  pd=2.8u
XSXP   GA    CHB   INP   VSS sg13_hv_nmos w=1u  l=1u   as=0.4p ad=0.4p ps=2.8u  pd=2.8u
XSXN   GB    CHB   INN   VSS sg13_hv_nmos w=1u  l=1u   as=0.4p ad=0.4p ps=2.8u  pd=2.8u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
XM1    DA    GA    TAIL  VDD sg13_hv_pmos w=20u l=4u  as=8p   ad=8p   ps=40.8u pd=40.8u  $ weak inversion for gm, area for match
XM2    DB    GB    TAIL  VDD sg13_hv_pmos w=20u l=4u  as=8p   ad=8p   ps=40.8u pd=40.8u

* ----------------------------------------------------------------------------
* Mirror load and its chopper
* ----------------------------------------------------------------------------
* The chopper picks which mirror half is the diode and which drives the
* output, so the mirror's own mismatch is modulated along with the pair's.
XM3    DA    GM    VSS   VSS sg13_hv_nmos w=4u  l=10u as=1.6p ad=1.6p ps=8.8u  pd=8.8u   $ long for output resistance
XM4    DB    GM    VSS   VSS sg13_hv_nmos w=4u  l=10u as=1.6p ad=1.6p ps=8.8u  pd=8.8u

XSGA   GM    CH    DA    VSS sg13_hv_nmos w=1u  l=1u   as=0.4p ad=0.4p ps=2.8u  pd=2.8u   $ no DC current in either switch
XSOB   LO    CH    DB    VSS sg13_hv_nmos w=1u  l=1u   as=0.4p ad=0.4p ps=2.8u  pd=2.8u
XSGB   GM    CHB   DB    VSS sg13_hv_nmos w=1u  l=1u   as=0.4p ad=0.4p ps=2.8u  pd=2.8u
XSOA   LO    CHB   DA    VSS sg13_hv_nmos w=1u  l=1u   as=0.4p ad=0.4p ps=2.8u  pd=2.8u

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
XM5    OUT   LO    VSS   VSS sg13_hv_nmos w=8u  l=10u as=3.2p ad=3.2p ps=16.8u pd=16.8u  $ twice M4 at twice its current, no systematic offset
XM6    OUT   IB    VDD   VDD sg13_hv_pmos w=4u  l=4u  as=1.6p ad=1.6p ps=8.8u  pd=8.8u m=2 $ 2 uA

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* The mirror gates load OUT with about 2.5 pF, which puts XM5's pole below
* 1 MHz. XCC holds the crossover near 0.4 MHz, and XRZ is well above the 60
* to 80 kOhm of 1/gm of XM5, so the zero lies in the left half plane.
* XRZ is four units on the OUT side. One 385 um device there, or on the LO
* side, stopped the operating point of some DC benches.
XCC    LO    CZ    cap_cmim w=28.3u l=28.3u                                               $ 1.2 pF
XRZ1   CZ    RZ1   VSS   rppd w=0.5u l=96u                                              $ 200 kOhm in four units
XRZ2   RZ1   RZ2   VSS   rppd w=0.5u l=96u
XRZ3   RZ2   RZ3   VSS   rppd w=0.5u l=96u
XRZ4   RZ3   OUT   VSS   rppd w=0.5u l=96u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
CWGA   GA    VSS   3f
CWGB   GB    VSS   3f
CWGM   GM    VSS   3f
CWDA   DA    VSS   3f
CWDB   DB    VSS   3f
CWLO   LO    VSS   3f
CWOUT  OUT   VSS   10f

.ends escat_biasamp
