* ============================================================================
* escat_int2.spice  Second integrator, single-stage OTA with zero
* ============================================================================

* ----------------------------------------------------------------------------
* Integrator core
* ----------------------------------------------------------------------------
* The inverting gate has its own pin (VG) so that the stability bench can
* open the loop at the summing node VS. escat_int2 ties them.

.subckt escat_int2_core VDD VSS IN VREF VS VG OUT IB RSTH RSTHB

* bias and tail
XMNB   IB    IB    VSS   VSS   sg13_hv_nmos w=10u l=2u as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  $ reference diode for 1 uA
XMNT   TAIL  IB    VSS   VSS   sg13_hv_nmos w=10u l=2u as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  $ 1 uA tail

* input pair
XMN1   DM    VREF  TAIL  VSS   sg13_hv_nmos w=10u l=2u as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  $ NMOS pair keeps the tail in saturation at VREF = 1.25 V
XMN2   OUT   VG    TAIL  VSS   sg13_hv_nmos w=10u l=2u as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  $ matches XMN1

* mirror load
XMP1   DM    DM    VDD   VDD   sg13_hv_pmos w=4u  l=4u as=1.36p ad=1.36p ps=8.7u  pd=8.7u   $ long for gain
XMP2   OUT   DM    VDD   VDD   sg13_hv_pmos w=4u  l=4u as=1.36p ad=1.36p ps=8.7u  pd=8.7u   $ matches XMP1

* output load
XCL   OUT   VSS   cap_cmim w=18.3u l=18.3u                                                $ 0.5 pF sets the unity-gain frequency

* input resistor, 1.5 MOhm
XRI1  IN    RI1   VSS   rppd  w=0.5u l=365u                                              $ R_in C2 = 30 us, three clock periods
XRI2  RI1   RI2   VSS   rppd  w=0.5u l=365u
XRI3  RI2   RI3   VSS   rppd  w=0.5u l=365u
XRI4  RI3   RI4   VSS   rppd  w=0.5u l=365u
XRI5  RI4   RI5   VSS   rppd  w=0.5u l=365u
XRI6  RI5   RI6   VSS   rppd  w=0.5u l=365u
XRI7  RI6   RI7   VSS   rppd  w=0.5u l=365u
XRI8  RI7   VS    VSS   rppd  w=0.5u l=365u

* feedback, R_z in series with C2
* R_z must be rppd. An rhigh R_z (-2300 ppm/K) moved the zero to 0.95 T at
* fast_hot and the loop fell into a limit cycle that clipped int2. The zero
* is set at 1.8 T so that the bcs corners (R_z C2 x 0.82) still leave 1.5 T.
XRZ1  OUT   RZ1   VSS   rppd  w=0.5u l=438u                                              $ R_z C2 = 18 us
XRZ2  RZ1   RZ2   VSS   rppd  w=0.5u l=438u
XRZ3  RZ2   RZ3   VSS   rppd  w=0.5u l=438u
XRZ4  RZ3   M     VSS   rppd  w=0.5u l=438u
XC2   M     VS    cap_cmim w=115.5u l=115.5u                                              $ C2 = 20 pF
XCF   OUT   VS    cap_cmim w=18.3u l=18.3u                                                $ 0.5 pF bypasses R_z above 350 kHz so the OTA loop has one pole

* reset, OTA as follower and C2 shorted
XMNS1  OUT   RSTH  VS    VSS   sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u  $ transmission gates, VREF is 1.25 to 1.8 V
XMPS1  OUT   RSTHB VS    VDD   sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMNS2  M     RSTH  VS    VSS   sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.7u pd=8.7u
XMPS2  M     RSTHB VS    VDD   sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* wire loads
CwIB   IB    VSS  5f
CwTAIL TAIL  VSS  3f
CwDM   DM    VSS  3f
CwOUT  OUT   VSS  20f
CwVS   VS    VSS  10f
CwM    M     VSS  60f                                                                    $ bottom plate of C2
CwIN   IN    VSS  10f

.ends escat_int2_core

* ----------------------------------------------------------------------------
* Second integrator
* ----------------------------------------------------------------------------

.subckt escat_int2 VDD VSS IN VREF OUT IB RSTH RSTHB
Xcore VDD VSS IN VREF VS VS OUT IB RSTH RSTHB escat_int2_core
.ends escat_int2
