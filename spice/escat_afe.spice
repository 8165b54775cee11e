* ============================================================================
* escat_afe.spice  ESCAT analog macro, front end to bitstream
* ============================================================================

.subckt escat_afe VDD VDDD VSS CLK RST_N SWAP BS

* ----------------------------------------------------------------------------
* Level shifters and control
* ----------------------------------------------------------------------------
xlsclk   VDD VDDD VSS CLK    clku  clkub   escat_lshift_up
xlsrst   VDD VDDD VSS RST_N  rstnu rstnub  escat_lshift_up
xlsswap  VDD VDDD VSS SWAP   swu   swub    escat_lshift_up
xctrl    VDD VSS clku clkub swu swub rstnu rstnub ch chb clkh swh swhb rsth rsthb escat_ctrl

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias    VDD VSS ib_a1 ib_a2 ib_int2 vref  escat_bias

* ----------------------------------------------------------------------------
* Front end and I_P loop
* ----------------------------------------------------------------------------
xfe      VDD VSS vg swh swhb bsh bshb vbeh vr1 x  escat_frontend
xa1      VDD VSS vr1 vbeh vg ib_a1 ch chb         escat_biasamp

* ----------------------------------------------------------------------------
* Loop filter, comparator and output
* ----------------------------------------------------------------------------
xint1    VDD VSS vbeh x out1 vref ib_a2 rsth rsthb       escat_int1
xint2    VDD VSS out1 vref out2 ib_int2 rsth rsthb       escat_int2
xcomp    VDD VSS out2 vref clkh rsth rsthb bsh bshb      escat_comp
xlsbs    VDD VDDD VSS bsh BS                             escat_lshift_dn

.ends escat_afe
