* ============================================================================
* frontend_port_renamed.spice  Front end whose VBEH port is named VBE
* ============================================================================
.subckt escat_frontend VDD VSS VG SWH SWHB BSH BSHB VBE VR1 X
XMU1  PC1 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC1  PD1 VCASP PC1 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU2  PC2 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC2  PD2 VCASP PC2 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU3  PC3 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC3  PD3 VCASP PC3 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU4  PC4 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC4  PD4 VCASP PC4 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU5  PC5 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC5  PD5 VCASP PC5 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU6  PC6 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC6  PD6 VCASP PC6 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU7  PC7 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC7  PD7 VCASP PC7 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU8  PC8 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC8  PD8 VCASP PC8 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU9  PC9 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC9  PD9 VCASP PC9 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU10  PC10 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC10  PD10 VCASP PC10 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU11  PC11 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC11  PD11 VCASP PC11 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU12  PC12 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC12  PD12 VCASP PC12 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU13  PC13 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC13  PD13 VCASP PC13 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMU14  PC14 VG    VDD  VDD sg13_hv_pmos w=6u l=8u as=1.2p ad=1.2p ps=7u pd=7u
XMC14  PD14 VCASP PC14 VDD sg13_hv_pmos w=6u l=2u as=1.2p ad=1.2p ps=7u pd=7u
XMN1  PD1 SWHB TA VSS sg13_hv_nmos w=1u l=0.5u
XMU15 NB VG VDD VDD sg13_hv_pmos w=3u l=15u
XMU16 PC16 VG VDD VDD sg13_hv_pmos w=3u l=15u
XMC16 PD16 VCASP PC16 VDD sg13_hv_pmos w=4u l=2u
XMP1  VCASP VCASP VDD VDD sg13_hv_pmos w=1u l=20u
XR1   TA BA VSS rppd w=0.5u l=96u
.ends escat_frontend
