* ============================================================================
* escat_frontend.spice  PTAT core, cascoded mirror and DAC steering
* ============================================================================

.subckt escat_frontend VDD VSS VG SWH SWHB BSH BSHB VBEH VR1 X

* ----------------------------------------------------------------------------
* Mirror units and cascodes
* ----------------------------------------------------------------------------
* unit 1 low branch, units 2 to 8 high branch, units 9 to 14 DAC
XMU1   PC1   VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u  $ 45 um2 at gm/ID 4.5 for 0.3 % unit match
XMC1   PD1   VCASP PC1   VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u  $ W/L of 2 keeps VDSAT near 0.15 V
XMU2   PC2   VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC2   PD2   VCASP PC2   VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU3   PC3   VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC3   PD3   VCASP PC3   VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU4   PC4   VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC4   PD4   VCASP PC4   VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU5   PC5   VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC5   PD5   VCASP PC5   VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU6   PC6   VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC6   PD6   VCASP PC6   VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU7   PC7   VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC7   PD7   VCASP PC7   VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU8   PC8   VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC8   PD8   VCASP PC8   VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU9   PC9   VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC9   PD9   VCASP PC9   VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU10  PC10  VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC10  PD10  VCASP PC10  VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU11  PC11  VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC11  PD11  VCASP PC11  VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU12  PC12  VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC12  PD12  VCASP PC12  VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU13  PC13  VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC13  PD13  VCASP PC13  VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XMU14  PC14  VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC14  PD14  VCASP PC14  VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u

* dumper keep-alive unit
XMU16  PC16  VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u  $ keeps DUMP biased while BS = 0
XMC16  PD16  VCASP PC16  VDD sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u

* ----------------------------------------------------------------------------
* Branch steering
* ----------------------------------------------------------------------------
* low-branch unit
XSL1A  PD1   SWHB  TA    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u  $ small, carries one unit
XSL1B  PD1   SWH   TB    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u

* high-branch units
XSH2A  PD2   SWHB  TB    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH2B  PD2   SWH   TA    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH3A  PD3   SWHB  TB    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH3B  PD3   SWH   TA    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH4A  PD4   SWHB  TB    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH4B  PD4   SWH   TA    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH5A  PD5   SWHB  TB    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH5B  PD5   SWH   TA    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH6A  PD6   SWHB  TB    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH6B  PD6   SWH   TA    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH7A  PD7   SWHB  TB    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH7B  PD7   SWH   TA    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH8A  PD8   SWHB  TB    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSH8B  PD8   SWH   TA    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u

* DAC units
XSD9X  PD9   BSHB  X     VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u  $ a = 0, every DAC unit is steered
XSD9D  PD9   BSH   DUMP  VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD10X PD10  BSHB  X     VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD10D PD10  BSH   DUMP  VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD11X PD11  BSHB  X     VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD11D PD11  BSH   DUMP  VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD12X PD12  BSHB  X     VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD12D PD12  BSH   DUMP  VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD13X PD13  BSHB  X     VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD13D PD13  BSH   DUMP  VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD14X PD14  BSHB  X     VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD14D PD14  BSH   DUMP  VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD16  PD16  VDD   DUMP  VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u  $ always on, keep-alive

* ----------------------------------------------------------------------------
* Sense switches
* ----------------------------------------------------------------------------
XSRA   VR1   SWHB  TA    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u  $ carries no current
XSRB   VR1   SWH   TB    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSBB   VBEH  SWHB  BB    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSBA   VBEH  SWH   BA    VSS sg13_hv_nmos w=2u l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u

