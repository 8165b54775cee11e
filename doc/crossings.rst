ESCAT at the crossed corners
============================

1 Results
---------

Each block's shortest bench runs once on the schematic at four corners that
the locked corners do not pair: the supply crossed against process and
temperature, and the resistors, capacitors and npn at the corner opposite
the transistors. The table below lists every run of `make crossings`,
failures included. Limits are the specification's rows, or the project's
design targets where no row exists (μ within 0.2 to 0.8, chopper duty
error within 50 ns). CPU time includes signoff's own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Result
     - Mended
   * - bias_amp_ac (A1)
     - slow_cold_high
     - dc_gain_db = 116.4
     - pass (6 CPU-s)
     - int1 replaced by its bias diode in the bench
   * - bias_amp_ac (A1)
     - fast_hot_low
     - dc_gain_db = 112.3
     - pass (5 CPU-s)
     - none
   * - bias_amp_ac (A1)
     - slow_cold_bcs
     - dc_gain_db = 117
     - pass (5 CPU-s)
     - int1 replaced by its bias diode in the bench
   * - bias_amp_ac (A1)
     - fast_hot_wcs
     - dc_gain_db = 111.3
     - pass (5 CPU-s)
     - int1 replaced by its bias diode in the bench
   * - frontend_dc (front end)
     - slow_cold_high
     - (none)
     - fail: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. (272 CPU-s)
     - none
   * - frontend_dc (front end)
     - fast_hot_low
     - (none)
     - fail: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. (282 CPU-s)
     - none
   * - frontend_dc (front end)
     - slow_cold_bcs
     - (none)
     - fail: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. (540 CPU-s)
     - none
   * - frontend_dc (front end)
     - fast_hot_wcs
     - (none)
     - fail: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. (266 CPU-s)
     - none
   * - loops (A1, int1 and int2 loops)
     - slow_cold_high
     - (none)
     - fail: ngspice ended by SIGTERM before it finished (336 CPU-s)
     - none
   * - loops (A1, int1 and int2 loops)
     - fast_hot_low
     - frontend_pm_deg = 70.16, int1_pm_deg = 71.4, int2_pm_deg = 90.96
     - pass (87 CPU-s)
     - none
   * - loops (A1, int1 and int2 loops)
     - slow_cold_bcs
     - (none)
     - fail: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. (546 CPU-s)
     - none
   * - loops (A1, int1 and int2 loops)
     - fast_hot_wcs
     - frontend_pm_deg = 70.96, int1_pm_deg = 75.14, int2_pm_deg = 91.81
     - pass (63 CPU-s)
     - none
   * - clock_path (comparator clock, shifters, control)
     - slow_cold_high
     - (none)
     - fail: ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.22378e-06, timestep = 1.25e-20: trouble with node "d.xct.xdnca1.d1#internal", tran simulation(s) aborted (8 CPU-s)
     - none
   * - clock_path (comparator clock, shifters, control)
     - fast_hot_low
     - (none)
     - fail: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. (10 CPU-s)
     - none
   * - clock_path (comparator clock, shifters, control)
     - slow_cold_bcs
     - ch_high_ns = 5138, ch_low_ns = 4862, ch_duty_error_ns = 275.4, clk_to_clkh_ns = 186.8, ch_rise_ns = 34.36, ch_fall_ns = 30.47, rst_delay_ns = 253, swap_delay_ns = 187.1, swh_rise_ns = 32.61, rail_error_mv = 0.003471, dn_rise_ns = 31.11, dn_fall_ns = 93.44, dn_rail_error_mv = 0, shift_idd_ua = 0.002992, shift_iddd_ua = 0.000183, ctrl_idd_ua = 0.001576
     - fail: ch_duty_error_ns outside -50 to 50 (design target) (45 CPU-s)
     - none
   * - clock_path (comparator clock, shifters, control)
     - fast_hot_wcs
     - (none)
     - fail: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. (11 CPU-s)
     - none
   * - startup (bias and I_P loop)
     - slow_cold_high
     - (none)
     - fail: ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.96729e-06, timestep = 3.125e-19: trouble with xfe.xqa1:npn13g2_nx_vbic-instance q.xfe.xqa1.qnpn13g2, tran simulation(s) aborted (13 CPU-s)
     - none
   * - startup (bias and I_P loop)
     - fast_hot_low
     - (none)
     - fail: ngspice ended by SIGTERM before it finished (699 CPU-s)
     - none
   * - startup (bias and I_P loop)
     - slow_cold_bcs
     - (none)
     - fail: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.27513e-06, timestep = 3.125e-19: trouble with xfe.xqa1:npn13g2_nx_vbic-instance q.xfe.xqa1.qnpn13g2, tran simulation(s) aborted (7 CPU-s)
     - none
   * - startup (bias and I_P loop)
     - fast_hot_wcs
     - (none)
     - fail: ngspice ended by SIGTERM before it finished (676 CPU-s)
     - none
   * - supply (whole macro)
     - slow_cold_high
     - (none)
     - fail: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. (23 CPU-s)
     - none
   * - supply (whole macro)
     - fast_hot_low
     - (none)
     - fail: ngspice ended by SIGTERM before it finished (510 CPU-s)
     - none
   * - supply (whole macro)
     - slow_cold_bcs
     - (none)
     - fail: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. (23 CPU-s)
     - none
   * - supply (whole macro)
     - fast_hot_wcs
     - (none)
     - fail: ngspice ended by SIGTERM before it finished (568 CPU-s)
     - none

2 Crossings
-----------

The crossings are the corners of the project's own configuration, listed
in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - VDDD
     - Temperature
     - res, cap, hbt
   * - slow_cold_high
     - ss
     - 3.6 V
     - 1.08 V
     - -40 °C
     - wcs
   * - fast_hot_low
     - ff
     - 2.5 V
     - 1.32 V
     - 125 °C
     - bcs
   * - slow_cold_bcs
     - ss
     - 2.5 V
     - 1.08 V
     - -40 °C
     - bcs
   * - fast_hot_wcs
     - ff
     - 3.6 V
     - 1.32 V
     - 125 °C
     - wcs
