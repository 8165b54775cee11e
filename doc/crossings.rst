ESCAT at the crossed corners
============================

1 Results
---------

Each block's shortest bench runs once at four corners that
the locked corners do not pair: the supply crossed against process and
temperature, and the resistors, capacitors and npn at the corner opposite
the transistors, on the schematics with the front end as extracted from
its layout. The table below lists every run of `make crossings`,
failures included, with the figures that signoff printed. The limits are
the specification's, and where it has no row the design holds μ within
0.2 to 0.8 and the chopper duty error within 50 ns. CPU time includes
signoff's own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Result
     - Mended
   * - bias_amp_ac (A1)
     - slow_cold_high
     - dc_gain_db = 115.7
     - finished (6 CPU-s)
     - int1's hold switch on V_BEH removed, X rests on the dumper in reset
   * - bias_amp_ac (A1)
     - fast_hot_low
     - dc_gain_db = 112.2
     - finished (6 CPU-s)
     - none
   * - bias_amp_ac (A1)
     - slow_cold_bcs
     - dc_gain_db = 116.6
     - finished (7 CPU-s)
     - int1's hold switch on V_BEH removed, X rests on the dumper in reset
   * - bias_amp_ac (A1)
     - fast_hot_wcs
     - dc_gain_db = 111
     - finished (6 CPU-s)
     - int1's hold switch on V_BEH removed, X rests on the dumper in reset
   * - frontend_dc (front end)
     - slow_cold_high
     - x_27c = 12.94, mu_27c = 0.5208, x_m40c = 19.02, x_125c = 7.684, mu_m40c = 0.2957, mu_125c = 0.7154
     - finished (24 CPU-s)
     - none
   * - frontend_dc (front end)
     - fast_hot_low
     - x_27c = 12.77, mu_27c = 0.527, x_m40c = 18.85, x_125c = 7.517, mu_m40c = 0.3018, mu_125c = 0.7216
     - finished (21 CPU-s)
     - none
   * - frontend_dc (front end)
     - slow_cold_bcs
     - x_27c = 12.77, mu_27c = 0.5269, x_m40c = 18.85, x_125c = 7.517, mu_m40c = 0.3018, mu_125c = 0.7216
     - finished (27 CPU-s)
     - none
   * - frontend_dc (front end)
     - fast_hot_wcs
     - x_27c = 12.94, mu_27c = 0.5208, x_m40c = 19.02, x_125c = 7.684, mu_m40c = 0.2957, mu_125c = 0.7154
     - finished (26 CPU-s)
     - none
   * - loops (A1, int1 and int2 loops)
     - slow_cold_high
     - frontend_pm_deg = 74.33, int1_pm_deg = 68.41, int2_pm_deg = 92.06
     - finished (114 CPU-s)
     - none
   * - loops (A1, int1 and int2 loops)
     - fast_hot_low
     - frontend_pm_deg = 65.29, int1_pm_deg = 70.82, int2_pm_deg = 90.96
     - finished (95 CPU-s)
     - none
   * - loops (A1, int1 and int2 loops)
     - slow_cold_bcs
     - frontend_pm_deg = 65.98, int1_pm_deg = 64.12, int2_pm_deg = 91.33
     - finished (114 CPU-s)
     - none
   * - loops (A1, int1 and int2 loops)
     - fast_hot_wcs
     - frontend_pm_deg = 73.52, int1_pm_deg = 74.67, int2_pm_deg = 91.81
     - finished (90 CPU-s)
     - none
   * - clock_path (comparator clock, shifters, control)
     - slow_cold_high
     - ch_high_ns = 5018, ch_low_ns = 4982, ch_duty_error_ns = 35.65, clk_to_clkh_ns = 92.64, ch_rise_ns = 27.96, ch_fall_ns = 23.07, rst_delay_ns = 137.9, swap_delay_ns = 93.66, swh_rise_ns = 26.87, rail_error_mv = 0.002789, dn_rise_ns = 29.86, dn_fall_ns = 95.7, dn_rail_error_mv = 0, shift_idd_ua = 0.001466, shift_iddd_ua = 6.481e-05, ctrl_idd_ua = 0.000919
     - finished (15 CPU-s)
     - none
   * - clock_path (comparator clock, shifters, control)
     - fast_hot_low
     - ch_high_ns = 5023, ch_low_ns = 4977, ch_duty_error_ns = 45.18, clk_to_clkh_ns = 187.1, ch_rise_ns = 58.77, ch_fall_ns = 51.55, rst_delay_ns = 287.9, swap_delay_ns = 187.5, swh_rise_ns = 56.19, rail_error_mv = 0.006434, dn_rise_ns = 15.14, dn_fall_ns = 37.13, dn_rail_error_mv = 0, shift_idd_ua = 0.002087, shift_iddd_ua = 0.0002011, ctrl_idd_ua = 0.0008932
     - finished (13 CPU-s)
     - none
   * - clock_path (comparator clock, shifters, control)
     - slow_cold_bcs
     - ch_high_ns = 5019, ch_low_ns = 4981, ch_duty_error_ns = 38.36, clk_to_clkh_ns = 135.6, ch_rise_ns = 34.15, ch_fall_ns = 30.2, rst_delay_ns = 201.7, swap_delay_ns = 136, swh_rise_ns = 32.49, rail_error_mv = 0, dn_rise_ns = 30.91, dn_fall_ns = 92.75, dn_rail_error_mv = 0, shift_idd_ua = 0.001159, shift_iddd_ua = 6.481e-05, ctrl_idd_ua = 0.0006334
     - finished (14 CPU-s)
     - none
   * - clock_path (comparator clock, shifters, control)
     - fast_hot_wcs
     - ch_high_ns = 5017, ch_low_ns = 4983, ch_duty_error_ns = 34.73, clk_to_clkh_ns = 127.8, ch_rise_ns = 47.03, ch_fall_ns = 40.35, rst_delay_ns = 200.8, swap_delay_ns = 130.6, swh_rise_ns = 45.09, rail_error_mv = 0.00914, dn_rise_ns = 13.42, dn_fall_ns = 38.5, dn_rail_error_mv = 0, shift_idd_ua = 0.002663, shift_iddd_ua = 0.0002011, ctrl_idd_ua = 0.001539
     - finished (14 CPU-s)
     - none
   * - startup (bias and I_P loop)
     - slow_cold_high
     - bias_final_ua = 0.6832, ptat_final_mv = 39.69, ptat_ideal_mv = 39.8, bias_ready_us = 10, ptat_ready_us = 20
     - finished (40 CPU-s)
     - front-end start-up pull-down MSK lengthened to 20 um
   * - startup (bias and I_P loop)
     - fast_hot_low
     - bias_final_ua = 1.261, ptat_final_mv = 69.52, ptat_ideal_mv = 67.97, bias_ready_us = 10, ptat_ready_us = 10
     - finished (26 CPU-s)
     - none
   * - startup (bias and I_P loop)
     - slow_cold_bcs
     - bias_final_ua = 0.8778, ptat_final_mv = 39.61, ptat_ideal_mv = 39.8, bias_ready_us = 10, ptat_ready_us = 20
     - finished (33 CPU-s)
     - none
   * - startup (bias and I_P loop)
     - fast_hot_wcs
     - bias_final_ua = 0.9922, ptat_final_mv = 69.58, ptat_ideal_mv = 67.97, bias_ready_us = 10, ptat_ready_us = 10
     - finished (29 CPU-s)
     - none
   * - supply (whole macro)
     - slow_cold_high
     - idd_ua = 20.89
     - finished (40 CPU-s)
     - operating point failed; the bench now starts from a supply ramp with reset held
   * - supply (whole macro)
     - fast_hot_low
     - idd_ua = 37.65
     - finished (37 CPU-s)
     - none
   * - supply (whole macro)
     - slow_cold_bcs
     - idd_ua = 24.8
     - finished (36 CPU-s)
     - none
   * - supply (whole macro)
     - fast_hot_wcs
     - idd_ua = 31.38
     - finished (34 CPU-s)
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
