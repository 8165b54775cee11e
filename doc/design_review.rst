.. ===========================================================================
.. design_review.rst  Design review findings and their fixes
.. ===========================================================================

===================
ESCAT design review
===================

1 Findings
==========

The plan was reviewed against the requirements before any circuit was drawn.
Each case below was worked through from the kit's model files, and the plan
was changed before design started. The table gives the failing case, its
severity, the fix and the bench or row that must show it. Rows marked as not
built stand in ``signoff/pending`` until the part exists. Cases 17 to 30 were
found in a review of the first transistor-level release and of the updated plan,
and case 31 in the front end's own sweep over the three corners.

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
     - inaccuracy row; convert swaps at cycle 64
   * - 2
     - A sinc² filter over a 128-cycle window leaves 0.13 °C rms at 125 °C, above the
       0.1 °C fast-mode resolution.
     - serious
     - The decimator filters the free-running bitstream. See also case 16.
     - resolution_fast row
   * - 3
     - The PTAT trim removes a PTAT shift of V_BE only at 25 °C. The slow corner leaves
       about 0.75 °C at 125 °C in every sample, which the error budget did not carry.
     - serious
     - The budget carries a 0.75 °C mean term and 1.2 °C or less at 3 sigma. Mirror unit
       mismatch is held to 0.3 % (sigma).
     - inaccuracy row at all three corners
   * - 4
     - Shorting C1 at reset started int1 at V_BEH instead of VREF, adding about one count
       to a 128-cycle count, and the comparator had no reset.
     - serious
     - In reset C1 is charged to VREF minus X, int2 is held at VREF and the latch is cleared.
       Counting starts at the first CLK edge after RST_N rises. A2 first followed V_BEH onto X,
       which kicked OUT1 by 0.9 V at release. It now follows VREF on its own output while both
       DAC switches rest X on the dumper (doc/notes/int1-reset-release-glitch.md).
     - convert from reset; model_agreement row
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
     - headroom row and its tests (reversed device, crossed cascode, missing device). The
       command runs a short transient in each swap, BS and chopper state, because the
       operating point of the self-biased loops does not converge in every mismatch sample
   * - 8
     - A DC sweep holds the chopper in one state, so the model would read dV_BE plus the
       raw offset, about 2 °C at 125 °C for 1 mV.
     - serious
     - Block sweeps run both chopper states and average them.
     - frontend_dc bench; inaccuracy row
   * - 9
     - With a = 1, b = 4, m = 6 the bitstream average reaches 0.87 at 125 °C, close to
       overload.
     - moderate
     - a = 1, b = 6, m = 4, giving 0.22 to 0.79. Superseded by case 31.
     - convert at 125 °C; frontend_dc bench
   * - 10
     - A 3-sigma statistic of the largest absolute error is half-normal and passes a design
       whose true 3-sigma error is 2.3 °C.
     - moderate
     - The model bench prints the signed error of largest magnitude.
     - model_accuracy bench tests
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
     - convert and logic_bench rows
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
     - The decimator averages successive outputs of a shorter sinc² (ratio 32 in fast mode,
       256 in precise mode) over a window of 126 or 1022 cycles centred on a SWAP edge, so
       the first fast result comes 127 edges after reset or a RANGE change.
     - logic_bench row; resolution_fast row
   * - 17
     - The nine conversions took about 9 CPU-minutes each at reltol 1e-4 and finished at
       586 s of a 600 s time-out. With four more ngspice runs on the machine every
       conversion timed out.
     - serious
     - One 128-cycle run at tt, 25 °C within 4 CPU-minutes, every time-out at three times
       the measured time, and CI held to 164 CPU-minutes.
     - convert bench time and CI time in the README
   * - 18
     - 3 of 9 conversions and 2 of 60 headroom samples stopped with "timestep too small".
       No model returns a non-finite value. Newton diverges on the first try of a step at a
       CLK edge, and every retry starts from the diverged iterate.
     - serious
     - Keep the first Newton try of an edge step from diverging, at its cause in the circuit
       or the bench, shown on every run. Runs that still stop after three recorded attempts
       stand in ``signoff/pending`` with their evidence.
     - conversion and headroom rows with every run finishing (doc/notes/modulator-timestep.md)
   * - 19
     - At slow_cold, -40 °C the conversion failed its operating point with a fixed supply.
     - serious
     - The convert bench starts from a supply ramp with reset held.
     - conversion row at slow_cold, -40 °C
   * - 20
     - readout_error_c compared the reading with one computed from the same run's X, which
       moves with A2's offset and with the kicks on X.
     - moderate
     - The reference is V_BEH of the high group (BB, or BA once swapped) over the low-branch
       R1 drop.
     - conversion row; convert_post tests
   * - 21
     - The start-up bench printed a ready time for any final R1a drop above 20 mV. With A1's
       bias removed the I_P loop ran away to 1.34 V and 0.58 V of R1a drop.
     - serious
     - The bench prints only when the drop is within 5 % of NF·(kT/q)·ln 7 at the run's
       temperature and the bias current is inside the window that the bench states.
     - startup rows; a copy with A1's bias removed prints nothing
   * - 22
     - escat_bias started by a capacitor kick on dV/dt against the leakage of a 16 µm NMOS,
       which is of the same order at ff, 125 °C. Slow ramps and brown-outs were never run.
     - serious
     - The bias is shown starting on a 100 ms ramp and after a brown-out to 1.0 V at
       slow_cold and fast_hot, on a deck without the clock.
     - bias_ramps runs; the bias start-up fault
   * - 23
     - The fault that removes the I_P loop's start-up cannot be caught, because that loop has
       no stable zero-current state.
     - moderate
     - A second circuit fault removes the beta multiplier's start-up and is aimed at the
       bias_startup row. The first stays a listed miss.
     - ``[[fault]]`` no_bias_startup
   * - 24
     - headroom.py placed the front end by port position, so an extracted netlist with
       another port order would cross VDD, VG and X.
     - moderate
     - The ports are mapped by name.
     - headroom tests with permuted ports and with a renamed port
   * - 25
     - μ reached 0.824 and int1 0.86 V of its 1 V span at fast_hot, 125 °C, and mismatch
       takes both further.
     - moderate
     - μ is held inside 0.2 to 0.8 and int1 150 mV inside its output range at every corner.
       See case 31 for the coefficients that allow it.
     - convert at every corner (mu, int1_swing_v); frontend_dc at every corner
   * - 26
     - Magic names either diffusion of an hv MOS the source. A unit whose source is not VDD
       failed every headroom run, and dropping the check gave a negative margin.
     - serious
     - Each current source is matched by its unordered pair of diffusion nets and oriented by
       its solved voltages. Every unit is still required.
     - headroom tests with a reversed unit and cascode that give the same margin; headroom
       on the extracted core
   * - 27
     - Magic writes npn13g2 with only we and le, so the kit's default selft=1 and its
       thermal-network NaN return in every transient that holds the extracted core.
     - serious
     - The sign-off uses an extracted netlist made from the extraction by a committed script
       that adds selft=0 and nothing else.
     - every transient bench on the extracted core
   * - 28
     - One count is 3.9 °C at fast_hot, 125 °C, so ±2 counts admit ±7.8 °C of model error.
     - serious
     - model_agreement also prints the count corrected by int1's residual charge from both
       runs, and a goal of the project holds the two within 0.1 count.
     - model_agreement bench and its goal
   * - 29
     - A sinc² of ratio 1024 spans 2047 cycles, so the precise word cannot come within 1024
       cycles, and DOUT[23:0] was too narrow for the precise window's sum.
     - moderate
     - Precise mode uses a sinc² of ratio 256 averaged over 512 cycles, centred on a SWAP
       edge, DONE only on full windows, and DOUT is μ scaled to 24 bits.
     - logic_bench row
   * - 30
     - The CI budget left out the listed start-up miss and the layout fault, and assumed
       full use of the cores.
     - moderate
     - Every fault is counted, the layout fault is aimed at LVS, and CI is held to
       164 CPU-minutes.
     - CI time in the README
   * - 31
     - The front end's own sweep puts X at 7.52 (fast_hot, 125 °C) to 19.02 (slow_cold,
       -40 °C). With a = 1 and b = 6 no value of m holds μ inside 0.2 to 0.8 over that span,
       because it needs X/m of at least 2 at the top and at most 5 at the bottom, a ratio of
       2.5 against 2.53.
     - moderate
     - Every DAC unit is steered (a = 0, b = 6) and R2 is nine units (m = 4.5), so
       μ = 1 − X/27 runs from 0.30 to 0.72. A DAC step grows from 5 to 6 units.
     - frontend_dc at every corner; convert at every corner (mu, int1_swing_v)

