Design review
=============

Each finding of the reviews of the plan (R1-R7, the model and logic plan's M1-M5, the second
review's case 1, the later-work plan's L1-L5), of the review of the first cut (F1-F7), of the start-up from a
fast supply ramp (S1) and with a late bias clock (S2), of the settling between zero and full scale (A1) and of the third speed's filter (T1), with its failing case, its severity,
the fix or the reason for none, and the test or run that covers it. "The signoff run" is
`signoff run signoff/housebias.toml -j 8` in the CI run of 2026-12-27 07:34 UTC (e1b0124); its figures stand in the README's results table, from the extracted layout for
hb_ota, hb_cmfb and hb_cbias and from the schematic for the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 34 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Reference loop with two integrators below its crossover: PM 9-21 deg at 5 MS/s, 30-55%
       overshoot after a 5% Vref step.
     - high
     - C2 = 2 pF, MR in weak inversion, slow two-stage Miller error amplifier on its own bias.
       With RDEG at 3.8 Mohm, ref_pm_deg is 64.14 deg at worst (ff_cold, 5 MS/s) in the signoff run
       and 59.53 deg at the crossing ss, -40 C, 1.62 V, res and cap low (make crossings, pending as
       ref_pm_5M_crossing); the binding overshoot row holds (1.201% worst, ff_cold, 5 MS/s).
     - Rows tail_overshoot, startup and ref_phase_margin, every corner and both speeds; make
       crossings.
   * - R2
     - Transmission gates off near mid-supply at 1.62 V: 37.6 kohm at ss, -40 C.
     - high
     - hb_bsw bootstrapped gates at the twelve positions, 176.9 ohm worst (ss_hot); plain gates
       only in the CMFB, widened where they pass mid-supply (see hb_cmfb in the failure notes).
     - Row bsw_ron (at most 200 ohm, every corner) and its planted fault; rows settle_20M,
       settle_5M, phase_margin.
   * - R3
     - I(VDDA) taken as the tail current; a 5% tail step moved it by 20 nA.
     - high
     - Pin VSST, the tail source alone; every tail figure is I(VSST) over whole CLKB periods; a
       Vref step moving the tail by under half or over twice 5% is refused.
     - Benches settle, tail, vrefstep; tests test_vref_step_too_small_is_refused and
       test_vref_step_on_an_unsettled_tail_is_refused.
   * - R4
     - Loop bench with no DC operating point; pm_deg could read a false pass.
     - high
     - DC-only elements for the switched state, IREF from a transient copy of hb_scref, an
       operating-point check; with the extracted core, a .nodeset of the outputs (failure notes).
       The DC current standing in for IREF is kept: the switched reference has no operating point.
     - Loop bench at every corner and both speeds (phase_margin, noise).
   * - R5
     - IC = 0.1 gave gm/ID 26 and Cin 0.48 pF, beta 0.34.
     - medium
     - Pair sized for gm/ID = 20 as simulated: 48/0.25 um, Cin 92 fF (schematic), 104.6 fF worst
       extracted (ss_cold). beta 0.438-0.453 on the extracted core, under the plan's 0.45 at some
       corners (pending beta_budget); settling holds with its margin.
     - Bench ota (gmid_pair, schematic); row ota_cin of hb_ota's configuration (extracted); loop
       bench beta.
   * - R6
     - Filter's share of start-up and attenuation move with res, cap and temperature.
     - medium
     - tau 0.36, 0.72 and 1.45 us (codes 1 0, 0 1 and 0 0), the filter's resistor shorted while the
       start-up holds. Its loss at 2 Fclk was first measured with the third speed (T1).
     - Row startup at ss_cold, 5 MS/s; scref_loop ripple_pct; rows filter_loss and filter_loss_10M
       at every corner and speed.
   * - R7
     - A held CLKB collapses the bias.
     - medium
     - CLKB is the ungated sample clock, never stopped (README pin table). The clock-stop detector
       comes with the power-down, not built yet.
     - README; the power-down bench when built (pending power_down).
   * - Case 1
     - Start-up budget ignored the error amplifier's slewing.
     - high
     - The amplifier no longer moves VG from afar during start-up: a kick and a clock-paced ramp
       drive its Miller node while the first stage sees X on both inputs (L2), and the hold lets go
       when X is within n Ut ln12 of VREF, with MR within 25% of its final current.
     - Project row ref_startup (scref_loop, every corner, both speeds), which prints no start-up
       unless the hold has released; the crossings in make crossings.
   * - M1
     - READY stayed high across a speed change: samples marked valid while the tail still lags
       (about 1.2% at 5 to 20 MS/s); a 125-cycle count ran out early on 20 MHz edges.
     - high
     - hb_ctrl drops READY on the first synchronised edge of a changed request, moves SPD1 and
       SPD0 one edge later on a code seen on two edges in a row, and counts 516, 266 or 141 cycles
       (20, 10 or 5 MS/s) from there; the model carries the reference's lag per speed, fitted from
       a transistor speed change (speed_change deck).
     - Bench ctrl (all six changes among the three speeds, clocks handed over at 0 and at 16
       cycles, both bits changed on one edge, the reserved code); logic fault
       hb_ctrl_ready_kept_on_change.
   * - M2
     - A one-pole model met the agreement row by coincidence; ugf read as GBW counted beta twice.
     - high
     - Two poles from the loop bench's crossover and phase margin, ugf used as the crossover;
       both settling times are the last exit from the band about the run's own held value.
     - tests/test_model.py, test_m2_two_pole_step_gives_its_settling_time; row model_agreement.
   * - M3
     - A cascode slip fitted by the model too, so no row failed.
     - high
     - The fit refuses a parameter outside its window (DC gain, crossover, phase margin, tail
       current, beta, load, lag); the count outside is printed as model.fit_outside, judged by
       the project row model_fit at every corner, and no model figure is printed.
     - test_dc_gain_of_a_slipped_cascode_stops_the_fit and test_fit_windows; circuit fault
       hb_scref_arm_quarter (tail current at half), caught by row model_fit.
   * - M4
     - A transistor step at every corner would cost 25-50 core-minutes for one gated figure.
     - medium
     - The transistor step runs at tt only (at 20 and 10 MS/s) and the speed change at tt and
       20 MS/s only; elsewhere the model bench runs the loop deck (short reference transient,
       transfer sweep, AC) and takes the load and the lags from model/params_tt.txt.
     - Bench model at five corners.
   * - M5
     - The incremental gain in place of the secant gain put HD3 9.5 dB too high.
     - medium
     - The fit stores the swept Vid(Vout) and the model solves the loop on it.
     - test_m5_cubic_transfer_gives_its_hd3 (HD3 = k a^2 / (12 beta A0) within 1 dB, the
       incremental gain 9.4 dB off).
   * - F1
     - Held value read on P2's falling edge: 45 uV of switch turn-off in the 0.0120% at tt.
     - medium
     - Both ends read 1 ns before P2's fall: 0.00081% from the same raw file.
     - Test test_a_kick_at_the_end_of_the_hold_is_not_read; row settle_20M.
   * - F2
     - Tail figures moved 2.5% with the simulator's tolerance, against a 1% start-up band.
     - high
     - Cause: the clock edges, not the reference's charge transfer alone (failure notes, with
       the runs). Gear integration with chgtol 3e-15 throughout, no tolerance change before a tail
       figure is read. make tolerance at tt (2026-12-24): the tail current 158.00 to 158.04 uA at 20 MS/s and 39.766 to 39.765 uA at 5 MS/s, the tail ratio 3.9762 to 3.9752, start-up 11.65 to 11.6 us (one period) and 11.8 us unchanged.
     - make tolerance (settle and tail at tt, reltol 3e-4 and chgtol 1e-15).
   * - F3
     - Windows ended before the event: no startup at ss_cold, 5 MS/s, no tail_ratio or
       tail_overshoot at ss_cold.
     - high
     - settle, tail and vrefstep wait until the tail current has settled, at most 30 us plus the
       periods their figure needs, then step or end.
     - Rows startup, tail_ratio, tail_overshoot at every corner.
   * - F4
     - SPD scaled the start-up preset; the specification lets it retune the filter only.
     - medium
     - First one sink of 4 I(MA) for both speeds; since L2 there is no preset, and the ramp that
       lands the start-up is paced by the bias clock itself. SPD reaches only the filter.
     - scref_loop and settle start-up at every corner and both speeds.
   * - F5
     - Ideal clocks, input, VCM and VREF onto the stage.
     - medium
     - Clocks through a buffer of kit transistors with 20 fF of route; input through 200 ohm a
       side; VCM through 200 ohm with 10 pF; VREF through 10 kohm with 2 pF. The loop bench keeps
       a DC current for IREF (R4).
     - Benches settle, tail, vrefstep, loop, scref_loop.
   * - F6
     - No wire loads on the schematics.
     - medium
     - Estimated capacitors on the summing nodes, outputs, VCMFB, X, VG and the bias and phase
       lines, each labelled with its basis; the drawn blocks carry their extraction instead.
     - Every stage bench.
   * - F7
     - Start-up near the limit at more than one corner; ss_cold swung as the start-up re-engaged.
     - high
     - F2 and F3, then the clock-landed start-up of L2; neither startup nor ref_startup prints
       while the start-up hold is on.
     - Rows startup, startup_budget and ref_startup at every corner and both speeds.
   * - L1
     - A wake from PD would not start as a power-on does: X keeps about 0.45 V on C2, the hold's
       release and keep-off both read X, and VG comes back through the amplifier (22-30 us at
       ff_hot, 5 MS/s after 200 us of PD).
     - high
     - To come with the power-down: PD puts every block in its power-on state (X and the arms at
       VSS, VG and VGF at VDD, the start-up hold and the bias kick forced on). The start-up of L2
       begins from exactly that state: VG at VDD and O1 at VSS until the bias runs.
     - The pd bench's wake rows when built (pending power_down).
   * - L2
     - A clock-blind preset cannot land the start-up: MR carried 2, 4 and 8 times its final current
       at release at 20, 10 and 5 MS/s (5 times at ff_hot, 5 MS/s, where startup read 20.2 us).
     - high
     - Kick to a floor of 4 Ib, then a ramp of one fixed charge a bias clock period into the Miller
       node, with the first stage balanced while held; the hold lets go as X nears VREF, and X lags
       MR by 2.5 periods at every speed, so the clock sets where MR lands (failure notes, six
       attempts). Figures from the signoff run of this change: see the README's results table.
     - Rows startup, startup_budget (at most 16 us), release_current (0.75-1.25), startup_peak and
       tail_at_release (reported), ref_startup, every corner and both speeds; make crossings.
   * - L3
     - A stopped CLKB leaves READY high while the detector powers the stage down: after a 10 us
       stop the tail restarts from zero for up to 20 us with every sample marked valid.
     - high
     - To come with the clock-stop detector: it clears READY and the count asynchronously,
       released through the reset synchroniser. CLKB stops only under sleep.
     - The clkstop bench and the ctrl bench's 0.5 and 10 us stops when built (pending power_down).
   * - L4
     - READY low as the sleep acknowledge lets PD never rise: the ADC may stop the clocks during a
       count, and on restart READY rises 5.8 us later on the old count.
     - high
     - To come with the power-down: the ADC stops the clocks only after seeing asleep (= PD) for two
       cycles; every exit from PD or from a detection restarts the count; a sleep_req during a
       count is served at once.
     - The ctrl bench's sleep during wake and speed-change counts when built (pending power_down).
   * - L5
     - A clock-stop detector window of 1-3 us is narrower than a bias current's spread (about 3:1
       between ss_cold and ss_hot for a leak from the amplifier's bias, 4:1 with speed from IREF).
     - medium
     - To come with the clock-stop detector: a res_high_po resistor and a MIM capacitor (about
       2:1) against a fixed fraction of VDD, sensing the CLKB pin ahead of any gating.
     - The clkstop bench at every corner, no detection at 5 MS/s at the shortest timeout, when built
       (pending power_down).
   * - S1
     - Start-up from a fast supply ramp: with the supplies, VCM, VREF and SPD ramping in 10 ns at
       ff_hot, 5 MS/s, the start-up hold let go 0.3 us after the ramp, and IREF and the tail ran on
       to 12-15 times their final values until the transient stopped converging. Cc charged only
       through RZ, so the power-on state was never reached, and the bias-running flag chattered.
     - high
     - Cc charged from VDD past RZ until the bias runs, the running flag latched and raised only
       once O1 is down, the kick at 10 times the difference instead of 20 (failure notes, three
       attempts). scref_loop at every corner and both speeds with 10 ns and 1 us ramps: release
       ratio 0.92-1.15, peak ratio at most 1.35, start-up at most 15.2 us (schematic).
     - Rows ramp_startup (at most 16 us), ramp_release (0.75-1.25) and ramp_peak (at most 2) with a
       10 ns ramp, every corner and both speeds; make crossings with 100 ns and 100 us ramps.
   * - S2
     - CLKB started after the supply, or resumed after a hold: the bias lands past the start-up
       limit (ff_hot, 5 MS/s).
     - medium
     - No circuit change; README and datasheet require CLKB from the supply ramp's start.
     - No bench; failure notes.
   * - A1
     - A step to an output between zero and full scale settled several times worse than the
       full-scale step: at ss_cold, 20 MS/s, a step to 0.3 V differential ended its amplify phase
       0.0448% of full scale short of its held value, against 0.0062% for the full-scale step
       (extracted core). The CMFB's top-plate gates had both devices near threshold for outputs of
       0.85-0.97 V there, up to 321 kohm.
     - high
     - The four top-plate PMOS as pfet_01v8_lvt at 6/0.35 um, at most 9.7 kohm at ss_cold (failure
       notes). Worst over amplitudes 0.0030% (ff_hot, 20 MS/s) in the signoff run, 0.0026% at
       ss_cold.
     - Row settle_amplitude (at most 0.02%, every corner, 20 MS/s) and the reported
       settle_amplitude_10M (tt): seven steps from reset to 0.05-0.4 V, each with its own hold, in
       bench vrefstep ahead of its Vref step.
   * - T1
     - The reference's output filter, measured with the third speed (VG to VGF at 2 Fclk, scref_loop,
       schematic): 24.3 dB at tt, 5 MS/s against 36, since the PMOS switch of the 5 MS/s capacitor
       sat 0.8-1 V under its body and barely conducted; and 36.9 dB at tt, 20 MS/s, where the time
       constant read 0.28 us against 0.36 (35.6 dB at ff_cold).
     - high
     - NMOS switches from a decode of SPD1 and SPD0 in hb_scref, and the filter resistor and
       capacitors sized for 0.36, 0.72 and 1.45 us with the capacitance that VG carries while the
       start-up holds left as it was (failure notes).
     - Rows filter_loss (5 and 20 MS/s) and filter_loss_10M, every corner; reported filter_tau;
       circuit fault hb_scref_cf3_left_out, aimed at filter_loss_10M.
