DAC charge: escat_comp switching six DAC units between X and the dumper

* ============================================================================
* dac_charge.sp  Charge that the DAC puts on X through its switch edges
* ============================================================================
* The comparator and its down shifter drive the DAC switches of six mirror
* units, copied from escat_frontend, for 30 cycles of a fixed bit pattern.
* X is held at V_BEH of a high group (seven units on four npn) by an ideal
* follower, as A2 holds it, and the dumper is the front end's three npn with
* the keep-alive unit. With ideal switching X receives six unit currents for
* every cycle with BS = 0, so the charge into X over the charge of the
* keep-alive unit is exactly six times the share of BS = 0 cycles.
* charge_error_pct is the departure from that, in % of the DAC charge.
* No row reads it; it is run while designing the comparator's output stage:
*   signoff sim signoff/escat.toml dac_charge --corner slow_cold --at temp=125

* ----------------------------------------------------------------------------
* Supplies, reference and clock
* ----------------------------------------------------------------------------
VDD    vdd   0  {vdd}
VDDD   vddd  0  {vddd}
VREF   vref  0  1.25
VCLK   clkh  0  PULSE(0 {vdd} 1u 20n 20n 4.98u 10u)
VRST   rsth  0  PWL(0 {vdd} 0.5u {vdd} 0.52u 0)
VRSTB  rsthb 0  PWL(0 0 0.5u 0 0.52u {vdd})

* Comparator input: one bit a cycle, set 5 us before the strobe at 1u + k*10u.
* Bits 0010110111001010011101000110100 (1 = INP above VREF = BS high, the
* DAC on the dumper); the first and last are equal, so the window from 10 us
* to 310 us holds 15 whole cycles with BS = 0 and the ideal ratio is 3.
VINP   inp   0  PWL(0 1.23
+ 5u 1.23 5.05u 1.23  15u 1.23 15.05u 1.27  25u 1.27 25.05u 1.23  35u 1.23 35.05u 1.27
+ 45u 1.27 45.05u 1.27  55u 1.27 55.05u 1.23  65u 1.23 65.05u 1.27  75u 1.27 75.05u 1.27
+ 85u 1.27 85.05u 1.27  95u 1.27 95.05u 1.23  105u 1.23 105.05u 1.23  115u 1.23 115.05u 1.27
+ 125u 1.27 125.05u 1.23  135u 1.23 135.05u 1.27  145u 1.27 145.05u 1.23  155u 1.23 155.05u 1.23
+ 165u 1.23 165.05u 1.27  175u 1.27 175.05u 1.27  185u 1.27 185.05u 1.27  195u 1.27 195.05u 1.23
+ 205u 1.23 205.05u 1.27  215u 1.27 215.05u 1.23  225u 1.23 225.05u 1.23  235u 1.23 235.05u 1.23
+ 245u 1.23 245.05u 1.27  255u 1.27 255.05u 1.27  265u 1.27 265.05u 1.23  275u 1.23 275.05u 1.27
+ 285u 1.27 285.05u 1.23  295u 1.23 295.05u 1.23)

* ----------------------------------------------------------------------------
* Comparator, its down shifter and six DAC units
* ----------------------------------------------------------------------------
xcomp  vdd 0 inp vref clkh rsth rsthb bsh bshb  escat_comp
xls    vdd vddd 0 bsh bs                        escat_lshift_dn

* unit current 0.5 uA at 27 C, PTAT, into the bias devices of escat_frontend
BIU    vg    0  I = 0.5u*(temper + 273.15)/300.15
XMUR   vg    vg    vdd   vdd  sg13_hv_pmos w=3u l=15u
BINB   vdd   nb  I = 0.5u*(temper + 273.15)/300.15
XMNB   nb    nb    0     0    sg13_hv_nmos w=2u l=10u
XMNC   vcasp nb    0     0    sg13_hv_nmos w=2u l=10u
XMPC   vcasp vcasp vdd   vdd  sg13_hv_pmos w=1u l=25u

.subckt dacunit vdd vg vcasp bsh bshb x dump
XMU    pc    vg    vdd   vdd  sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMC    pd    vcasp pc    vdd  sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
XSX    pd    bshb  x     0    sg13_hv_nmos w=2u l=1u  as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSD    pd    bsh   dump  0    sg13_hv_nmos w=2u l=1u  as=0.68p ad=0.68p ps=4.7u pd=4.7u
Cwpd   pd    0     5f
.ends dacunit
xu1  vdd vg vcasp bsh bshb x dump  dacunit
xu2  vdd vg vcasp bsh bshb x dump  dacunit
xu3  vdd vg vcasp bsh bshb x dump  dacunit
xu4  vdd vg vcasp bsh bshb x dump  dacunit
xu5  vdd vg vcasp bsh bshb x dump  dacunit
xu6  vdd vg vcasp bsh bshb x dump  dacunit

* keep-alive unit into the dumper; its current is the unit reference
XMUK   pck   vg    vdd   vdd  sg13_hv_pmos w=3u l=15u as=1.20p ad=1.20p ps=6.8u pd=6.8u
XMCK   pdk   vcasp pck   vdd  sg13_hv_pmos w=4u l=2u  as=1.60p ad=1.60p ps=8.8u pd=8.8u
VK     pdk   sk    0
XSK    sk    vdd   dump  0    sg13_hv_nmos w=2u l=1u  as=0.68p ad=0.68p ps=4.7u pd=4.7u
XQD1   dump  dump  0     0    npn13G2 selft=0
XQD2   dump  dump  0     0    npn13G2 selft=0
XQD3   dump  dump  0     0    npn13G2 selft=0

* X held at V_BEH of seven units on four npn
BIH    vdd   vbeh  I = 3.5u*(temper + 273.15)/300.15
XQH1   vbeh  vbeh  0     0    npn13G2 selft=0
XQH2   vbeh  vbeh  0     0    npn13G2 selft=0
XQH3   vbeh  vbeh  0     0    npn13G2 selft=0
XQH4   vbeh  vbeh  0     0    npn13G2 selft=0
EX     xe    0     vbeh  0    1
VX     xe    x     0
Cwx    x     0     20f

* The dumper and V_BEH need a start: without these the operating point
* stopped with "timestep too small" at the dumper's npn.
.nodeset v(dump)=0.55 v(vbeh)=0.6 v(bsh)={vdd} v(bshb)={vdd}
.option method=gear reltol=1e-4 klu

.control
save v(bsh) v(bshb) v(xu1.pd) v(dump) v(x) vx#branch vk#branch
tran 5n 310u 0 20n
let qx = integ(-vx#branch)
let qk = integ(vk#branch)
meas tran qx1 find qx at=310u
meas tran qk1 find qk at=310u
meas tran qx0 find qx at=10u
meas tran qk0 find qk at=10u
let charge_error_pct = 100*((qx1 - qx0)/(qk1 - qk0)/3 - 1)
print charge_error_pct
.endc

.end
