.. ===========================================================================
.. datasheet.rst  ESCAT temperature sensor macro datasheet
.. ===========================================================================

=================================================
ESCAT current-mode temperature sensor, IHP SG13G2
=================================================

1 Function
==========

ESCAT is a temperature-to-digital macro for IHP SG13G2. Two groups of
npn13G2 diodes, biased at a 1:7 current ratio, give V_BE and ΔV_BE. A
chopped bias amplifier (A1) forces ΔV_BE across R1 to set the PTAT unit
current I_P of a cascoded PMOS mirror. The first integrator (A2) holds
V_BE of the high branch on its positive input and copies it onto R2, so
the CTAT current V_BE/R2 is drawn from its virtual ground X without a
second amplifier. Six mirror units are steered onto X or away from it by
the bitstream, and a second integrator, a StrongARM comparator and a
latch close a second-order continuous-time ΔΣ loop at the CLK rate.

The logic block escat_dig swaps the roles of the two npn groups every 64
cycles and filters the bitstream with a sinc² decimator. DOUT is the
bitstream average μ, which a linearizer in software turns into degrees.
The analog blocks run from VDD on sg13_hv MOS, and the logic, the clock
and every digital pin are in the VDDD domain.

The block diagram below shows the signal path.

::

   VDDD domain                     VDD domain (2.5 to 3.6 V)
   CLK, RST_N ──► level shifters ──► chopper phases, strobe, reset, swap drive
                                     bias ──► tail currents, VREF = VDD/2
                                     front end: 14 cascoded PMOS units of I_P
                                       1 unit  ──► low branch  (R1 + npn group A or B)
                                       7 units ──► high branch (R1 + npn group B or A)
                                       6 units ──► DAC, steered onto X or to the dumper
                                     A1 (chopped) ──► mirror gates
                                     A2, C1 = 50 pF ──► int2 ──► comparator ──┐
   escat_dig ◄── BS ◄── level shifter ◄──────────────────────────────────────┘
     swap sequencer ──► SWAP ──► level shifter ──► npn group steering
     sinc² decimator ──► DOUT[23:0], DONE
   RANGE ──► escat_dig

2 Pins
======

The pins of the macro are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Pin
     - Domain
     - Direction
     - Function
   * - VDD
     - 2.5 to 3.6 V
     - supply
     - Analog supply.
   * - VDDD
     - 1.2 V
     - supply
     - Supply of escat_dig and of the pin level shifters.
   * - VSS
     - 0 V
     - supply
     - Ground of both domains.
   * - CLK
     - VDDD
     - input
     - Modulator and logic clock, 100 kHz. Its level is A1's chopper state, and the
       comparator decides on its rising edge.
   * - RST_N
     - VDDD
     - input
     - Asynchronous reset, active low. While it is low the loop is held at its operating
       point and the logic is cleared.
   * - RANGE
     - VDDD
     - input
     - 0 selects fast conversions (128 cycles), 1 precise conversions (1024 cycles).
   * - DOUT[23:0]
     - VDDD
     - output
     - Bitstream average μ as an unsigned fraction of 2^24, held until the next result.
   * - DONE
     - VDDD
     - output
     - High for one CLK cycle with each new result.

3 Operating conditions
======================

The macro is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDD
     - 2.5 V
     - 3.3 V
     - 3.6 V
   * - VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 °C
     -
     - 125 °C
   * - CLK frequency
     -
     - 100 kHz
     -
   * - CLK duty cycle
     - 49.75 %
     - 50 %
     - 50.25 %

CLK high and low times must differ by at most 50 ns (0.5 % of the period),
because CLK's level is A1's chopper state and A1's residual offset is its
raw offset times (t_high − t_low)/T. The offset row was simulated with a
CLK of exactly 50 %, so a CLK at the limit adds its 50 ns to the 12.1 to
55.5 ns that the chopper path itself gave in the CI conversions.

Every figure in section 4 was simulated at the three corners below, each
with the front-end core as extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 14 32

   * - Corner
     - MOS
     - VDD
     - VDDD
     - Temperature
     - rppd, cap_cmim, npn13G2
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 °C
     - typical
   * - slow_cold
     - ss
     - 2.5 V
     - 1.08 V
     - -40 °C
     - wcs
   * - fast_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 125 °C
     - bcs

4 Characteristics
=================