* ----------------------------------------------------------------------------
* Bipolar groups and dumper
* ----------------------------------------------------------------------------
* Self-heating is switched off with selft=0. The kit's thermal network returns
* NaN in ngspice transients and stops the run, and at under 1 uW a device it
* would heat the junction by less than 10 mK.
* group A
XQA1   BA    BA    VSS   VSS npn13G2 selft=0  $ four instances average the area mismatch
XQA2   BA    BA    VSS   VSS npn13G2 selft=0
XQA3   BA    BA    VSS   VSS npn13G2 selft=0
XQA4   BA    BA    VSS   VSS npn13G2 selft=0
* group B
XQB1   BB    BB    VSS   VSS npn13G2 selft=0
XQB2   BB    BB    VSS   VSS npn13G2 selft=0
XQB3   BB    BB    VSS   VSS npn13G2 selft=0
XQB4   BB    BB    VSS   VSS npn13G2 selft=0

* dumper
XQD1   DUMP  DUMP  VSS   VSS npn13G2 selft=0  $ 7 units on 3 sit 7 mV above the high group
XQD2   DUMP  DUMP  VSS   VSS npn13G2 selft=0
XQD3   DUMP  DUMP  VSS   VSS npn13G2 selft=0

* ----------------------------------------------------------------------------
* Resistors
* ----------------------------------------------------------------------------
* R1a and R1b
XR1A1  TA    MA    VSS rppd w=0.5u l=102.5u  $ 51 kOhm a unit, I_P = 0.5 uA at 27 C
XR1A2  MA    BA    VSS rppd w=0.5u l=102.5u
XR1B1  TB    MB    VSS rppd w=0.5u l=102.5u
XR1B2  MB    BB    VSS rppd w=0.5u l=102.5u

* R2 from X
XR21   X     R2N1  VSS rppd w=0.5u l=102.5u  $ 9 units, m = 4.5 holds mu within 0.3 to 0.72
XR22   R2N1  R2N2  VSS rppd w=0.5u l=102.5u
XR23   R2N2  R2N3  VSS rppd w=0.5u l=102.5u
XR24   R2N3  R2N4  VSS rppd w=0.5u l=102.5u
XR25   R2N4  R2N5  VSS rppd w=0.5u l=102.5u
XR26   R2N5  R2N6  VSS rppd w=0.5u l=102.5u
XR27   R2N6  R2N7  VSS rppd w=0.5u l=102.5u
XR28   R2N7  R2N8  VSS rppd w=0.5u l=102.5u
XR29   R2N8  VSS   VSS rppd w=0.5u l=102.5u

* dummies
XRD1   VSS   VSS   VSS rppd w=0.5u l=102.5u
XRD2   VSS   VSS   VSS rppd w=0.5u l=102.5u
XRD3   VSS   VSS   VSS rppd w=0.5u l=102.5u
XRD4   VSS   VSS   VSS rppd w=0.5u l=102.5u

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
XMU15  NB    VG    VDD   VDD sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u  $ own unit current
XMNB   NB    NB    VSS   VSS sg13_hv_nmos w=2u l=10u as=0.80p ad=0.80p ps=4.8u pd=4.8u
XMNC   VCASP NB    VSS   VSS sg13_hv_nmos w=2u l=10u as=0.80p ad=0.80p ps=4.8u pd=4.8u
XMPC   VCASP VCASP VDD   VDD sg13_hv_pmos w=1u l=25u as=0.40p ad=0.40p ps=2.8u pd=2.8u  $ VSG near 1.45 V shares the room between unit and cascode

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* While the mirror carries no current, SU is pulled high and MSK pulls VG low.
* Once NB carries the unit current, MSN holds SU low and MSK is off.
XMSP1  SUP   NB    VDD   VDD sg13_hv_pmos w=0.3u l=60u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ weak pull-up, about 0.1 uA
XMSP2  SU    NB    SUP   VDD sg13_hv_pmos w=0.3u l=60u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMSN   SU    NB    VSS   VSS sg13_hv_nmos w=8u l=10u as=3.20p ad=3.20p ps=16.8u pd=16.8u  $ 4 x MNB, overrides the pull-up
XMSK   VG    SU    VSS   VSS sg13_hv_nmos w=0.5u l=20u as=0.20p ad=0.20p ps=1.8u pd=1.8u  $ 3.4 uA or more at SU = VDD still outpulls A1, weak enough not to kick the loop into a limit cycle

.ends escat_frontend
