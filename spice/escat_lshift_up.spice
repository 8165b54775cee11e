* ============================================================================
* escat_lshift_up.spice  Differential VDDD to VDD level shifter
* ============================================================================

.subckt escat_lshift_up VDD VDDD VSS A Y YB

* ----------------------------------------------------------------------------
* Input inverter on VDDD
* ----------------------------------------------------------------------------

XMPI  AB  A  VDDD  VDDD  sg13_hv_pmos  w=2u  l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u  $ hv, runs from VDDD
XMNI  AB  A  VSS   VSS   sg13_hv_nmos  w=1u  l=1u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u

* ----------------------------------------------------------------------------
* Mirror halves
* ----------------------------------------------------------------------------

* Each half pulls Z up through a 1:1 mirror of its input device until its own output inverter flips, which opens MN3 and turns on the weak keeper.
* The other edge is a plain pull-down against a mirror that is already off, so neither edge fights a full PMOS.
* The mirror halves keep short devices, because the mirror pull-up is slower than the direct pull-down and long devices
* there put 180 ns of duty error on CH. Only the output inverters are long, which holds CH's duty error to 33 to 38 ns.

* true half, Z1 follows A
XMN11  X1  A   VSS  VSS  sg13_hv_nmos  w=2u    l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMN31  G1  YB  X1   VSS  sg13_hv_nmos  w=2u    l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u  $ cuts the mirror current once YB falls
XMP11  G1  G1  VDD  VDD  sg13_hv_pmos  w=2u    l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMP21  Z1  G1  VDD  VDD  sg13_hv_pmos  w=2u    l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMN21  Z1  AB  VSS  VSS  sg13_hv_nmos  w=4u    l=1u  as=1.44p  ad=1.44p  ps=8.72u  pd=8.72u  $ 12 x the keeper at VDDD 1.08 V, VDD 3.6 V, ss, -40 C
XMPK1  Z1  YB  VDD  VDD  sg13_hv_pmos  w=0.5u  l=8u    as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u  $ keeper, holds Z1 at VDD with no current

* complement half, Z2 follows AB
XMN12  X2  AB  VSS  VSS  sg13_hv_nmos  w=2u    l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMN32  G2  Y   X2   VSS  sg13_hv_nmos  w=2u    l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMP12  G2  G2  VDD  VDD  sg13_hv_pmos  w=2u    l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMP22  Z2  G2  VDD  VDD  sg13_hv_pmos  w=2u    l=1u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMN22  Z2  A   VSS  VSS  sg13_hv_nmos  w=4u    l=1u  as=1.44p  ad=1.44p  ps=8.72u  pd=8.72u
XMPK2  Z2  Y   VDD  VDD  sg13_hv_pmos  w=0.5u  l=8u    as=0.18p  ad=0.18p  ps=1.72u  pd=1.72u

* ----------------------------------------------------------------------------
* Output inverters on VDD
* ----------------------------------------------------------------------------

XMPY   Y   Z2  VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNY   Y   Z2  VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u
XMPYB  YB  Z1  VDD  VDD  sg13_hv_pmos  w=2u  l=10u  as=0.72p  ad=0.72p  ps=4.72u  pd=4.72u
XMNYB  YB  Z1  VSS  VSS  sg13_hv_nmos  w=1u  l=20u  as=0.36p  ad=0.36p  ps=2.72u  pd=2.72u

* ----------------------------------------------------------------------------
* Antenna diodes
* ----------------------------------------------------------------------------
* Every switching net carries the kit's p+ antenna diode to its supply, which
* has voltage limiting in ngspice where the kit's MOS model has none. It is
* there to pull back Newton iterates tens of volts above the supply, which
* stopped runs at clock edges; it did not remove every stop. The n+ diode to
* VSS made ngspice crawl at 0 V from the start of the supply ramp and is left
* out.

XDAB         AB     VDDD dpantenna
XDX1         X1     VDD  dpantenna
XDX2         X2     VDD  dpantenna
XDG1         G1     VDD  dpantenna
XDG2         G2     VDD  dpantenna
XDZ1         Z1     VDD  dpantenna
XDZ2         Z2     VDD  dpantenna
XDY          Y      VDD  dpantenna
XDYB         YB     VDD  dpantenna

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CwAB  AB  VSS  2f
CwX1  X1  VSS  1f
CwX2  X2  VSS  1f
CwG1  G1  VSS  2f
CwG2  G2  VSS  2f
CwZ1  Z1  VSS  2f
CwZ2  Z2  VSS  2f
CwY   Y   VSS  3f
CwYB  YB  VSS  3f

.ends escat_lshift_up
