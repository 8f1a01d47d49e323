* housebias: top cell of the Housebias switched-capacitor gain-of-2 stage (top cell only; the
* benches .include this file and design/hb_switches.spice, and signoff supplies the leaf cells).
*
* Pins (the architecture, section Block diagram):
*   INP, INN    input, common mode VCM, +-0.1 V a side at full scale
*   OUTP, OUTN  output, +-0.2 V a side about VCM; next-stage load 0.5 pF a side (in the benches)
*   VCM         signal common mode from the ADC, nominally VDD/2
*   VREF        0.50 V from the bench; a gate only
*   CLK         sample clock, 50% duty: high = phase 1 (sample/reset), low = phase 2 (amplify);
*               may be gated or held
*   CLKB        bias clock: the ungated sample clock, never stopped (design review R7); same
*               frequency as CLK
*   SPD         1 at 20 MS/s, 0 at 5 MS/s; retunes only the reference's RC filter
*   VDDA        OTA supply only; tie to VDD
*   VSST        source of the OTA tail device only, so I(VSST) is the tail current (R3); tie to VSS
*   VDD, VSS    1.62-1.98 V; everything else
*
* Loop sign: hb_switches puts SP and OUTP on one side of the loop (the Cf that sampled INP closes
* to OUTP), and in hb_ota a rise of INN lowers OUTP. So SP drives the OTA's INN and SN its INP:
* a rise of SP lowers OUTP, which is negative feedback; OUTP - OUTN = 2 (INP - INN).

.subckt housebias INP INN OUTP OUTN VCM VREF CLK CLKB SPD VDDA VSST VDD VSS
* Phases of the sample clock for the switch network and the CMFB.
xnov CLK P1 P1B P1E P1EB P2 P2B VDD VSS hb_nov
* Phases of the free-running bias clock for the reference's two arms (its early phase is unused).
xnovb CLKB PB1 PB1B PB1E PB1EB PB2 PB2B VDD VSS hb_nov
* Switched-capacitor current reference: IREF = C1 * Fclk * VREF.
xref VREF PB1 PB1B PB2 PB2B SPD IREF VDD VSS hb_scref
* Cascode bias generator: every OTA bias from IREF (tail = 16 * IREF).
xbias IREF VBT VBN VBP VBPL VCMI VDD VSS hb_cbias
* Telescopic OTA, inputs crossed as the loop sign above requires.
xota SN SP OUTP OUTN VCMFB VBT VBN VBP VDDA VSST VSS hb_ota
* Switched-capacitor common-mode feedback.
xcmfb OUTP OUTN VCM VBPL VCMFB P1 P1B P2 P2B VDD VSS hb_cmfb
* Cs, Cf and the bootstrapped switches.
xsw INP INN SP SN OUTP OUTN VCM VCMI P1 P1B P1E P1EB P2 P2B VDD VSS hb_switches
.ends housebias
