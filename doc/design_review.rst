# Review table

Each finding of the design review of the plan (R1-R7), and each case of the second review of the
plan that held for the plan, with the bench or test that shows it and its status now. (The second
review asked for its cases in a file of their own; they stand here, in the project's one review
table.) Figures are from the schematic (the transistor netlists with the kit's SKY130 models in
ngspice) and name their run. "The signoff run" is `signoff run signoff/housebias.toml -j 8` of
2026-12-24 06:51 UTC, whose table stands in the README; the bsw and ota figures are from
`signoff sim signoff/housebias.toml bsw ota --samples 0 -j 8` of the same day, on the same
netlists.

<!-- review: begin -->
| finding | shown by | status now |
|---|---|---|
| R1: the reference loop had two integrators below its crossover | rows tail_overshoot and startup at both speeds and every corner (benches vrefstep, settle); design bench scref_loop, ref_pm_deg at both speeds (run by signoff for the project's row ref_startup) | Loop fixed as planned (C2 = 2 pF, slow two-stage Miller error amplifier, MR in weak inversion). ref_pm_deg 54.0 deg (ff_cold, 5 MS/s) to 80.7 deg (ff_hot, 20 MS/s), crossover 58-148 kHz; tail_overshoot met at eight of ten runs, worst 3.13% (ff_cold, 20 MS/s; at most 20). Open: at ss_cold the stage is still starting up at the 20 us Vref step, so no overshoot is read there, and startup misses there (21.0 us at 20 MS/s, none within the window at 5 MS/s); both rows in signoff/pending |
| R2: transmission gates are off near mid-supply at 1.62 V | settle_20M and settle_5M at ss_cold and ss_hot; phase_margin at ss_cold; design bench bsw (Ron over VCM +- 0.2 V, every corner) | Fixed: hb_bsw at the twelve sampling, summing-node, reset and phase-2 positions. settle_20M 0.0412% (ss_cold), 0.0085% (ss_hot); settle_5M 0.0092% (ss_cold), 0.0053% (ss_hot); phase_margin 85.6 deg (ss_cold, 20 MS/s); bsw Ron at most 156.8 ohm (ss_hot; at most 200 needed), 103.2 ohm at ss_cold (`signoff sim signoff/housebias.toml bsw ota --samples 0`) |
| R3: I(VDDA) was taken as the tail current | vrefstep, tail and settle benches (every tail figure is I(VSST) over whole CLKB periods; pin VSST); hbflow tests test_vref_step_too_small_is_refused and test_vref_step_on_an_unsettled_tail_is_refused | Fixed: VSST is the tail source's own pin; vrefstep runs in ordinary clocking and printed a 4.94-5.68% tail step for the 5% Vref step at eight runs; a step under half of 5% is refused (test passes), and one over twice 5% (ss_cold, still starting up) is refused too |
| R4: the loop bench had no DC operating point | loop bench at every corner and both speeds: DC-only elements from SP/SN to VCMI and from VCMFB to the CMFB's law, IREF from a transient copy of hb_scref; the run fails unless abs(Vocm - VCM) < 10 mV and abs(Vod) < 5 mV | Fixed: all ten loop runs printed their operating point within the bounds (Vocm - VCM from -0.86 to +1.19 mV, Vod under 1 nV) and pm_deg 85.2-86.3 deg |
| R5: IC = 0.1 does not give gm/ID = 20, and its Cin broke beta | loop bench `beta`; the input pair's gm/ID printed by the design bench ota | Fixed: pair sized for gm/ID = 20 as simulated: 20.02 at tt (17.5-23.5 over the corners), Cin 92.3 fF at tt (budget 110 fF), beta 0.454 at tt, 20 MS/s (0.447-0.460 over the ten loop runs) |
| R6: the filter's share of start-up and its attenuation move with res, cap and temperature | startup at ss_cold, 5 MS/s; reference ripple at ss_hot (scref_loop ripple_pct) | Filter retuned as planned (nominal tau 0.36 us at SPD = 1, 1.45 us at SPD = 0). Ripple of IREF at ss_hot 0.088% (5 MS/s), 0.029% (20 MS/s); highest 0.118% at ff_cold, 5 MS/s. Open: startup at ss_cold, 5 MS/s gives no figure within the settle bench's 21 us window (signoff/pending, row startup); the settle bench's own ripple_pct is the peak-to-peak of I(VSST) over ten periods, which includes the stage's switching currents, and was not split into the reference's share |
| R7: a held CLKB collapses the bias | README pin table (CLKB the ungated sample clock, never stopped); later the datasheet and the power-down bench | README done. Datasheet, power-down and its clkstop bench not built yet (signoff/pending: datasheet, power_down) |
| Second review, case 1: the start-up budget ignores the error amplifier's slewing | project row ref_startup (scref_loop.startup_us at most 20 us, both speeds, every corner); the start-up budget at both speeds and the VG slew requirement in hb_scref's description | At tt fixed by the design: the start-up releases when X is within 40-55 mV of VREF, not at a fixed current, so the amplifier does not slew (12.2 us at 5 MS/s, 11.9 us at 20 MS/s). Still open at ss_cold: 21.2 and 21.35 us, for another cause (the preset's slow slew of VG at SPD = 0, O1 dragged by Cc while held); three attempts recorded in the project's failure notes; row ref_startup in signoff/pending |
<!-- review: end -->
