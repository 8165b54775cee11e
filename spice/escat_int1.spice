* ============================================================================
* escat_int1.spice  First integrator, Miller amplifier A2 on C1
* ============================================================================

* ----------------------------------------------------------------------------
* Integrator core
* ----------------------------------------------------------------------------
* The inverting gate of A2 has its own pin (XG) so that the stability bench
* can open the loop there. escat_int1 joins it to X outside reset.

.subckt escat_int1_core VDD VSS VBEH X XG OUT VREF IB RSTH RSTHB

* bias and tail
XMPB   IB    IB    VDD   VDD   sg13_hv_pmos w=10u l=2u  as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  $ reference diode for 1 uA
XMPT1  TAIL  IB    VDD   VDD   sg13_hv_pmos w=10u l=2u  as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  $ tail half, 1 uA
XMPT2  TAIL  IB    VDD   VDD   sg13_hv_pmos w=10u l=2u  as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  $ tail half, 1 uA

* input pair
XMP1   D2    INP   TAIL  TAIL  sg13_hv_pmos w=40u l=2u  as=13.6p ad=13.6p ps=80.7u pd=80.7u  $ weak inversion for gm, bulk on tail for headroom at 0.8 V
XMP2   DM    XG    TAIL  TAIL  sg13_hv_pmos w=40u l=2u  as=13.6p ad=13.6p ps=80.7u pd=80.7u  $ matches XMP1

* first-stage load
XMN1   DM    DM    VSS   VSS   sg13_hv_nmos w=4u  l=4u  as=1.36p ad=1.36p ps=8.7u  pd=8.7u   $ long for output resistance
XMN2   D2    DM    VSS   VSS   sg13_hv_nmos w=4u  l=4u  as=1.36p ad=1.36p ps=8.7u  pd=8.7u   $ matches XMN1

* output stage
XMN3   AO    D2    VSS   VSS   sg13_hv_nmos w=24u l=4u  as=8.2p  ad=8.2p  ps=48.7u pd=48.7u  $ 6x XMN1 density at 6 uA, no systematic offset
XMPL   AO    IB    VDD   VDD   sg13_hv_pmos w=60u l=2u  as=20.4p ad=20.4p ps=120.7u pd=120.7u $ 6 uA, sources 3.7 uA into C1 with margin

* miller compensation
XRC    D2    CM    VSS   rppd  w=0.5u l=26u                                                    $ about 13 kOhm, moves the Miller zero out of the right half plane
XCC   CM    AO    cap_cmim w=36.5u l=36.5u                                                     $ 2 pF sets GBW near 2 MHz

* reset
* In reset A2 follows VREF on its own output, so C1 is charged to VREF - X
* and A2's output already sits at OUT when the output gate closes. X is not
* held here: escat_comp closes both DAC switches of every unit in reset,
* which rests X on the dumper a few mV below V_BEH. A switch from X to V_BEH
* would push the DAC and R2 difference into the high npn group and move
* I_PTAT by up to 60 % while reset is held.
* The gate switches are single NMOS, so the non-overlapping RSTH and RSTHB
* open every reset path before any run path closes. They only charge gates,
* and VREF is at most VDD/2.
XMNS1  AO    RSTHB OUT   VSS   sg13_hv_nmos w=8u  l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u    $ output transmission gate, open in reset
XMPS1  AO    RSTH  OUT   VDD   sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u
XMNI1  INP   RSTHB VBEH  VSS   sg13_hv_nmos w=2u  l=1u as=0.68p ad=0.68p ps=4.7u  pd=4.7u     $ non-inverting gate on V_BEH
XMNI2  INP   RSTH  VREF  VSS   sg13_hv_nmos w=2u  l=1u as=0.68p ad=0.68p ps=4.7u  pd=4.7u     $ non-inverting gate on VREF in reset
XMNF   XG    RSTH  AO    VSS   sg13_hv_nmos w=2u  l=1u as=0.68p ad=0.68p ps=4.7u  pd=4.7u     $ follower feedback in reset

* integrating capacitor
XC1A  X     OUT   cap_cmim w=91.3u l=91.3u                                                     $ four 12.5 pF plates make C1 = 50 pF
XC1B  X     OUT   cap_cmim w=91.3u l=91.3u
XC1C  X     OUT   cap_cmim w=91.3u l=91.3u
XC1D  X     OUT   cap_cmim w=91.3u l=91.3u

* plate reset from A2's output
* C1 charges from the follower's output rather than from VREF, which has
* 1.5 MOhm of source resistance and would take 80 us to charge 50 pF. The
* 29 kOhm keeps C1 from loading the follower at its crossover.
XMNS3  OUT   RSTH  RP    VSS   sg13_hv_nmos w=4u  l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u
XMPS3  OUT   RSTHB RP    VDD   sg13_hv_pmos w=8u  l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XRP    RP    AO    VSS   rppd  w=0.5u l=56u                                                    $ 29 kOhm

* wire loads
CwIB   IB    VSS  5f
CwTAIL TAIL  VSS  5f
CwDM   DM    VSS  3f
CwD2   D2    VSS  5f
CwAO   AO    VSS  10f
CwOUT  OUT   VSS  300f                                                                        $ bottom plate of C1 and route to int2
CwX    X     VSS  20f
CwRP   RP    VSS  3f
CwINP  INP   VSS  5f

.ends escat_int1_core

* ----------------------------------------------------------------------------
* First integrator
* ----------------------------------------------------------------------------

.subckt escat_int1 VDD VSS VBEH X OUT VREF IB RSTH RSTHB
Xcore  VDD VSS VBEH X XG OUT VREF IB RSTH RSTHB escat_int1_core
XMNG   XG    RSTHB X     VSS   sg13_hv_nmos w=2u  l=1u as=0.68p ad=0.68p ps=4.7u  pd=4.7u     $ inverting gate on X outside reset
CwXG   XG    VSS  5f
.ends escat_int1
