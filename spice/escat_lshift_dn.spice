* ============================================================================
* escat_lshift_dn.spice  VDD to VDDD level shifter for the bitstream
* ============================================================================

.subckt escat_lshift_dn VDD VDDD VSS A Y

* ----------------------------------------------------------------------------
* Inverters on VDDD
* ----------------------------------------------------------------------------

* hv devices throughout, because A swings to VDD and the first gate sees it.
XMP1  AN  A   VDDD  VDDD  sg13_hv_pmos  w=2u  l=4u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u  $ off with VGS up to +2.5 V while A is high
XMN1  AN  A   VSS   VSS   sg13_hv_nmos  w=1u  l=4u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMP2  Y   AN  VDDD  VDDD  sg13_hv_pmos  w=4u  l=4u  as=1.44p  ad=1.44p  ps=8.72u  pd=8.72u  $ weak at 1.08 V, drives 50 fF of logic
XMN2  Y   AN  VSS   VSS   sg13_hv_nmos  w=2u  l=4u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u

* ----------------------------------------------------------------------------
* Antenna diodes
* ----------------------------------------------------------------------------
* p+ antenna diode to the supply on every switching net, as in escat_lshift_up

XDAN         AN     VDDD dpantenna
XDY          Y      VDDD dpantenna

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CwAN  AN  VSS  2f
CwY   Y   VSS  5f

.ends escat_lshift_dn