2 Review of the model, logic and drawn core
============================================

The release with the model, the logic and the drawn core was reviewed in the same way. A fresh clone
ran the whole CI with the time of every run, the 90 model_accuracy samples were decoded again from
their words under three trims, and each sample's trimmed error was regressed on its block parameters.
Cases 32 to 39 come from that review, cases 40 to 44 from a second reading of the plan as changed for
them, case 45 from the review's own CI run and case 46 from a double-injection run of the I_P loop.
Rows that change the mirror, A1 or the core are not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The inaccuracy row misses at slow_cold (−2.33 °C) and fast_hot (+2.07 °C). The trimmed
       error at 125 °C moves 0.8 to 1.0 °C for each 1 % of error in X, twice the first budget,
       so the mirror's share is 0.36 to 0.44 °C (sigma) although the unit mismatch (0.33 %)
       met the 0.3 % asked.
     - serious
     - Mirror units matched to about 0.12 % (sigma) and R2 against R1 to 0.1 %, with the budget
       of the architecture as measured. Not built yet.
     - inaccuracy row (not met, listed); the shares by the same regression, not run yet
   * - 33
     - A gain on X (an α trim) cancels the mirror's share exactly but widens the corner means
       to −1.04 °C and +0.70 °C, and an offset on X leaves about ±2.8 °C.
     - moderate
     - The trim stays a gain on the kelvin reading, and the mirror is what changes.
     - a trim comparison on the project's own samples, not run yet
   * - 34
     - Each corner was trimmed at its own supply, so a part trimmed once and run from 2.5 to
       3.6 V was never simulated.
     - serious
     - model_accuracy trims every sample at 25 °C and 3.3 V, reads it at the corner's supply
       (and at 2.5, 3.3 and 3.6 V at tt), and prints the 25 °C shift between the lowest supply
       read and 3.3 V.
     - inaccuracy row; supply_shift_c
   * - 35
     - The model read a table of lumped state currents, so no line of the error budget could
       be traced in it.
     - moderate
     - The model takes V_BEH, the R1 drop, R1 and R2 as large-signal ratios, the DAC unit
       ratio k and A2's gain and offset per state, and writes the current into X from them.
     - model_accuracy and model_agreement on the new model, compared with the old one in
       doc/notes/model-params-operating-point.md
   * - 36
     - The noise estimate held A1's flicker noise unchopped and read 0.101 °C rms at fast_hot.
     - serious
     - A1's share (its input-referred noise times its transfer to X) is applied with the
       chopper's sign every half cycle, and every share and the quantization part alone are
       printed.
     - resolution_fast row; model_noise shares
   * - 37
     - A model_accuracy sample took 84 s in CI, because the closed I_P loop failed its DC
       operating point and the block runs fell back to ramped transients.
     - serious
     - The block runs open the loop: A1 alone for its offset in each chopper state, and the
       front end with its mirror gate driven, solved where the R1 drop meets that offset.
     - cpu_s of model_accuracy, in the README
   * - 38
     - CI ran 12 jobs on 8 cores, a rerun conversion ran alone at the end, and the missing-unit
       fault reran three conversions in the fault stage.
     - moderate
     - Never more jobs than cores. The side configurations run beside the whole macro on a share
       of the eight cores. The missing-unit fault moves to the inaccuracy row once that row is
       met.
     - CI time in the README, per stage
   * - 39
     - The counts corrected by int1's residual charge differed by +0.17 (tt) and +0.28
       (slow_cold) against the goal of ±0.1.
     - moderate
     - Each candidate is measured in a short run and what closes the gap goes into the model's
       equations.
     - model_agreement goal; doc/notes/agreement-corrected-count.md
   * - 40
     - The single low-branch unit enters k and p with the same sign, so the two mirror lines
       add almost linearly, and four times the gate area still leaves about −1.6 °C at
       slow_cold.
     - serious
     - Size for about 0.12 % (sigma), or a low branch of several units, and count the trim
       reading's noise in the budget. Not built yet.
     - inaccuracy row (not met, listed)
   * - 41
     - The model's chopper states carried only A1's raw offset, which cancels in the model,
       while the circuit keeps 10, 50 and 69 µV after chopping at 2.5, 3.3 and 3.6 V.
     - serious
     - The model takes A1's residual from a short clocked run at the corner and supply. The
       residual in the circuit is to come down below 20 µV, which is not built yet.
     - inaccuracy row with the trim at 3.3 V; bias_amp_offset row
   * - 42
     - Four times the mirror gate area loads A1 with about 9.5 pF, which moves A1's output
       pole, the second pole of the I_P loop, down about fourfold.
     - serious
     - A1 is recompensated with the new mirror, and loops, startup and the limit-cycle
       crossing are run again on the redrawn core. Not built yet.
     - frontend_loop_phase_margin, frontend_startup, make crossings (not built)
   * - 43
     - One noise value a cycle would cancel A1's white noise under a chopper sign, and the
       DAC's noise was applied on every cycle although it reaches X only on BS = 0 cycles.
     - moderate
     - The noise sequence has half-cycle steps, and .noise is taken at BS = 0 and BS = 1,
       the BS = 1 part applied every cycle and the difference only on BS = 0 cycles.
     - resolution_fast row; model_noise shares
   * - 44
     - A single CPU budget hides a fault stage that runs after the spec stage with most
       cores idle.
     - serious
     - The wall time is budgeted per stage, every fault is aimed at a short run where the rows
       allow, and the decks that mismatch does not touch run as few times as a sample allows.
     - CI time in the README, per stage
   * - 45
     - The kit's PCell library writes its preprocessed modules to the temporary folder under
       fixed names, so two layout builds at once (faults built side by side) raced and one
       died with FileNotFoundError.
     - serious
     - Every layout build runs with a temporary folder of its own inside its build folder.
     - the fault stage of CI
   * - 46
     - The loops bench took the I_P loop's current return ratio with the wrong sign and read
       74° for a loop of 22 to 26°.
     - serious
     - Sign corrected. XRZ 200 kΩ and XCC 1.2 pF put A1's zero in the left half plane.
     - frontend_loop_phase_margin, tests/test_loop_probe.py
