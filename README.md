# Housebias

Housebias is analog IP on SKY130: a fully differential switched-capacitor gain-of-2 stage
(flip-around, Cs = Cf = 0.5 pF a side) for the power and thermal telemetry ADC of a processor
die. Its telescopic OTA takes its tail current from a switched-capacitor current reference,
Itail = 16 C1 Fclk Vref (C1 = 1 pF, Vref = 0.5 V: 160 uA at 20 MS/s, 40 uA at 5 MS/s), and its
input pair runs at gm/ID = 20 V^-1, so slew rate and GBW follow the sample clock and the MIM
capacitors' process: an amplify phase holds the same number of time constants at 20 and 5 MS/s.
It must settle to 0.1% at both speeds at every corner (1.62-1.98 V, -40 to 85 C) and in mismatch.
This first cut is the whole stage in hand-written SPICE at transistor level; the layout of the
core, the real-number model, the mode logic and the datasheet are later work (signoff/pending).

## Block diagram

```
            VREF  CLKB (free-running)   SPD
              |     |                    |
              |  [hb_nov]--PB1,PB2       |
              v     v                    v
          +--------------------------------+  IREF 10 uA @20MS/s  +-----------+
          | hb_scref: 2 arms of C1/2, C2,  |--------------------->| hb_cbias  |--VBT,VBN,VBP
          | 2-stage Miller error amp, MR,  |                      | replicas  |--VBPL, VCMI
          | start-up, RC filter (SPD), MO  |                      +-----------+
          +--------------------------------+                            |
   CLK--[hb_nov]--P1,P1E,P2 (+bar)                                       v
              |                        +-----------+  OUTP/OUTN  +-----------+
   INP/INN -->| hb_switches: Cs=Cf=    |--SP/SN--->|  hb_ota   |---------->| hb_cmfb  |
   VCM  ----->| 0.5 pF, 12 hb_bsw boot-|<----------| telescopic|<--VCMFB---| SC       |
              | strapped TGs, x2 flip  |           | NMOS pair |           +----------+
              +------------------------+           +-----------+ VDDA (loads), VSST (tail)
```

| block | file | what it is |
|---|---|---|
| hb_scref | design/hb_scref.spice | SC current reference: two 0.5 pF arms, C2 = 2 pF, two-stage Miller error amplifier on its own bias, MR/MO in weak inversion, start-up, res_high_po filter retuned by SPD |
| hb_cbias | design/hb_cbias.spice | cascode bias generator: every OTA bias from IREF (tail = 16 IREF), VBPL replica for the CMFB, VCMI |
| hb_ota | design/hb_ota.spice | telescopic OTA, NMOS pair at gm/ID = 20, tail source on its own pin VSST |
| hb_cmfb | design/hb_cmfb.spice | SC common-mode feedback, Cc = 100 fF, Cr = 25 fF, plain TGs |
| hb_bsw | design/hb_bsw.spice | bootstrapped transmission gate (Vgs about 0.8 VDD while on) |
| hb_switches | design/hb_switches.spice | Cs, Cf and twelve hb_bsw (not a signoff cell: it instantiates hb_bsw) |
| hb_nov | design/hb_nov.spice | non-overlapping phase generator, two instances (CLK, CLKB) |
| housebias | design/housebias.spice | the top cell only |

## Results

<!-- results: begin -->
(written by `python3 -m hbflow.results build/signoff/housebias README.md` after a signoff run)
<!-- results: end -->

## Commands

    make          # each bench once at the typical corner (no mismatch samples), and the table of rows
    make test     # the hbflow tests (pytest), then the whole sign-off run: signoff run signoff/housebias.toml

`.ci/run` installs what these use (numpy and pytest in build/venv; make and ngspice where they
are missing), runs `make test`, prints signoff/pending and fails on SIGNOFF FAIL or ERROR.

## Pins

    .subckt housebias INP INN OUTP OUTN VCM VREF CLK CLKB SPD VDDA VSST VDD VSS

| pin | role |
|---|---|
| INP, INN | input, common mode VCM, +-0.1 V a side at full scale |
| OUTP, OUTN | output, +-0.2 V a side about VCM; next-stage load 0.5 pF a side; OUTP - OUTN = 2 (INP - INN) |
| VCM | signal common mode from the ADC, nominally VDD/2 |
| VREF | 0.50 V from outside; a gate only |
| CLK | sample clock, 50% duty: high = phase 1 (sample/reset), low = phase 2 (amplify); may be gated or held |
| CLKB | bias clock: the **ungated** sample clock, never stopped, at the same frequency as CLK. A held CLKB lets the reference's arms go static, the loop shut MR off and the bias collapse; restart then takes the whole start-up (design review R7) |
| SPD | 1 at 20 MS/s, 0 at 5 MS/s; retunes the reference's RC filter. In this first cut it also scales the reference's start-up drive, which the specification does not allow: open, in signoff/pending |
| VDDA | OTA supply only; tie to VDD |
| VSST | source of the OTA tail device only, so I(VSST) is the tail current (design review R3); tie to VSS |
| VDD, VSS | 1.62-1.98 V; everything else |

## Sign-off

The project needs the machine's `signoff` command: `signoff run signoff/housebias.toml` judges
every row of the specification (the locked signoff/housebias.limits.toml, included by
signoff/housebias.toml) at every corner and in mismatch. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, with its reason; that list also holds every row, cell and part of the
specification not built yet.

## Documents

- docs/failures.md: each design failure, its cause and its fix.
- docs/review.md: the review table: each finding of the design review, the bench or test that
  shows it, and its status.
- The specification, the architecture, the design review and the kit notes are the project's
  reference documents; the paper behind the bias scheme is "Biasing Technique for Reduced
  Process and Temperature Variations of High Speed, Low Power Switched Capacitor Circuits"
  (B. George, M. Dessouky, H. Haddara, ICM 2007).