The table below holds every row of the specification with its limit, the
figure, where the figure comes from and the run that made it. "Schematic"
means transistor-level simulation of the hand-written schematics with
estimated wire loads and the front-end core extracted, and "model" means
the real-number model fed by block runs of those schematics. "CI" is the
run of ``make check`` in a fresh clone on the commit 'Opened I_P loop: a retry leads VG in from where its search found an operating point'. A row that is not met stands in
signoff/pending with its cause.

.. list-table::
   :header-rows: 1
   :widths: 30 16 20 12 22

   * - Row
     - Limit
     - Figure
     - Source
     - Run
   * - Inaccuracy after one-point PTAT trim, precise mode, -40 to 125 °C, 2.5 to 3.6 V (inaccuracy)
     - ±2.0 °C at 3σ
     - -1.79 to +1.54 °C at tt (2.5, 3.3 and 3.6 V), -2.15 to +0.49 °C at slow_cold, -0.94 to +1.89 °C at fast_hot (mean ± 3σ of 30 samples, each trimmed at 25 °C and 3.3 V); not met
     - model
     - CI, model_accuracy
   * - Fast-mode resolution (resolution_fast)
     - at most 0.1 °C rms
     - 0.0320 °C at tt, 0.0221 °C at slow_cold, 0.0506 °C at fast_hot, the rms of 24 consecutive fast words (31 ms) about their mean at each of five temperatures. Slower drift is not included.
     - model, thermal part estimated from .noise
     - CI, model_noise
   * - Bias amplifier DC gain (bias_amp_gain)
     - at least 70 dB
     - 111.4 to 116.6 dB
     - schematic
     - CI, bias_amp_ac at tt, slow_cold, fast_hot
   * - Residual offset, 2.5 V, slow, -40 °C (bias_amp_offset)
     - ±50 µV at 3σ of 20 runs
     - -9.4 to +11.6 µV (mean ± 3σ)
     - schematic
     - CI, bias_amp_offset at slow_cold, 20 samples
   * - Headroom of the front-end current sources at 2.5 V (headroom)
     - at least 100 mV in 30 of 30 runs
     - 197.1 to 427.9 mV in 60 of 60 runs
     - extracted
     - CI, headroom at slow_cold and fast_hot
   * - Supply current at 3.3 V, 27 °C (supply_current)
     - at most 100 µA
     - 27.4 µA
     - schematic
     - CI, supply at tt
   * - Model against transistors, counts over 128 cycles (model_agreement)
     - ±2 counts
     - 1 at tt, 0 at slow_cold, 0 at fast_hot (corrected counts -0.049, -0.071, -0.020 against the project's ±0.1)
     - model against schematic
     - CI, model_agreement
   * - Untrimmed reading at tt (conversion_tt)
     - ±1.0 °C at -40, 25, 125 °C
     - +0.17, +0.14, +0.09 °C
     - schematic
     - CI, convert at tt
   * - Reading against the front end's own reading (conversion)
     - ±1.0 °C at -40, 25, 125 °C, every corner
     - -0.357 to +0.037 °C in nine runs
     - schematic
     - CI, convert at every corner (4.1)
   * - I_P loop phase margin (frontend_loop_phase_margin)
     - at least 45°
     - 65.9 to 73.3°, worst of the eight swap, chopper and BS states
     - schematic
     - CI, loops at tt, slow_cold, fast_hot
   * - A2 phase margin (integrator1_phase_margin)
     - at least 45°
     - 67.7 to 71.0°
     - schematic
     - CI, loops
   * - int2 phase margin (integrator2_phase_margin)
     - at least 45°
     - 90.8 to 92.4°
     - schematic
     - CI, loops
   * - Bias start-up (bias_startup)
     - at most 200 µs
     - 10 to 20 µs
     - schematic
     - CI, startup at 2.5 and 3.6 V, every corner
   * - I_PTAT start-up (frontend_startup)
     - at most 200 µs
     - 0 to 20 µs, in whole 10 µs cycles
     - schematic
     - CI, startup at 2.5 and 3.6 V, every corner
   * - Self-checking decimator bench, both ranges (logic_bench)
     - 0 failures
     - 0
     - logic (Icarus)
     - CI, logic_bench
   * - Outputs unknown after reset (logic_reset)
     - 0 outputs
     - 0
     - logic (Icarus)
     - CI, logic_bench
   * - Setup slack, slow and fast corners, 5 % derate (logic_setup_slack)
     - at least 0 ns
     - 7997.98 ns
     - routed logic (OpenROAD)
     - CI, logic_flow
   * - Hold slack, slow and fast corners, 5 % derate (logic_hold_slack)
     - at least 0 ns
     - 0.132 ns
     - routed logic (OpenROAD)
     - CI, logic_flow
   * - Violations after detailed routing (logic_route)
     - 0 violations
     - 0
     - routed logic (OpenROAD)
     - CI, logic_flow
   * - Precise-mode resolution, stretch (resolution_precise)
     - at most 0.02 °C rms
     - 0.0092 °C at tt, 0.0084 °C at slow_cold, 0.0103 °C at fast_hot, the rms of 6 consecutive precise words (61 ms) about their mean at each of five temperatures. Slower drift, such as the flicker noise of the unchopped mirror, is not included, so the stretch row is met over that record only.
     - model, thermal part estimated from .noise
     - CI, model_noise
   * - Inaccuracy after trim, stretch (inaccuracy_stretch)
     - ±1.0 °C at 3σ
     - as inaccuracy above; not met
     - model
     - CI, model_accuracy

The model's trimmed error is mostly a gain error in X. Its spread comes
from the DAC units against the low-branch unit and from R2 against R1,
which spread about three times the share that the error budget gives them
(doc/notes/inaccuracy-mirror-match.md). Quantization sets the fast-mode
resolution once A1's share of the noise is applied with the chopper's sign
every half cycle (doc/notes/noise-estimate-chopper.md). The counts of the
model and the transistors, each corrected by the first integrator's
residual charge, agree within the project's goal of ±0.1 count
(doc/notes/agreement-corrected-count.md).

4.1 Conversions with the decimator in the loop
----------------------------------------------

Each conversion ramps the supplies with RST_N low, releases it and runs
the whole macro, escat_dig included, until the first fast result. escat_dig
runs in Icarus inside ngspice. CLK, RST_N and RANGE = 0 reach it from the
bench's sources and BS from the macro's own pin, through bridges at
VDDD/2, and SWAP goes back to the macro through 10 ns edges and 1 kΩ.
The reading is DOUT of the first DONE through the linearizer with its
nominal coefficients. It is compared with the true temperature (error)
and with the reading that the same run's V_BEH over the low-branch R1 drop
calls for under the decimator's own window (readout error). The table
gives the nine runs of the CI run. The error at slow_cold and fast_hot is
shown for reference only, because the linearizer's nominal coefficients
hold at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (°C)
     - DOUT
     - μ
     - Error (°C)
     - Readout error (°C)
     - OUT1 swing (V)
   * - tt
     - -40
     - 5,037,312
     - 0.30025
     - +0.17
     - -0.08
     - 0.44
   * - tt
     - 25
     - 8,719,872
     - 0.51975
     - +0.14
     - -0.08
     - 0.55
   * - tt
     - 125
     - 12,069,120
     - 0.71938
     - +0.09
     - -0.25
     - 0.68
   * - slow_cold
     - -40
     - 4,965,888
     - 0.29599
     - -0.81
     - -0.09
     - 0.37
   * - slow_cold
     - 25
     - 8,664,576
     - 0.51645
     - -1.10
     - +0.04
     - 0.37
   * - slow_cold
     - 125
     - 12,003,328
     - 0.71545
     - -2.50
     - -0.36
     - 0.57
   * - fast_hot
     - -40
     - 5,070,080
     - 0.30220
     - +0.63
     - -0.14
     - 0.59
   * - fast_hot
     - 25
     - 8,753,664
     - 0.52176
     - +0.90
     - -0.19
     - 0.81
   * - fast_hot
     - 125
     - 12,109,312
     - 0.72177
     - +1.69
     - -0.19
     - 1.02

Every run finished on its first time grid. A run that ngspice stops on a
clock edge is started again by the bench from the supply ramp on another
time grid (doc/notes/convert-logic-in-loop.md). In every run DONE rose on
edge 127, the word that the fast window makes of the sampled bits equalled
DOUT, and μ stayed between 0.296 and 0.722.

4.2 Trim and supply
-------------------

A part is trimmed once, from one precise reading at 25 °C and VDD = 3.3 V,
as a gain on the kelvin reading. The model reads every mismatch sample
with that trim from -40 to 125 °C at its corner's supply, and at tt at
2.5, 3.3 and 3.6 V, and the inaccuracy row takes the worst of them. The
table below gives the shift of the 25 °C reading from 3.3 V to the lowest
supply read, over the 30 samples of each corner in the CI run (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply read
     - Shift at 25 °C, mean (°C)
     - Shift, σ (°C)
     - Sensitivity (°C/V)
   * - tt
     - 2.5 V
     - -0.108
     - 0.038
     - +0.13
   * - slow_cold
     - 2.5 V
     - -0.138
     - 0.051
     - +0.17
   * - fast_hot
     - 3.6 V
     - +0.020
     - 0.067
     - +0.07

The shift comes mostly from A1's residual offset after chopping, which
grows with the supply (doc/notes/biasamp-residual-high-vdd.md).

5 Timing
========

5.1 Reset and conversions
-------------------------

RST_N is asynchronous. While it is low, DONE and SWAP are low and DOUT
is zero. The cycles are numbered from the first rising CLK
edge after RST_N rises (edge 0). The comparator decides on every rising
edge, and its decision holds BS for the whole next cycle, so escat_dig
takes the decision of edge n on edge n + 1. The conversion bench
releases RST_N 47 µs after the supply ramp, seven time constants of VREF's
divider and decoupling, and 3 µs before a rising CLK edge.

SWAP toggles on every 64th edge, from edge 64 on. Each result weights a
window of bits that is centred on a SWAP edge, so both npn groups carry
equal weight. The table below gives the timing in each range, as read
from rtl/escat_dig.sv.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Event
     - RANGE = 0 (fast)
     - RANGE = 1 (precise)
   * - Filter
     - sinc² of ratio 32, averaged over 64 outputs
     - sinc² of ratio 256, averaged over 512 outputs
   * - Window
     - 126 cycles, decisions of edges 1 to 126
     - 1022 cycles, decisions of edges 1 to 1022
   * - First DONE
     - edge 127 (1.27 ms)
     - edge 1023 (10.23 ms)
   * - Later results
     - every 128 cycles
     - every 1024 cycles
   * - DONE high
     - one cycle
     - one cycle
   * - DOUT
     - window sum × 2^8
     - window sum / 2

DOUT and DONE change on the same rising edge, and DOUT holds its word
until the next result. A window of ones saturates DOUT at 2^24 − 1.

5.2 Change of RANGE
-------------------

RANGE is sampled on every rising CLK edge. A change seen on edge n
restarts the sequencer on edge n + 1, which counts as edge 1 of a new
window, and SWAP turns low on that edge. The first result in the new range
comes 127 edges after the edge that sampled the change in fast mode, and
1023 edges after it in precise mode. DONE never rises for a partial
window, and DOUT keeps the last word of the old range until then.

6 Reading
=========

With a = 0 and b = 6 DAC units on X for BS = 1 and BS = 0, and
m = R2/R1 = 4.5, charge balance gives

.. math::

   \mu = \frac{\mathrm{DOUT}}{2^{24}} = 1 - \frac{X}{27}, \qquad X = \frac{V_{BE}}{\Delta V_{BE}}

X runs from about 7.5 (fast_hot, 125 °C) to 19.0 (slow_cold, -40 °C), so μ
stays between about 0.30 and 0.72. The linearizer (escat/linearizer.py)
maps the PTAT ratio α/(X + α) to degrees with a second-order polynomial
whose coefficients are fitted to the typical front end's DC sweep over
temperature. The one-point trim is a gain on the kelvin reading, taken from
one reading at 25 °C.

7 Curves
========

The conversion below is the run at tt, 25 °C of 4.1, drawn by
``make plots`` (scripts/plots.py) from its waveform. The first integrator
(OUT1) and the second (OUT2) are shown against VREF, and below them BS,
SWAP from the sequencer and DONE of the first fast result.

.. figure:: escat_conversion.png
   :alt: integrator outputs, bitstream, SWAP and DONE of one conversion

   Conversion at tt, 25 °C with escat_dig in the loop (convert bench in the
   CI run, schematic with the front-end core extracted).

The error after trim against temperature is drawn below from every
model_accuracy run of the CI run, 30 samples at each corner, one curve a
sample and supply.

.. figure:: escat_accuracy.png
   :alt: trimmed error of the model against temperature

   Trimmed error of the model in precise mode against temperature, 30
   mismatch samples at each of tt, slow_cold and fast_hot, each trimmed at
   25 °C and 3.3 V and read at the corner's supply, and at tt at 2.5, 3.3
   and 3.6 V (model_accuracy in the CI run).

The front-end core is shown below, drawn by ``make layout-picture``.

.. figure:: escat_frontend_layout.png
   :alt: layout of the front-end core

   Front-end core escat_frontend, 252.0 by 155.1 µm.
