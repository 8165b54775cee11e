.. ===========================================================================
.. design_review.rst  Design review findings and their fixes
.. ===========================================================================

===================
ESCAT design review
===================

1 Findings
==========

The plan was reviewed against the requirements before any circuit was drawn.
Each case below was worked by hand from the kit's model files, and the plan
was changed before design started. The table gives the failing case, its
severity, the fix and the bench or row that must show it. Rows marked as not
built stand in ``signoff/pending`` until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every npn13G2 instance gets an area draw of 10 % (sigma) in the kit. One static pair
       leaves about 13 °C at 3 sigma after the trim, and four instances a side still leave
       6 °C. Common centroid does not help against a per-instance draw.
     - serious
     - The two npn groups swap roles every 64 cycles. Each group has its own R1, units are
       steered in the mirror drains, and V_BEH is sensed below R1 through switches that carry
       no current. Four or more instances a group.
     - inaccuracy row (not built); convert swaps at cycle 64
   * - 2
     - A sinc² filter over a 128-cycle window leaves 0.13 °C rms at 125 °C, above the
       0.1 °C fast-mode resolution.
     - serious
     - The decimator filters the free-running bitstream. See also case 16.
     - resolution_fast row (not built)
   * - 3
     - The PTAT trim removes a PTAT shift of V_BE only at 25 °C. The slow corner leaves
       about 0.75 °C at 125 °C in every sample, which the error budget did not carry.
     - serious
     - The budget carries a 0.75 °C mean term and 1.2 °C or less at 3 sigma. Mirror unit
       mismatch is held to 0.3 % (sigma).
     - inaccuracy row at all three corners (not built)
   * - 4
     - Shorting C1 at reset started int1 at V_BEH instead of VREF, adding about one count
       to a 128-cycle count, and the comparator had no reset.
     - serious
     - In reset A2 follows V_BEH onto X, C1 is charged to VREF minus V_BEH, int2 is held at
       VREF and the latch is cleared. Counting starts at the first CLK edge after RST_N rises.
     - convert from reset; model_agreement row (not built)
   * - 5
     - A ratioed up-shifter at ss, -40 °C, VDD = 3.6 V and VDDD = 1.08 V has 0.2 V of NMOS
       overdrive against a PMOS with 2.8 V and does not flip.
     - serious
     - Up-shifter without a ratioed fight, with differential outputs.
     - startup rows at 2.5 V and 3.6 V; crossed corners (not run yet)
   * - 6
     - A start-up bench that begins with every node at 0 V brings self-biased loops up from
       the conducting side, so a design without start-up passes. A dead circuit also passed
       the supply-current row.
     - serious
     - The start-up bench ramps the supply from the zero-current state. The supply bench
       prints only after BS has toggled.
     - startup rows and the start-up fault; supply_current row. The fault is not caught,
       because the I_P loop has no stable zero-current state (doc/notes/frontend-startup-redundant.md)
   * - 7
     - The headroom row needs V_DSAT, which an extracted netlist cannot be probed for by
       device name.
     - serious
     - A command bench finds the current sources by their labelled drain, gate and source
       nets and reads their saturation voltage at the operating point.
     - headroom row and its tests (swapped device, missing device). The command runs a short
       transient in each swap, BS and chopper state, because the operating point of the
       self-biased loops does not converge in every mismatch sample
   * - 8
     - A DC sweep holds the chopper in one state, so the model would read dV_BE plus the
       raw offset, about 2 °C at 125 °C for 1 mV.
     - serious
     - Block sweeps run both chopper states and average them.
     - frontend_dc bench; inaccuracy row (not built)
   * - 9
     - With a = 1, b = 4, m = 6 the bitstream average reaches 0.87 at 125 °C, close to
       overload.
     - moderate
     - a = 1, b = 6, m = 4, giving 0.22 to 0.79.
     - convert at 125 °C; frontend_dc bench
   * - 10
     - A 3-sigma statistic of the largest absolute error is half-normal and passes a design
       whose true 3-sigma error is 2.3 °C.
     - moderate
     - The model bench prints the signed error of largest magnitude.
     - model_accuracy bench tests (not built)
   * - 11
     - The residual offset is the raw offset times the chopper duty error. 50 µV needs both
       halves equal within about 90 ns, which a bench that drives CH from its own source
       cannot show.
     - moderate
     - CH and CHB come from one differential shifter through identical buffers. The offset
       bench drives CLK through the shifter and prints CH's high time.
     - bias_amp_offset row
   * - 12
     - The decimator never meets the transistors, so a window one cycle off passes.
     - moderate
     - The convert bench co-simulates the decimator once it exists.
     - convert and logic_bench rows (not built)
   * - 13
     - The run times of the plan sum to about 200 CPU-minutes.
     - moderate
     - CI is held to 90 CPU-minutes, convert runs one temperature a run, and the whole-circuit
       transient is timed.
     - CI time in the README
   * - 14
     - With C1 = 30 pF a DAC step at fast_hot is 1.07 V, and int1 comes within 0.35 V of a
       rail at 2.5 V.
     - moderate
     - C1 = 50 pF with b minus a = 5.
     - convert prints int1_swing_v
   * - 15
     - The plan's X values were not taken from the kit.
     - moderate
     - X is taken from the kit's parameters and confirmed by the front end's own sweep.
     - frontend_dc bench
   * - 16
     - Fast mode must report within 128 cycles (1.28 ms). A sinc² decimator of ratio 128
       delivers its first result 256 cycles after reset or a change of RANGE, and a step of
       temperature only after a 255-cycle window, while the resolution row is met only
       because of that longer window.
     - serious
     - Open. The decimator must give its first fast result within 128 cycles of reset or of
       a RANGE change while meeting 0.1 °C rms. One way is to average successive outputs of
       a shorter sinc² (ratio 32 in fast mode, 256 in precise mode) over a window of 126 or
       1022 cycles centred on a SWAP edge.
     - decimator (not built), listed in signoff/pending
