# Design failures

Each failure met while building Housebias: what failed, its cause, its fix. Figures are from the
schematic (the kit's SKY130 models in ngspice) unless they name the extracted layout, and name the
run or bench that showed them.

## Blocks

### hb_ota: DC gain 58 dB in the first cut
- What: the first OTA, input pair at L = 0.18 um with 0.09 V across it, gave 58 dB of DC gain
  (design run of bench ota, tt), against the 66 dB of the architecture (section Blocks, hb_ota).
- Cause: at L = 0.15-0.18 um the pair's gm/gds is about 10 at Vds = 0.2 V (drain-induced
  barrier lowering), which caps a single-cascode telescopic stage near 64 dB whatever the cascode.
- Fix: pair at 48/0.25 um (8 fingers of 6 um): gm/ID = 20.0 at tt, Cin 92 fF a side (bench ota,
  tt, 20 MS/s), and a higher VBN; DC gain 70.6 dB open loop (bench ota), 68.3 dB in the loop
  (bench loop, tt, 20 MS/s). The plan's 80/0.15 um was only a starting size (design review R5 asks
  for gm/ID = 20 as simulated, which this meets).

### hb_ota: DC gain under 66 dB at ff, 85 C, 1.62 V (met by a longer NMOS cascode)
- What: 65.92 dB at the crossing ff, 85 C, 1.62 V, 5 MS/s (bench ota on the schematic, `signoff
  sim signoff/housebias.toml ota --schematic --corner ff_hot --at vdd=1.62 --at fclk=5e6`), and
  65.58 and 65.89 dB in the loop at ss_hot, 5 and 20 MS/s (bench loop, extracted core, `signoff
  sim ... loop --corner ss_hot --at fclk=5e6,20e6`), against the 66 dB of the OTA's budget.
- Cause: the NMOS side's output resistance (gm3 ro3 ro1, with the pair at L = 0.25 um) is the
  lower of the two; the PMOS side has more to spare.
- Attempt 1: loads 120/1.5 um: 66.02 dB, with the output common mode 14.7 mV off, since the
  loads no longer match hb_cbias's replica (same bench and corner). Not kept.
- Attempt 2: PMOS cascodes 120/0.75 um: 66.07 dB, least margin 65.7 mV. Not kept.
- Attempt 3: NMOS cascodes 72/0.75 um: 68.50 dB, but the D1 pole fell from 322 to 190 MHz;
  48/0.75 um: 68.04 dB with the pole at 240 MHz (same bench and corner).
- Fix: NMOS cascodes 48/0.75 um, 6 fingers of 8 um, so that the drawn row keeps its width (the
  cell grows 2 um in height). Bench ota, schematic, at the crossing: 67.77 dB. Bench loop,
  extracted core, ss_hot: 67.16 dB at 5 MS/s and 67.56 dB at 20 MS/s, phase margin 84.5 and
  83.8 deg (85.8 and 85.6 before), crossover 82.7 MHz at 20 MS/s (83.3 before). hb_ota's own
  configuration (`signoff run signoff/hb_ota.toml`): zero DRC errors, LVS match, its fault caught.

### hb_ota: feedback factor and loop crossover under the plan (three attempts, listed)
- What: in the loop on the extracted core the feedback factor is 0.4385-0.453 over the corners
  against the plan's 0.45, and the crossover at ss_hot, 20 MS/s, is 83.2 MHz (closed-loop time
  constant 1.91 ns) against the plan's worst 1.8 ns (88 MHz) (bench loop, signoff run). settle_20M
  and settle_5M hold with over 90% margin.
- Cause: beta = Cf/(Cs + Cf + Cp) = 0.5/(1 + Cp) with Cp in pF, so 0.441 is 0.134 pF on each
  summing node: the pair's 89-93 fF (bench ota), the switches' junctions and, on the extracted
  core, its wiring (schematic 0.4449, extracted 0.4405, the same corner). The pair's W and L set
  its input capacitance and its gm (crossover = beta gm / 2 pi CL,eff), and its L the gain.
- Attempts, bench loop on the schematic at ss_hot, 20 MS/s (`signoff sim signoff/housebias.toml
  loop --schematic --corner ss_hot --at fclk=20e6`), with the NMOS cascodes at 48/0.75 um; the
  kept pair, 48/0.25 um, gives beta 0.4449, 86.5 MHz and 67.85 dB there.
- Attempt 1: pair 48/0.2 um: beta 0.4505, 87.6 MHz, 65.6 dB in the loop and 64.86 dB at the
  crossing ff, 85 C, 1.62 V, 5 MS/s (bench ota on the schematic). Not kept.
- Attempt 2: pair 40/0.2 um: beta 0.4565, 86.5 MHz, 65.6 dB in the loop and 64.87 dB at the
  crossing; pair 40/0.25 um (bench ota alone): input capacitance 75.5 against 90.5 fF, but gm
  1.359 against 1.409 mS at ss_hot, 20 MS/s, so the crossover falls. Not kept.
- Attempt 3: pair 40/0.2 um with the NMOS cascodes at L = 1 um: 65.78 dB at the crossing (bench
  ota), still under 66 dB. Not kept.
- Outcome: every pair that lifts beta or the crossover costs the 66 dB gain budget; both stay in
  signoff/pending with these attempts and their worst figures from the signoff run.

### hb_cbias: cascode and tail headroom lost at the corners
- What: the NMOS cascode had -14 mV of Vds - Vdsat at ss_hot, 20 MS/s, and the tail 49 mV at
  ss_cold, 5 MS/s (bench ota).
- Cause: the self-cascode generator that set the tail's Vds follows sqrt(I/mu), which moved 2.9x
  between those corners and over the 4:1 current step.
- Fix: the tail's Vds comes from an lvt/svt pair with tied gates (a threshold difference, nearly
  flat over corners and current); VBN is built on top of it. Least margin now 62.6 mV (bench ota,
  ss_hot, 20 MS/s).

### hb_cbias: load margin at ss_cold, 5 MS/s
- What: 36-40 mV of load Vsd - Vdsat at ss_cold, 5 MS/s (bench ota), against 50 mV.
- Cause: the triode devices of the VBP self-cascode were too short, so VBP left the loads too
  little Vsd at the low current.
- Fix: those devices lengthened from 0.6 to 0.82 um; 67 mV at ss_cold, 5 MS/s (bench ota).

### hb_cbias: NMOS cascode margin at ss_hot, 20 MS/s, after the cascodes went to 0.75 um
- What: 46.68 mV of Vds - Vdsat on XM4 at Vod = -0.4 V, ss_hot, 20 MS/s (bench ota on the
  schematic), against 50 mV; the NMOS cascode replica XN4 was still at L = 0.5 um while the OTA's
  cascodes had gone to 48/0.75 um. The five crossings did not include that corner, so it went unseen.
- Cause: the longer cascodes have a larger Vdsat, while the pair's Vds, which the triode XT4 sets,
  grows with sqrt(I) and reaches 264 mV there. The replica's length hardly matters: the nfet's Vgs at
  equal density lies within a few mV at 0.5 and 0.75 um.
- Attempt 1: replica at 3/0.75 um alone: 45.99 mV (same bench and corner). Not kept.
- Attempt 2: the tail's Vds lowered by about 15 mV (XV1 5/0.5 um): 60.7 mV, but the generator's own
  current rose 0.5% at ff_hot, 5 MS/s, which takes row cbias_supply (3.9843) over 4. Not kept.
- Attempt 3: XV1 5.5/0.5 um with XT4 at L = 1.27 um: every margin at least 59.0 mV and the pair's Vds
  121.7 mV, but 0.73% more current and the same supply failure. Not kept.
- Fix: replica at 3/0.75 um and XT4 at L = 1.1 um: least margin 56.24 mV at ss_hot, 20 MS/s and gain
  at least 67.42 dB over the five corners and six crossings (bench ota, schematic, both speeds);
  cbias_supply 3.9843 at worst (`signoff run signoff/hb_cbias.toml`, SIGNOFF PASS). The pair's Vds
  falls to 116.5 mV at ff_cold, 5 MS/s and to 112.1 mV at ff, -40 C, 1.62 V, res and cap high,
  5 MS/s (117.0 before), against the 120 mV planned for VBN: listed in signoff/pending.

### hb_bsw: on-resistance at the limit at ss_hot
- What: 196 ohm at ss_hot, 1.01 V (bench bsw) against the 200 ohm that a switch in the loop may
  have (the architecture, section Blocks, hb_switches), with a 10 um switch and a 0.1 pF boot
  capacitor.
- Cause: the boot capacitor shares its charge with about 35 fF of gate-side parasitics, so the
  gate reaches only V(A) + 0.77 VDD, and hot ss devices have the least mobility.
- Fix: 12 um switch with a 0.12 pF boot capacitor: 157 ohm worst (bench bsw, ss_hot).

### hb_nov: slow edges, then a short gap
- What: P1B rose in 0.386 ns at ss_cold (bench nov) against 0.3 ns; with stronger drivers the
  gap at tt fell to 0.86 ns against the 1 ns planned.
- Cause: driver PMOS too weak for about 80 fF of switch gates; then the faster drivers shortened
  the loop that sets the gap.
- Fix: drivers p8 (P1B, P2B) and p6 (P1, P2): 0.23 ns at ss_cold; gap-delay inverters lengthened
  from L = 0.5 to 0.6 um: gap 0.97 ns at tt, 0.65 ns at ff_cold, 1.45 ns at ss_cold (bench nov).

### hb_scref: start-up over 20 us at ss_cold (three attempts recorded, then met by one sink)
- What: the reference alone reaches 1% of its current in 21.2 us at 5 MS/s and 21.35 us at
  20 MS/s at ss_cold (bench scref_loop, `signoff sim ... scref_loop --corner tt,ss_cold --at
  fclk=5e6,20e6`), against 20 us; 12.2 and 11.9 us at tt in the same run.
- Cause, read from the nodes of a transient of the same deck: (1) at 5 MS/s the start-up preset
  sinks only 1.5 I(MA), about 0.5 uA at ss_cold, from VG, which carries about 16 pF while held
  (Cc 10 pF through the held O1, CF2 3.6 pF, MR's and MO's gates), so VG falls at about
  40 mV/us and takes some 11 us to turn MR on; (2) at 20 MS/s the preset reaches VREF in time,
  but O1, held at N1 while VG slewed, is 70 mV under its running level at release (the mirror
  diodes carry 65 nA of their 400 nA, the rest charges Cc), so M7 lifts VG by 70 mV, X falls
  to 0.11 V, under the keep-off threshold, and the start-up runs again.
- Attempt 1: O1 held at a replica of M6/M7 (1 uA, held only) and a boost sink of 9 I(MA)
  while an X-low detector is on. At tt the boost slewed VG past the point where X could follow
  (X pole 0.13 us at 20 MS/s): X overshot to 0.71 V, the release came with O1 far off, and the
  start-up took 14.5 us at tt, 28.4 us at ss_cold, 20 MS/s (transient of the scref_loop deck).
  Withdrawn.
- Attempt 2: the replica hold alone: 13.25 us at tt, 20 MS/s, 21.5 us and 25.6 us at ss_cold,
  20 and 5 MS/s (same transient). The replica's 1 uA cannot hold O1 against Cc while VG
  slews. Withdrawn.
- Attempt 3: an 8x replica (8 uA, on only while held) holding O1 through a wider switch, and
  the preset sink doubled (3 I(MA) at SPD = 0, 6 I(MA) at SPD = 1). The reference never
  released at any of tt and ss_cold, 5 and 20 MS/s (scref_loop, `signoff sim ... --corner
  tt,ss_cold --at fclk=5e6,20e6`): no startup_us, 0.27 uA at 30 us at tt, 5 MS/s. A transient
  of the deck at tt, 5 MS/s showed D held high throughout, VG stuck at 0.86-0.93 V, X at
  0.02-0.19 V, and VBP and VBN drifting by about 0.5 V and 0.2 V over the 30 us; the cause was
  not traced further. Withdrawn, and the committed circuit restored; the figures above are
  from a re-run of the restored circuit.
- Fix, with the change that took SPD off the preset sink (below): one sink of 4 I(MA) at both
  speeds. The reference alone then starts in 19.6 us at ss_cold, 5 MS/s and 17.25 us at 20 MS/s,
  and in 20.0 us at worst, at ff_hot, 5 MS/s (scref_loop, `signoff sim ... scref_loop --corner
  tt,ss_cold,ff_hot,ss_hot,ff_cold --at fclk=5e6,20e6`). In the signoff run of 2026-12-24
  18:14 UTC the whole stage starts in 19.6 and 17.45 us at ss_cold (5 and 20 MS/s), so the
  ss_cold miss is met, and in 20.0001 us at ff_hot, 5 MS/s, the end of its 100th period: the row
  startup misses there by the band's resolution and stands in signoff/pending. The approach left
  for after the whole specification, Cc off VG while the start-up holds it, stands.

### hb_scref: reference loop phase margin under 60 deg at 5 MS/s (met at the fourth attempt)
- What: 53.96 deg at ff_cold, 5 MS/s (bench scref_loop, `signoff sim signoff/housebias.toml
  scref_loop --corner ff_cold --at fclk=5e6`; crossover 148 kHz) and 49.3 deg at the crossing
  ss, -40 C, 1.62 V, res and cap low (make crossings), against the plan's 60 deg. The binding
  row, tail_overshoot, holds at every corner.
- Cause: at 5 MS/s the node X is 1/(C1 Fclk) = 200 kohm on C2 = 2 pF, a pole near 0.4 MHz,
  under three times the crossover, which rises as the degeneration resistor falls at ff and cold.
- Attempt 1: C2 1.5 pF: 57.5 deg (same bench and corner). Not kept.
- Attempt 2: C2 1.0 pF: 61.6 deg, but IREF rose 6% (2.326 against 2.195 uA), since C2 sets the
  sawtooth at X that MO's 9 of 10 fingers are sized for. Not kept.
- Attempt 3: RDEG 3.0 Mohm: 60.1 deg at ff_cold (crossover 122 kHz) and 55.5 deg at the
  crossing, with the reference's own start-up at ff_hot, 5 MS/s, 21.6 us against the 20 us of
  row ref_startup (20.0 us with 2.3 Mohm, same bench). RDEG 4.1 Mohm: 66.6 and 61.9 deg, and
  24.4 us. Not kept.
- Outcome then: the margin traded directly against the start-up at ff_hot, 5 MS/s, which was at
  its limit; listed in signoff/pending with these attempts.
- Attempt 4, once the start-up was landed by the clock (above): the start-up no longer waits on the
  amplifier's slewing, only on the loop's settling after release. scref_loop with hb_cbias from its
  schematic, at 5 MS/s: RDEG 3.0 Mohm gave 60.1 deg at ff_cold and 55.5 deg at the crossing, with
  the start-up at 9.8 and 10.0 us there and 13.0 us at ff_hot; RDEG 4.1 Mohm gave 67.1 and 62.4 deg,
  but 14.8 us at ff_hot; RDEG 3.8 Mohm gave 65.4 and 60.8 deg, 14.4 us at ff_hot and 11.4 us at
  ss_cold (12.8 us before). At the six crossings with 3.8 Mohm: 60.8-84.3 deg, start-up 9.0-14.4 us,
  IREF at release 0.98-1.19 of its final value. Kept: RDEG 3.8 Mohm. Bench settle on the extracted
  core at the five corners and both speeds then gives startup_us 5.4-14.2 us (ss_cold, 20 MS/s;
  12.6 us at worst with 2.3 Mohm), within the 16 us budget.

### hb_scref: SPD scaled the start-up preset
- What: the preset sink was 1.5 I(MA) at SPD = 0 and 6 I(MA) at SPD = 1, and the specification
  lets SPD retune only the reference's RC filter.
- Cause: one fixed proportional gain has to bring MR to 2.75 uA at 5 MS/s and 11 uA at 20 MS/s.
- Fix: one sink for both speeds, sized by sweeping it at every corner and both speeds (scref_loop,
  worst start-up): 6 I(MA) gave 23.0 us (ss_cold, 5 MS/s), 5 I(MA) 22.6 us (ss_cold, 5 MS/s),
  3.5 I(MA) 21.25 us (ss_cold, 20 MS/s), 4 I(MA) 20.0 us (ff_hot, 5 MS/s). A stronger sink slews
  VG past the point X can follow at 5 MS/s; a weaker one leaves MR short at 20 MS/s. 4 I(MA) kept.

### hb_scref: start-up hold never released at ff, -40 C, res and cap high, 20 MS/s
- What: make crossings (2026-12-25) printed no loop figure at the crossing ff, -40 C, 1.98 V,
  res and cap high, 20 MS/s: the loop deck's reference copy was still held by its start-up at
  30 us, and the deck then stopped on an error, since its last check fell on the transient's end.
  The scref_loop bench at the same point printed a start-up of 9.1 us and IREF 10.14 uA, about
  10% under the 11.2 uA of the other crossings with cap high: its start-up figure timed IREF
  settling to 1% of the value it ended at, which was the preset's. With the bench made to read
  D, `signoff sim signoff/housebias.toml scref_loop --corner ff_hot --at temp=-40 --at
  fclk=20e6` printed "the start-up hold has not released by the end of the run" (33 us). The
  loop bench's own -40 C point at ff, 1.62 V, res and cap high showed the same in the next
  crossings run (IREF 9.74 uA under the preset).
- Cause, read from the nodes of a transient of the loop deck at 1.98 V (average over
  15.5-16 us): X averaged 0.452 V, 48 mV under VREF, outside the release window of n Ut ln4
  (about 36 mV at -40 C). IREF under the preset is 36 I(MA) at most and I(MA) is under the pair's
  tail Is = 2 Ib; Ib is least at ff, cold and res high, and the IREF needed is largest with cap
  high at 20 MS/s, so the preset settled at 0.86 Is with MB carrying too little to raise R
  against MNC's I(MA)/4 and XMRK's sink.
- Attempts, scref_loop at that point and at ss_cold and ff_hot, 5 MS/s (reference alone);
  before them: never released there, 20.0 us at ff_hot and 19.6 us at ss_cold, 5 MS/s.
- Attempt 1: tail Is = 3 Ib (XMST 12/2 um, 3 fingers): released at 8.9 us, start-up 16.25 us,
  but 24.0 us at ss_cold and 20.4 us at ff_hot, 5 MS/s. Not kept.
- Attempt 2: release at I(MB) > I(MA)/12 (XMNC 0.42/5 um for 0.5/2 um): released at 8.2 us,
  start-up 14.1 us; 19.8 us at ss_cold and 20.0 us at ff_hot, 5 MS/s; 19.55 us at ss_cold,
  20 MS/s. But at ff, -40 C, 1.62 V, res and cap high, 20 MS/s still never released (IREF
  9.73 uA at 33 us).
- Attempt 3: preset replica 6.4 um wide (MR carries 12.5 times the sink): released at 7.9 us,
  start-up 14.0 us, but 20.2 us at ff_hot, 5 MS/s. Not kept.
- Attempt 4: attempt 2 with XMRK's sink halved (0.42/16 um for 0.42/8 um): released at 7.4 us,
  start-up 13.8 us at 1.98 V; at 1.62 V released at 14.4 us, start-up 20.05 us; 19.2 us at
  ss_cold, 5 and 20 MS/s, and 20.0 us at ff_hot, 5 MS/s. Kept.
- Fix: attempt 4 (its runs kept MNC's drain and source areas of the 0.5 um device; the committed
  device has its own, 0.023 um2 less on R). The start-up at ff, -40 C, 1.62 V, res and cap high,
  20 MS/s, 20.05 us, misses 20 us by one period and stands in signoff/pending. Benches
  scref_loop and settle now print no start-up unless D has fallen by the end of their window;
  the loop deck names a copy still held, clears its stop conditions after the reference
  transient and ends that transient a microsecond past its last check (the check's sum of
  chunks had landed on the end and paused the next AC analysis).

### hb_scref: a clock-blind preset could not land the start-up (six attempts, then a clock-paced ramp)
- What: startup 20.2 us at ff_hot, 5 MS/s in the signoff run of 2026-12-25 04:18 UTC, against the
  specification's 20 us and the later-work budget of 16 us, with the current at release within 25%
  of its final value and the tail never over twice its final value (later-work review, L2).
- Cause, read from the nodes of the scref_loop deck's start-up copy at ff_hot, 5 MS/s: the start-up
  pair's VREF side fed only the release node R, so once R had tripped the X side carried 12/13 of
  the pair's tail whatever X did, and the preset held MR at about 37 times that, 16 uA against a
  final 3.1 uA. The hold let go as X crossed 0.42 V on its way up, X then ran to 1.95 V, and the
  error amplifier took 5 us to pull VG back and 10 us more to creep up again.
- Runs: the scref_loop deck's start-up copy (reference, hb_nov and hb_cbias, schematic) at the five
  corners and both speeds, 30 us each; "landing" is IREF in the last period before the hold lets go
  over its final value, "peak" the largest per-period IREF over its final value.
- Attempt 1: the preset made proportional (the VREF side of the pair into a diode of its own) and
  its switch to VG a transmission gate, the hold kept on to see where the preset lands: X settled at
  0.465-0.648 V (-7% to +30% of VREF), and the peak reached 3.0 at ff_hot, 5 MS/s. The landing of a
  proportional preset follows the pair's tail over the final current, which no choice fixes at both
  speeds. On the way the NMOS switch from the preset to VG was found unable to lift VG above 1.03 V
  at ff_hot, which alone held X at 1.2 V under the old preset. Not kept.
- Attempt 2: a kick that pulls VG down until a copy of MR carries a floor current, then a ramp of a
  fixed charge from VG each bias clock period, with the second stage off and O1 held at N1. Pulling
  VG dragged O1 and N1 down through Cc (N1 to 0.12 V at tt, 5 MS/s), so at release M6 was off, MR
  collapsed and the hold engaged again; releases at 3-29 us, peaks up to 13. Not kept.
- Attempt 3: kick and ramp into O1 instead, with the second stage running, so VG moves at the
  injected current over Cc and O1 stays near its balance: landings 1.00-1.34, but releases at
  16-19 us at ss_cold, because the kick's 40:1 mirror at 0.1 uA gave a third of its current there.
  The power-on state (VG at VDD, O1 at VSS) was tied to the bias kick KB, which the supply ramp
  lifts to only about 0.55 VDD: an ambiguous logic level at ff, where the fast corners then
  peaked at 9-69. A half latch on KB held the bias at VBP = VBN (KB stuck at 1.29 V at tt). Not kept.
- Attempt 4: O1 held at VBN until the bias runs loaded VBN with the first stage's current and the
  bias never started; held at a replica of M6's balance, the replica was off while the bias
  settled at ff_hot, VG fell by 1 V at once and the peak reached 14. Not kept.
- Attempt 5: the kick's output device at L = 0.15 um straight onto O1: 18 mV, then 5 mV of offset at
  X at ff, 85 C (IREF 11.29 against 11.21 uA at 20 MS/s), since a nA into O1 is a mV at X through the
  first stage's 0.87 uS. Not kept.
- Attempt 6: the ramp alone moving VG, but with the first stage also pushing O1 while X is low: at
  5 MS/s that doubled the ramp, and MR landed 16-24% high at ff_hot, where the loop's 64 kHz
  crossover then took 7 us to pull it back. Not kept.
- Fix: a detector holds VG at VDD and O1 at VSS until both halves of the bias carry current and the
  bias kick is off; a kick of 20 times (4 Ib less a full copy of MR) drives O1, and so VG through
  Cc, down to a floor of MR = 4 Ib; a 37 fF capacitor charged to VDD and shared with O1 each bias
  clock period then steps VG down by 3-5 mV, so MR grows by e in about ten periods at every speed,
  while M1 sees X as M2 does; the hold lets go as before. X lags MR by 2.5 periods at every speed, so
  the clock sets where MR lands. Every device on O1 is at L >= 0.5 um or behind such a switch.
  With the degeneration at 2.3 Mohm (`signoff sim signoff/housebias.toml scref_loop settle --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --at fclk=5e6,20e6`): scref_loop landing 0.94-1.05, peak at most
  1.25, start-up 7.35-12.8 us; settle on the extracted core startup_us 6.3-12.6 us (ss_cold, 5 MS/s),
  the tail's peak 1.02-1.31. With the degeneration at 3.8 Mohm (next section, the same runs):
  scref_loop landing 0.94-1.07, peak at most 1.26, start-up 10.2-14.35 us; settle startup_us
  5.4-14.2 us (ss_cold, 20 MS/s), the tail's peak 1.02-1.34; settling error and tail current as before.
- Note: the tail lags IREF while the ramp runs at 5 MS/s: in the last period before release it is
  0.68 of its final value at ss_hot, 5 MS/s, where IREF is at 1.04. The budget's current at release
  is the reference's (row release_current on scref_loop); the tail's is reported (tail_at_release).

### hb_cmfb: common-mode law 40 mV off at ss_cold, 20 MS/s
- What: the CMFB's law error was 42.9 mV on the schematic and 39.4 mV on the extracted layout at
  ss_cold, 20 MS/s (bench cmfb, row cmfb_law of its own configuration, at most 10 mV).
- Cause: the 1 um transmission gates are 361 kohm at ss_cold near 0.81 V, so Cr is only partly
  refreshed in a 24 ns phase, and injection and unequal settling set VCMFB off its law. Widening
  every gate to 5 um made tt worse (16.9 mV) through the injection onto VCMFB.
- Fix: the top-plate gates (to VCM and the outputs) 3 um n and 6 um p, the bottom-plate gates
  (to VBPL and VCMFB) 0.5 um n and 1 um p: 6.5 mV worst, extracted (ss_cold, 20 MS/s).

### hb_cmfb: steps between zero and full scale settled up to seven times worse at ss_cold
- What: at ss_cold, 20 MS/s, a step from reset to 0.3 V differential ended its amplify phase 0.0448%
  of full scale short of its held value; steps of 0.1-0.25 V were 0.0055-0.0336% short, and the
  full-scale step 0.0062% (bench settle_amp, extracted core). The other corners stayed under 0.003%.
- Cause: the CMFB's top-plate transmission gates (svt, 3/0.15 and 6/0.15 um) had both devices near
  threshold for outputs between about 0.85 and 0.97 V at ss_cold: up to 321 kohm (the gate swept
  alone). The Cr top plate on the high side trailed its output by 16 mV at the end of the normal
  phase, and charging it drew a slow current from one output, which the OTA held with 77 uV more
  input. The full-scale step's high side, at 1.01 V, lies past that zone, and its slow part crossed
  zero just before the end of the phase. Ideal followers on VCMI, VBN, VBP, VBT and VBPL left the
  error unchanged (-0.041 to -0.043% against -0.0426%).
- Fix: the four top-plate PMOS as pfet_01v8_lvt at 6/0.35 um (the least length of that device), at
  most 9.7 kohm at ss_cold. Worst over amplitudes 0.0028% at ss_cold and at most 0.0026% elsewhere;
  settle at ss_cold from 0.0079% to 0.0028%; cmfb_law at most 4.66 mV (6.49 before, `signoff run
  signoff/hb_cmfb.toml`, SIGNOFF PASS); loop phase margin 83.1-84.3 deg. A width of 3 um raised
  cmfb_law to 5.86 mV at ss_cold (schematic), so 6 um stays.
- Left as it is: VCMI is kicked by 25-40 mV at each P1E edge (the summing-node switches draw their
  boot and turn-off charge from its 1.9 pF), which moves the output common mode by 5-8 mV during the
  amplify phase; with ideal followers on VCMI the differential error does not change.

### hb_cbias: XP3 and XP4 one finger in the schematic, two in the layout
- What: the drawn cell drew 3.98 IREF at ff_hot, 5 MS/s against 3.72 on the schematic (bench
  cbias), with the layout matching the schematic in LVS.
- Cause: XP3/XP4, meant as two copies of XP1/XP2, were one 1 um and 10 um finger in the schematic;
  the kit's model gives the 1 um finger 1.58 times XP1's current, not twice. LVS compares total
  width, so it matched.
- Fix: nf = 2 in the schematic, as drawn. Schematic and layout then agree (3.73 at tt, 5 MS/s).
  The supply ratio stays at 3.98 IREF at ff_hot, 5 MS/s, under its 4.

### hb_scref: start-up from a fast supply ramp
- What: with the supplies, VREF and SPD ramping in 10 ns, the start-up hold of the reference let
  go too early. Bench scref_loop, ff_hot, 5 MS/s, 10 ns ramp, schematic: release at 0.27 us,
  release_ratio 0.09, peak_ratio 17.5, startup_us 27.8. The same run with the 1 us ramp read
  release_ratio 1.06, peak_ratio 1.15 and startup_us 14.0.
- Cause: the power-on state was never reached. Cc charges only through RZ (about 2 us), so 0.1 us
  after the 10 ns ramp it held 0.3 V instead of VDD (O1 0.32 V, NC 0.56 V, VG 1.77 V). The
  detector's input RS crept through the inverter threshold while the bias settled, and each early
  pulse of RDY let the kick lift O1 to 1.2 V within 4 ns, which disturbed VBP and dropped RDY
  again (four pulses between 0.11 and 0.16 us). When RDY stayed high, M6 found O1 at 1.2 V and took
  VG from 1.6 to 0.98 V in 50 ns, X reached the release point at 0.28 us, and the tail ran on.
- Attempt 1: NC pulled to VDD until the bias runs, a latch on RS, and RS held low while O1 is up
  (O1's pull-down widened to sink Cc's charge). At ff_hot, 5 MS/s, 10 ns: release_ratio 1.01,
  peak_ratio 1.09, startup_us 14.6, and O1 at 0.04 V, NC at 1.92 V when RDY rises. It failed at
  ff_cold, 5 MS/s, 10 ns (release_ratio 3.0, peak_ratio 4.4) and ff_hot, 5 MS/s, 1 us (startup_us
  16.4). The nodes showed the kick firing again and again after reaching the floor: IREF swung
  between 0.8 and 3.5 uA during the hold, the hold let go at 1.45 times the final current, X fell
  under the keep-off threshold, and the hold re-engaged with the copy's gate at VDD.
- Attempt 2: RZ shorted while held, so that Cc is a plain Miller capacitor for the kick. Worse:
  peak_ratio 19 to 30 at ff_hot and ff_cold, 5 MS/s, for both ramps. Dropped.
- Fix: attempt 1 with the kick at 10 times instead of 20 times the difference (MPK halved). The
  kick now settles at the floor without firing again. Bench scref_loop, schematic, 10 ns and 1 us
  ramps at tt, ss_cold, ss_hot, ff_cold and ff_hot, 5 and 20 MS/s: release_ratio 0.92 to 1.15,
  peak_ratio at most 1.35, startup_us at most 15.2 (ss_cold, 20 MS/s, 10 ns), phase margin and
  ripple unchanged. For ramps other than 1 us the bench counts startup_us from 1 us before the
  ramp's end, so the default ramp keeps its figure.
- Open: with a 100 us supply ramp (make crossings, schematic) the hold lets go before the supply has
  reached its final level, at 80.9 us of the ramp (1.31 V of 1.62 V) at ff, 85 C, 1.62 V, res and
  cap high, 20 MS/s, and IREF then follows the supply up: release_ratio 0.703 and 0.728 (20 and
  5 MS/s) there, 0.659 at 20 MS/s with res and cap low, against 0.75; peak_ratio up to 1.89 (ff,
  -40 C, 1.98 V, res and cap high, 5 MS/s) against 2. Every 10 ns, 100 ns and 1 us ramp and every
  other crossing of the 100 us ramp stay within the budget, and startup_us, counted from 1 us
  before the ramp's end, is at most 14.6 us. A release that waits for the supply needs a supply detector of its own, not
  built yet; the case stands in signoff/pending.

### hb_scref: slow creep after the start-up hold lets go
- What: the stage benches wait for IREF to hold within 0.1%, and after the hold lets go IREF
  overshoots and creeps back. Bench scref_loop (settle_us, the 0.1% time), schematic, 1 us ramp:
  15.6 us at tt for both speeds, 15.4 and 18.55 at ss_cold, 12.8 and 14.65 at ss_hot, 14.2 and
  9.6 at ff_cold, 17.8 and 16.0 at ff_hot (5 and 20 MS/s).
- Cause: at tt, 20 MS/s, the hold lets go at 4.41 us with VG 6.8 mV under its final 0.7137 V,
  and VG falls 8 mV more in the next 50 ns: the ramp's charge still held in O1 (33 mV above its
  running value) and in RZ (25 mV) drains through the second stage. IREF peaks at 1.185 times its
  final value, and the loop then integrates X's excess back with its own time constant of about
  2.5 us (crossover 59 kHz), which 5 MS/s sets: X's pole there is at 0.32 MHz.
- Attempt 1: a faster loop after release. RDEG split into 1.27 and 2.53 Mohm, the larger part
  shorted by two PMOS switches from release until a timer (0.17 pF charged by Ib/16) passes about
  0.7 V. settle_us rose to 18.0 (tt, 20 MS/s) and 20.4 (tt, 5 MS/s), startup_us fell to 7.05 and
  8.4. IREF held 0.4% low while boosted (0.9961 at 9 us, tt, 20 MS/s), then crept back after the
  boost, with a step of +0.4% as it ended. A nA into O1 is an input offset of nA times RDEG/2,
  so a larger gm moves X's average by about 2 mV. The loop's AC copy with the boost held on read
  42.7 deg at ff_cold, 5 MS/s.
- Attempt 2: the same boost at 2 times, stopped unfinished to keep to three cores.
- Attempt 3: attempt 1 with a 0.05 pF timer, so the boost ends 1.2-2.5 us after release, before
  its offset matters. settle_us 10.55 at tt, 20 MS/s (startup_us 8.5, peak_ratio 1.21,
  release_ratio 1.01) and 14.0 at tt, 5 MS/s (startup_us 10.6, peak_ratio 1.07), but iref_ua fell
  0.1% (9.926 to 9.916 uA at 20 MS/s), the normal loop lost 1.0-1.7 deg, and the boosted loop
  keeps the 42.7 deg at ff_cold, 5 MS/s. Not run at the other corners.
- Outcome: no fix after three attempts; the design is unchanged. The next try should leave the
  first stage's offset alone (a boost through Cc, or a landing that drains the ramp's charge in O1
  before release).

### hb_scref: overshoot and creep after the start-up hold lets go (three more attempts, none kept)
- What: bench scref_loop, schematic, 1 us and 10 ns ramps (`signoff sim signoff/housebias.toml
  scref_loop --corner CORNER --samples 0 --at fclk=F -j 1`). At tt, 20 MS/s: peak_ratio 1.178 and
  1.195, release_ratio 1.053 and 1.069, startup_us 11.2 and 11.39, settle_us 15.85 and 15.89. At tt,
  5 MS/s: peak_ratio 1.065 and 1.067, release_ratio 0.915 and 0.942, startup_us 11.2 and 11.59,
  settle_us 14.6 and 14.99. At ff, -40 C, 1.62 V, res and cap high, 5 MS/s: startup_us 16.4 and
  16.19 against 16, settle_us 19.4 and 19.19, peak_ratio 1.139 and 1.123.
- Cause, read from the nodes of the scref_loop deck's start-up copy (a copy of the deck with those nodes saved): (1) while the ramp runs, O1 averages 42.8 mV above its running value and NC 36.7 mV
  above VG at tt, 20 MS/s (11.9 and 10.4 mV at the crossing), so 6 mV of O1's excess is left for VG
  to carry once the ramp stops (1.5 mV at the crossing); (2) at the D edge, XMPKS (8/0.5 um on O1,
  gate D) takes O1 down by 120 mV in 2 ns, and VG dips 15 mV through RZ before the second stage
  brings it back; (3) the ramp steps MR by 7-12% a period and the release sees X 2.5 periods late,
  so MR lands within a step, and at the crossing one more step falls in the period of the release
  (IREF 1.03 in the last whole period, 1.10 in the next). VG then settles 6 mV under its level
  before release at tt, 20 MS/s, and 3 mV under its level after that extra step at the crossing, and
  the loop takes the error back with its own time constant, with the 1.05-1.94 us filter after it at
  5 MS/s.
- Attempt 1: RZ 38 to 44 um, so that the ramp's drop across RZ matches O1's excess (the ratio read
  1.14-1.17 at both points). tt, 20 MS/s: peak_ratio 1.148 and 1.110, startup_us 10.25 and 9.64,
  settle_us 15.05 and 14.49. tt, 5 MS/s: startup_us 5.8 and 10.39, settle_us 7.4 and 14.99 (the 1 us
  ramp happened to land at 0.957 with peak 1.012). Crossing: startup_us 16.6 and 16.79, settle_us
  19.6 and 19.59, peak_ratio 1.188 and 1.174. ref_pm_deg rose 1.2-2.0 deg at the nine points
  checked, to 61.54 deg at ss, -40 C, 1.62 V, res and cap low, 5 MS/s (59.53 before; AC copy of the
  same deck). Not kept: the landing's step and the release edge still set the overshoot.
- Attempt 2: an approach window before the release. A copy of MB against I(MA)/38 (XMBA, XMNCA,
  XMRKA) stops the ramp's 26 fF coarse part and leaves a 9 fF fine step; the release moved to
  I(MB) > I(MA)/2. tt, 20 MS/s: peak_ratio 1.240 and 1.211, release_ratio 1.143 and 1.175, settle_us
  15.8 and 15.39. tt, 5 MS/s: peak_ratio 1.101 and 1.101, startup_us 11.2 and 11.39, settle_us 14.2
  and 14.59. Crossing: release_ratio 1.117 and 1.157, startup_us 16.4 and 15.99. The window rose
  only with X at 0.46 V at the crossing, one period before the release, so the fine step never ran.
  With X lagging 2.5 coarse steps, the window has to fire with X some 30-40% under VREF, a current
  ratio in the thousands at -40 C; I(MA)/95 (two 20 um devices in series, short transient only)
  still fired with X at 0.40-0.49 V. Not kept.
- Attempt 3: attempt 1 with the ramp's capacitor halved (XCP 3 um, 18 fF) and the release at
  I(MB) > I(MA)/7 (XMNC 0.42/3 um), sized from short transients (I(MA)/4 and /5 released in the same
  period as /7 at the crossing; /7 released a period earlier at tt, 20 MS/s). The overshoot is gone:
  peak_ratio 1.063 and 1.069 at tt, 20 MS/s, 1.000 at tt, 5 MS/s, 1.064 and 1.063 at the crossing,
  1.008-1.060 at ss_cold and ff_hot, 5 MS/s, ss_hot, 20 MS/s and the crossing ss, -40 C, 1.62 V,
  low, 5 MS/s. But the release comes 1.1-2.3 us later and lands at 0.89-1.02, and the creep stays:
  settle_us 15.4 and 15.29 (tt, 20 MS/s), 13.0 and 13.59 (tt, 5 MS/s), 21.2 and 21.19 (crossing),
  20.0 and 19.79 (ss_cold, 5 MS/s; 17.4 and 17.39 before), 18.2 and 18.79 (ff_hot, 5 MS/s; 17.2 and
  18.59 before), 13.7 and 12.69 (ss_hot, 20 MS/s; 14.5 and 14.79 before), 12.2 and 11.99 (ss, -40 C,
  1.62 V, low, 5 MS/s; 12.8 and 12.99 before). startup_us 17.4 and 17.39 at the crossing, 16.0 and
  15.59 at ss_cold, 5 MS/s (15.2 and 15.39 before). Not kept.
- Outcome: no fix after three attempts; the design is unchanged. What is left after release is a
  landing error of a few percent, and the loop's time constant, with the output filter's at 5 MS/s,
  takes it to 1% and 0.1%: a landing that is both fast and within 1% needs the fine step to start
  from a signal that leads X, not from X. RZ at 44 um alone meets the 60 deg at ss, -40 C, 1.62 V,
  low, 5 MS/s (61.54 deg), but costs the start-up crossing 0.2 us (16.6 us).

### hb_scref: the output filter short of its loss at 2 Fclk
- What: scref_loop's filter figures (VG to VGF in its AC copy, schematic), first printed with the
  third speed, read 24.3 dB at 10 MHz at tt, 5 MS/s against 36, the response flat at 7-10 dB from
  0.3 to 1 MHz; and 36.9 dB at 40 MHz at tt, 20 MS/s, with a time constant of 0.28 us against the
  0.36 planned (35.6 dB at ff_cold).
- Cause: CF2 came in through a PMOS switch with its body at VDD and its source at VGF, which sits
  at 0.80 V at tt, 5 MS/s: 1 V under its body, it barely conducted, some 0.3 Mohm in series with
  3.6 pF. At 20 MS/s, CF1 had been sized with MO's gate taken as 1.2 pF.
- Attempt 1: NMOS switches driven by a decode of SPD1 and SPD0 (an inverter and a NOR), CF3 of
  1.2 pF at 10 and 5 MS/s and CF2 of 2.4 pF at 5 MS/s: 38.0 and 38.5 dB at tt, 10 and 5 MS/s;
  20 MS/s as before.
- Attempt 2: CF1 from 12 to 16.5 um, CF3 and CF2 at 1.2 and 2.5 pF: 37.5, 37.1 and 37.0 dB at
  ff_cold, 20, 10 and 5 MS/s, but release_ratio at ff_cold, 20 MS/s rose from 1.157 (CF1 of
  12 um, the run otherwise alike) to 1.200. The filter's capacitors hang on VG while the start-up
  holds, and the crossing ss, -40 C, 1.98 V, res and cap high read 1.198 with a 10 ns ramp before.
- Fix: the time constant raised through RF (0.32 Mohm, shorted while the start-up holds), and CF1,
  CF3 and CF2 (15.3, 23.9 and 33.8 um) sized so that VG carries while held what CF1 of 12 um and
  CF2 of 3.6 pF gave it. scref_loop, schematic: filter_tau_us 1.449 at tt, 5 MS/s; filter_loss_db
  37.5 and 37.1 dB at ff_cold, 20 and 10 MS/s, 39.1 at tt, 5 MS/s; release_ratio 1.164 at ff_cold,
  20 MS/s (1.152 before).
- Open: with the 5 MS/s filter now at its 1.45 us, IREF follows the loop's creep after release more
  slowly, and the filter's branch loads VG inside the reference loop. make crossings (schematic):
  startup_us at 5 MS/s at ff, -40 C, 1.62 V, res and cap high reads 16.4, 16.19 and 16.5 us (1 us,
  10 ns and 100 ns ramps; 13.6, 13.39 and 13.3 before) against the budget's 16, and ref_pm_deg at
  5 MS/s at ss, -40 C, 1.62 V, res and cap low 59.53 deg (60.76 before) against 60. At the corners
  every row holds: settle at ss_cold, 5 MS/s gives startup_us 15.4 (`signoff sim ... settle
  --corner ss_cold --at fclk=5e6`), scref_loop at ss_cold, 5 MS/s 15.2. Both crossings stand in
  signoff/pending.

### hb_scref: a bias clock that starts after the supply is up
- What: with CLKB starting after the supply was up, the tail current and IREF were seen to land
  later than the 20 us start-up limit at ff_hot, 5 MS/s, SPD1 SPD0 = 0 0: in a whole-stage deck (a
  10 ms supply ramp, CLK and CLKB starting 1 us after it, extracted hb_ota, hb_cmfb and hb_cbias
  with the schematic of the rest) and in hb_scref loaded by hb_cbias (a 1 us supply ramp with CLKB
  starting at 10 or 50 us, and a 1 ms ramp with CLKB starting 1 us after it; with CLKB starting at
  2 us, 1 us after the 1 us ramp, IREF landed within the limit). These cases were run outside the
  project's benches, and no bench of the project repeats them: every start-up bench starts CLKB
  with the supply ramp, its level following VDD through its buffer, so that XCK engages the
  start-up hold at power-on.
- Cause: with no bias clock nothing empties X. The start-up sequence runs through with X rising
  past VREF, the hold lets go, the loop shuts MR off with X high, and the keep-off XMDK holds DN
  low. Once CLKB starts, the arms empty X, and only XMU's nanoamp hold-up lifts DN to engage the
  hold again before the normal start-up sequence. A CLKB held and then resumed leaves the same
  state, so a restart after a hold first waits for the hold to engage again.
- Fix: none in the circuit. The README's pin table and start-up section and the datasheet's pin
  table and operating conditions require CLKB running from the start of the supply ramp, the
  condition under which the start-up rows are met. A stopped bias clock is the clock-stop
  detector's case, which comes with the power-down (pending power_down).

### Layouts of hb_ota, hb_cmfb and hb_cbias
- hb_ota: LVS left the tail's drain on its own net (a via2 missing on the TAIL strap); ring
  corners broke contact and metal 1 spacing where the generator put contacts on four sides (now
  two); metal 1 pads under minimum area and via1 enclosures at 0.23 um stripes (pads grown, metal
  run past each via). The input capacitance read 105.7 fF at ss_cold (extracted, bench ota_ac):
  long input lines crossed the D1/D2 wires; shorter, wider-spaced lines give 103.7 fF of 110.
- hb_cbias: Magic refused two identical generated cells at one spot (each device now generated
  apart and moved); VBN and VCMI shorted where two columns met in metal 2 across the channel (PMOS
  row offset 0.4 um); ring corners, metal 1 area, metal 2 and MIM spacing (capm.2b, capm.11).
- hb_cmfb: devices landed in the generator's own cell (all devices made before the top is
  loaded); MIM bottom plates need 1.2 um to each other and to other metal 3 (plates spread, two
  nets moved to metal 4).

## Benches and measurement

### settle: the held value read on P2's falling edge
- What: at tt, 20 MS/s, Vod at the end of the hold (P2's 95% fall) was 0.3996657 V and 1 ns
  earlier 0.3996208 V; the 45 uV was nearly all of the printed 0.0120%.
- Cause: the phase-2 switches start to move charge as P2 falls.
- Fix: both ends are read 1 ns before P2's fall. The same raw file gives 0.00081%. Test case
  settle_hold_kick (a 0.05% kick at the end of the hold) gives the exponential's own figure.

### Tail figures that rested on the integration
- What: the per-period tail current moved by 2.5% where the settle deck tightened reltol at 21 us,
  and the start-up band is 1%.
- Cause: not the reference's charge transfer alone (hb_scref with ideal phases: 9.8795 uA at
  reltol 2e-3, 9.8773 uA at 1e-5), but the clock edges: trapezoidal integration rings at each
  edge (the tail's source current swung 149-167 uA from point to point on a flat part of the
  period at reltol 2e-3), and the kicked nodes (the tail's drain, VBT, the arms of the reference
  behind hb_nov) are rectified by the weak-inversion devices. A run changed part-way also leaves
  the reference loop sliding to its new value for microseconds.
- Runs (the tail bench's 20 MS/s copy alone at tt, 20 us, first-cut netlists; mean over 19-20 us;
  start-up against each run's own final value): trapezoidal 2e-3 158.687 uA (12.05 us), 5e-4
  157.790, 1e-4 158.136; trapezoidal with damping (xmu 0.45, 0.3, 0.1) 157.25, 158.80, 156.02;
  gear 2e-3 157.924 (11.90 us), 1e-3 158.184 (11.95 us), 5e-4 158.162, 1e-4 158.141 (11.95 us);
  gear with chgtol 3e-15 at reltol 3e-3 158.142 (11.95 us) in 50,000 time points against 62,000
  for gear 1e-3. A looser chgtol is cheaper and wrong (1e-13: 157.60).
- Fix: settle, tail and vrefstep run gear, reltol 3e-3, chgtol 3e-15 throughout, with no change
  of tolerance before a tail figure is read (settle tightens only for its step cycles, after the
  tail window). make tolerance reruns settle and tail at tt with reltol 3e-4 and chgtol 1e-15.

### Windows that ended before the event
- What: settle's start-up window ended at 21 us, tail at 24 us, and vrefstep stepped Vref at
  20 us; at ss_cold these printed nothing.
- Cause: fixed windows set near the limit.
- Fix: each of the three decks waits, in its control block, until the reference's start-up has
  released and the tail current's means over three chunks of at least 0.5 us and five periods
  (later ten, below) lie within 0.1% of each other, and at most until 30 us (1.5 times the limit) plus the periods
  its figure needs; then it steps the input, ends the run, or steps Vref. A fixed 33 us window at
  gear 1e-3 took 12 minutes a settle run at 20 MS/s; settling like this, 4.8 minutes at tt.

### tail: a stop at a turning point of the tail's last approach
- What: with the clock-landed start-up and the degeneration at 3.8 Mohm, the tail bench at ss_cold
  printed no ratio: "the current still moves by -0.746% between the last two sets of 10 periods"
  (`signoff sim signoff/housebias.toml tail vrefstep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`).
- Cause: at 5 MS/s the tail overshoots by 21% after release, comes back to 44.74 uA at 13.2 us, 0.2%
  under its final value, and rises slowly from there; three chunks of 1 us about that turning point
  agreed within 0.1%, so the run ended at 15 us, while the measurement compares two sets of ten
  periods (2 us each) and allows 0.5%.
- Fix: in settle, settle_amp, tail, vrefstep and the loop deck's reference copy the chunks are at
  least ten periods (2 us at 5 MS/s), so that the three chunks span the measurement's two sets and
  more.

### loop: the extracted core's operating point
- What: with the extracted OTA, CMFB and bias, the loop bench failed its own check (Vocm 0.28 V,
  then 0.88 V, low).
- Cause: the Newton solve of the held stage did not converge from its default start, and the
  fallback transient stopped short of DC (1 GH inductors).
- Fix: a .nodeset of the outputs at VDD/2; Vocm - VCM 0.19 mV at tt. At the crossing ss, -40 C,
  1.62 V, res and cap low, 5 MS/s (make crossings) the solve fell back once more and stopped at
  Vocm 17 mV low; the bias lines, VCMFB and the summing nodes now start where the bench's
  transient copy of hb_cbias settled: 0.10 mV there, and the case is kept as the project's row
  phase_margin_ss_cold_low.


### settle: a settling error of 96% that was the measurement's
- What: the first settle run at tt, 20 MS/s printed error_pct = 96.3 while the output had
  settled to 0.4 V within 12 ns of the amplify phase's start.
- Cause: hbflow.measure placed the end of the amplify phase where P2 fell through 95% of its
  highest value; P2 overshoots to 1.91 V at its rising edge, so 95% of that lies above its
  settled 1.80 V and the "end" was found just after the phase began.
- Fix: the threshold is 95% of P2's settled high level (the median of its high samples):
  error_pct = 0.012 on the same raw file.

### settle: 92-97% settling error at 5 MS/s, again the measurement's
- What: the first whole signoff run printed error_pct = 96.0 at tt, 5 MS/s (92-97% at four of
  the five corners) while the held outputs sat at +-0.3996 V and had settled within the
  amplify phase (read from the run's settle.raw).
- Cause: the normal amplify phase's length is taken from the ten cycles before the first step;
  at 5 MS/s these lie before 21 us, where the deck still runs at reltol 2e-3 and P2 rings
  through 95% of its level just after each rise. The first 95% crossing after the rise was
  taken as the phase's end, so the length came out under a nanosecond.
- Fix: the phase ends at the last 95% crossing before P2's next rise. The same five raw files
  then give 0.005-0.022%; 20 MS/s figures unchanged (0.0120% at tt). A test case with a P2 that
  dips under 95% after its rise (make_cases, settle_p2_ring) fails on the old measurement and
  passes on the new.

### vrefstep: an overshoot read on a tail still starting up
- What: the first whole signoff run printed tail_overshoot = 5.19% and 1.14% at ss_cold, 5 and
  20 MS/s, and passed the row, with step_pct = 26.3% and 10.5% for a 5% Vref step.
- Cause: the bench steps Vref at 20 us, the start-up limit; at ss_cold the stage's start-up
  takes longer (row startup), so the "initial" tail was still rising and the figure was not
  the overshoot of a 5% step.
- Fix: the measurement refuses a tail step over twice the expected 5%, as it refuses one under
  half (R3). Test case vref_unsettled (a 26% tail step) fails on the old measurement and is
  refused by the new. Since the bench steps Vref only once the tail has settled, ss_cold reads
  0.41% at 20 MS/s and 8.49% at 5 MS/s (vrefstep, `signoff sim ... --corner ss_cold`).

### vrefstep: an overshoot read against a tail still moving
- What: with the degeneration at 3.8 Mohm the reference loop at ff_hot, 5 MS/s crosses over near
  45 kHz, and 8 us after the Vref step the tail had moved by 3.76% of its 5% step: the bench printed
  an overshoot of 8.71% against a "final" value that was still rising (`signoff sim
  signoff/housebias.toml tail vrefstep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`).
- Cause: the run went on for a fixed 8 us after the step, and the measurement took the mean of the
  last ten periods as final without asking whether it had settled.
- Fix: the deck goes on after the step until the tail's means over three chunks agree within 0.1%
  again (from 4 us to 30 us after the step), and the measurement refuses a record whose last two
  sets of ten periods differ by over 5% of the step (test case vref_slow). Rerun at 5 MS/s: ff_hot
  0.094% of a 5.02% step, ss_cold 0.51% of 4.82%, tt 0.064% of 4.96%.

### loop: beta read 0.347 instead of 0.45
- What: the loop bench printed beta = 0.347 at tt, 20 MS/s, where Cs = Cf = 0.5 pF and 0.1 pF of
  input capacitance give 0.45.
- Cause: beta was taken from the voltage-injection run, where the probe holds the OTA's output
  at 0.5 V against 0.4 mV on the network side; that swing reaches SP through the OTA's own
  capacitances and reads as extra input capacitance (about 0.44 pF).
- Fix: beta is taken from the current-injection run, where the OTA output and the network side
  are one node, as in the closed stage: 0.454.

### loop: no transient with the stage powered
- What: the reference transient of the loop bench stopped at its first time point ("timestep too
  small", node vbt) and the operating point alone failed in another try.
- Cause: the DC-only elements of the held stage (1 GH inductors in loops through behavioural
  sources) and the bootstrapped switches' uncharged boot capacitors gave the transient's start
  and the operating point no sound solution.
- Fix: the stage is unpowered during the reference transient and the reference copy unpowered
  after it; the four phase-2 switches' bootstrapped gates get DC-only elements at
  V(A) + 0.78 VDD, the level they reach in operation (hb_bsw).

### settle: 10 minutes and more for one run
- What: the first settle run (gear, reltol 1e-4 throughout, 1 ns step limit) needed 90 s for
  2 us of a 25 us record; a whole run had not finished after 14 minutes.
- Cause: about 350 devices evaluated at some 450 time points a clock period.
- Fix: trapezoidal integration with reltol 2e-3 through the start-up (the tail figures need
  0.5%), reltol 1e-4 and vntol 0.1 uV from a microsecond before the steps, and a step limit of a
  tenth of a period (a limit of T/10 took fewer points than none or T/50).
  The trapezoidal part was later replaced, since the tail figures rested on it (above).

### tail: over 20 minutes a corner
- What: the tail bench as the architecture first drew it, two copies of the top in one
  transient (20 MS/s and 5 MS/s), had not finished after 20 minutes at tt.
- Cause: one transient steps both copies together, so the 5 MS/s copy was solved at every time
  point that the 20 MS/s one needed.
- Fix: one copy run twice in one deck (20 MS/s, then alterparam and reset, 5 MS/s); a run keeps
  its mismatch sample across the two, so the ratio is one circuit's. 4.3 minutes at tt, ratio
  3.972 (`signoff sim ... tail --corner tt`).

### settle: over its cost budget of 0.6 of one run at tt, 20 MS/s
- What: CI must cost half its processor time, and one settle run at tt, 20 MS/s, at most 0.6 of
  its time before (265 s). Measured on copies of the deck that `signoff sim ... settle --corner tt
  --at fclk=20e6` writes (extracted core, the rest schematic), run side by side so that they share
  the machine's load: 207 s of analysis alone, 162 s of it the warm-up to 15.0 us and 46 s the 22
  step periods at reltol 1e-4. A tenfold tighter run (reltol 3e-4, charge tolerance 1e-15) gives
  the same itail_ua (158.09 against 158.10 uA) and startup_us (10.35 us).
- Cause: the warm-up is the start-up (the hold lets go at 3.8 us) and the reference loop's creep
  from 1.18 times the final tail back to it, about 2.5 us a time constant, until the means of three
  0.5 us chunks agree within 0.1%. Each period costs some 130 accepted and 45 rejected time points
  at 4.2 Newton iterations each, set by the clock edges of both phase generators, the twelve
  switches and the reference's arms.
- Attempt 1: device bypass (bypass=1) through the warm-up: 0.79 of the run's time, but itail_ua
  157.33 uA (-0.49%), startup_us 10.55 us and power_mw -1.5%; with bypass in the steps too (0.72),
  the settling error moved from 0.0018 to 0.0027%. Not kept.
- Attempt 2: reltol 1e-2 through the warm-up: 0.63 of the time (half the Newton iterations), but
  itail_ua 157.85 uA (-0.16%) and startup_us 11.35 us; at 6e-3, 157.85 uA and 10.50 us. Not kept.
- Attempt 3: reltol 1e-2 until the start-up hold lets go, the bench's own after it: 0.81 of the
  time, itail_ua 158.12 uA, but startup_us 10.20 us, release_ratio 1.003 (1.008) and
  startup_peak_ratio 1.177 (1.181), since the landing is integrated more coarsely. Not kept in
  settle, which prints those figures; kept in tail, vrefstep and settle_amp, which read nothing
  before the hold lets go (tt: ratio 3.9731 against 3.9730, overshoot_pct 0.352 against 0.353,
  error_max_pct 0.00160 against 0.00161; 0.88, 0.90 and 0.94 of their times).
- Attempt 4: CLK held high through the warm-up: 0.82 of the warm-up's time (0.52 with bypass),
  but startup_us must be taken with both clocks running. CLK held low from power-on leaves the
  OTA's summing nodes unreset at 0 V and the tail at 0.16 uA at 6 us.
- Attempt 5 (kept): the mismatch samples, which the rows read for their settling error and
  offset alone, integrated at reltol 1e-2 until the start-up hold lets go, the corners' runs
  unchanged; the deck reads the kit's mismatch switch. Two samples at tt, 20 MS/s, side by side
  with two more runs: 234 and 243 s against 267 and 278 s (the typical run 246 against 255 s),
  error_pct 0.0021496 and 0.0017289% against 0.0021508 and 0.0017299%, offset_mv -1.3099 and
  -1.8391 against -1.3099 and -1.8391, itail_ua 157.47 and 157.36 against 157.46 and 157.35.
- Attempt 6 (kept): bench settle_amp folded into vrefstep, whose warm-up then serves the seven
  amplitude steps at 20 and 10 MS/s ahead of the Vref step, with CLK and CLKB through their own
  buffers as in settle. At tt, 20 MS/s, side by side with other runs: 502 s against 285 s of
  vrefstep and 363 s of settle_amp, overshoot_pct 0.329 against 0.334 and step_pct 4.853 against
  4.732 (the tail has settled for 6 us longer before the step), error_max_pct 0.001597 against
  0.001610. At ss_cold, 20 MS/s: overshoot_pct 0.271 and error_max_pct 0.002780 (0.287 and
  0.002778 in the last sign-off run). At ff_hot, 5 MS/s, where the deck has no amplitude steps
  (115 s): overshoot_pct 0.522 against 0.076 from the former deck on the same design, since the
  warm-up's three 2 us chunks agreed at 17.0 us instead of 23.2 us, on the tail's last slow
  approach 0.12% under the current that the former run stepped from; both lie far under the
  limit of 20%.
- Attempt 7 (scref_loop, not kept): its transient ended once IREF's means over three chunks of
  0.5 us and ten periods agreed within 0.01%, instead of at 32 us. At tt, 20 MS/s, 133 s against
  222 s, but iref_ua 9.9276 against 9.9262 uA and settle_us 15.55 against 15.85 us (its 0.1% band
  is read against a final value known to about 0.02%), and doc/crossings.md would then hold the
  figures of another bench until `make crossings` ran again.
- Outcome: the deck's numerics give no cut that keeps its figures, and the run stays over its
  budget. What remains is the creep itself, a property of the reference's start-up; three attempts
  on it are recorded under hb_scref (slow creep after the start-up hold lets go), none kept.

### CI: over the 120 minutes of a landing
- What: `.ci/run` on a clean clone of ede4f8d took 136.7 minutes here (2026-12-26 17:23 UTC), and
  the landing run of that commit was stopped at 7200 s inside the sign-off run. The same benches and
  circuits had taken 84.0 and 108.6 minutes here earlier that day (567 and 748 processor minutes).
- Cause: the processor time of the simulations, in part work that no figure needed. Measured on
  copies of the decks that `signoff sim` writes, at tt and 20 MS/s, side by side on the same load:
  - scref_loop solved its static AC copy (xac) at every time point of the start-up transient: the
    transient alone took 169 s of processor time against 290 s with the copy, with the same figures
    to ten digits (iref_ua 9.926195047).
  - settle's 30 mismatch samples each waited through a whole start-up and the reference's creep,
    until 15.5 us, though their rows read only the settling error and the offset.
  - the loop deck's reference copy waited for IREF's chunk means to agree within 0.1%; the mean of
    its last chunk then still sits 0.17% over the value that the creep approaches.
- Fixes kept:
  - Bench scref_ac holds the AC copy (rows ref_phase_margin, filter_loss, filter_loss_10M and
    filter_tau, with the same figures: 36.483 dB and 70.065 deg at ss_hot, 5 MS/s), and the fault on
    the 10 MS/s filter capacitor is caught there (filter_loss_10M 30.66 dB at ss_hot) in seconds.
  - settle's mismatch samples at 20 MS/s start from hb_scref's running state at tt, 480 periods from
    power-on (benches/settle_warm.ic, make warm-state), with the supplies already up, are integrated
    at reltol 1e-2 until their steps, and wait for the same 0.1% agreement. Two samples: error_pct
    0.0020165 and 0.0017661 against 0.0021496 and 0.0017289, offset_mv -1.3100 and -1.8400 against
    -1.3099 and -1.8391, their chunks agreeing at 10.0 and 11.0 us. In the corners' runs the same
    .ic lines hold those nodes at 0 V with the supplies, and the figures move in their fifth digit
    at tt, 20 MS/s: error_pct 0.00175554 against 0.00175563, release_ratio 1.0194 against 1.01932,
    startup_us 11.05 and itail_ua 158.15 unchanged.
  - vrefstep steps through its seven amplitudes once the tail's chunk means agree within 1%, still
    loosely integrated, and waits for 0.1% after them, before the Vref step: 11.0 against 12.6
    minutes of processor time at tt, 20 MS/s, overshoot_pct 0.333 against 0.329 and error_max_pct
    0.00171 against 0.00160.
  - The loop deck's reference copy stops once its chunk means lie within 1% and two successive
    limits of their geometric approach agree within 0.05%, and IREF is that limit: 33042 against
    47516 time points at tt, 20 MS/s; pm_deg 83.611 against 83.609, ugf_mhz 101.48 against 101.64,
    dc_gain_db and noise_in_uvrms within 0.01%. At 5 MS/s the chunks (2 us) reach 0.1% first at most
    corners.
- Not kept: scref_loop's transient ending once IREF's means over three chunks agreed within 0.01%
  (attempt 7 above). At tt, 20 MS/s, 1 us and 10 ns ramps it kept startup_us (11.2, and 11.34
  against 11.39, one period) and release_ratio and peak_ratio within 0.02%. But in the CI run of
  8b133e8 (2026-12-26 22:54 UTC) it ended both ff_cold, 20 MS/s runs at 12.5 us, where three 0.5 us
  means agreed within 0.01% while IREF still lay about 1.2% from the value that the run to 32 us
  reads: release_ratio 1.178 against 1.164 in the CI run of 8631b05 (2026-12-26 15:29 UTC), which ran to the end, iref_ua 8.7662 and 8.7617 for
  the two ramps. The record's cut before the transient's last point, whose interpolated value read
  zero, went with it.
- Not kept either: scref_loop with its step limit at a tenth of a period (tper/50 now) or with gear
  integration at the stage benches' tolerances moved iref_ua by 0.02% and 0.16% for 9% and 22% less
  time. A 1% wait for the mismatch samples from a supply ramp cost 0.75 of their time but stepped on
  a tail 1.4% over its final value (error_pct 0.0019760 and 0.0017945); from the running state, a 1%
  wait ended one sample at 2 us on a tail 7.6% high (itail_ua 169.4).
- Outcome: the CI run of 8b133e8 took 102.0 minutes (692 processor minutes) with this machine slow
  (a settle run at tt, 20 MS/s took 591 s in it, about 2.7 times its 221 s alone), against 136.7 for
  ede4f8d. The run of 4e535c6, without the early end, took 116.7 minutes here, and the landing run of
  the same benches was stopped at 7200 s (next note).

### CI: the landing stopped at 120 minutes in the faults check
- What: `.ci/run` on a clean clone of 4e535c6 took 116.7 minutes here (2026-12-27 00:39 UTC; spec
  98.9 and faults 16.5 minutes, SIGNOFF PASS). The landing run of a4dd5be, with the same benches,
  passed the spec check and was stopped at 7200 s inside the faults check.
- Cause: measured alone at tt, 20 MS/s (`signoff sim ... --corner tt --at fclk=20e6`, 2026-12-27,
  times of markers in copies of the decks):
  - settle: 653 s, 537 of them the warm-up to 15.5 us and 116 the 22 step periods at reltol 1e-4.
  - vrefstep: 869 s; 125 s to the 1% wait at 10.9 us, loosely integrated, 430 s the seven amplitude
    steps (77 periods at 1e-4), 52 s the 0.1% wait after them and 259 s after the Vref step, to
    25.0 us.
  - tail: 700 s; 375 s at 20 MS/s (settled at 15.4 us), 198 s at 10 MS/s and 126 s at 5 MS/s.
  - loop: 207 s, 158 of them the reference copy's transient to 10.9 us.
  - faults: the planted arm_quarter fault's model run at tt (speed-change, settle and loop decks, two
    at a time) took 867 s of the check's 987 s, after the spec check.
  Each warm-up is the start-up and the reference loop's creep after its hold lets go, though tail,
  vrefstep, the loop deck and settle's mismatch samples read no start-up figure.
- Fix 1 (kept): hb_scref's running states. `make warm-state` runs the settle deck's circuit and the
  loop deck's reference copy from power-on for 24 us at every corner and clock (30 runs), and the
  generated benches/warm_state.spice files each node of hb_scref under a key of clock, supply and
  temperature band. tail, vrefstep and the loop deck's copy start from the state of their run, found
  from vdd, the clock and the control block's $temp; settle's mismatch samples and the model's settle
  deck at tt from the typical one, as the samples did before. A run whose key has no state starts from
  the supply ramp as before, and every run still waits for the same 0.1% agreement. Same runs, warm
  against the runs from a supply ramp:
  - tail at tt: 320 s beside nine other runs, against 700 s beside three; ratio 3.9669 against 3.9737,
    itail20_ua 157.93 against 158.18 (the 0.1% wait from the ramp ends on the creep 0.15% high),
    itail5_ua 39.811 against 39.808. At ss_cold: 381 s against 963 s in the CI run of 4e535c6, ratio
    3.9440 against 3.9473.
  - loop at ss_cold, 20 MS/s: the copy's transient 1.5 us against 15.1 us, itail_ua 178.33 against
    178.19, pm_deg 84.27196 against 84.27192; at tt, 5 MS/s: 6 us against 19 us, itail_ua 39.859
    against 39.853, pm_deg 84.48588 against 84.48596.
  - vrefstep at tt, 20 MS/s: the amplitude steps from 2.6 us instead of 10.9 us, and 16.6 us of
    transient against 25.0 us; overshoot_pct 0.32601 against 0.33343, error_max_pct 0.0017062
    against 0.0017089. At tt, 5 MS/s: the step at 12.2 us against 19.2 us; overshoot_pct 0.0402
    against 0.1495 and step_pct 4.967 against 4.994, since the tail now approaches its value from
    below: the OTA's side of the stage (the CMFB corrects a fifth of its error a period) starts from
    its operating point, and takes some 5 us at 5 MS/s.
  - the model at tt, 20 MS/s: t_settle_error_pct 5.826 against 6.147, sfdr_db 102.45 against
    103.21, itail_ua 158.38 against 158.32.
- Not kept: each of settle's 30 samples from its own state, run for 16 us from the typical state at
  the samples' reltol of 1e-2 and filed under its seed (a run keeps its mismatch across a reset).
  Samples 1 and 2 agreed at 2.5 us against 10.0 and 11.0 us, with error_pct 0.0020040 and 0.0017400
  against 0.0020165 and 0.0017661, and the samples took 190-210 s each in the CI run of a7a58f6
  against about 300 s. But in that run sample 17's operating point failed gmin and source stepping
  and took ngspice's transient fallback: its tail ran at 1 mA for 6 us, the start-up hold engaged
  again at 14 us, and the run stepped at 29 us on a tail still falling through 128 uA (error_pct
  0.00119, itail_ua 128.9). The row passed on that figure. From the typical state no sample needed
  the fallback in the CI run of 4e535c6.
- Outcome: `.ci/run` on a clean clone of e1b0124 took 86.4 minutes here (2026-12-27 07:34 UTC, spec
  75.0 and faults 9.9 minutes, 597 processor minutes, SIGNOFF PASS on all four configurations),
  against 116.7 for 4e535c6; that of a7a58f6, with each sample's own state, 83.9. Row ci_time stays
  pending.
- Fix 2 (kept): row settle_amplitude_10M, a stretch row, is printed at tt alone (vrefstep with steps
  = 1); the other corners' runs at 10 MS/s step only Vref. The amplitude steps at 10 MS/s cost 77
  periods of 100 ns at reltol 1e-4 a run.
- Fix 3 (kept): the model bench runs its decks all at once, and where the loop deck's figures
  already lie outside the fit's windows (hbflow.fit on them with the typical parameter file for the
  rest) it stops the other decks and prints that count for row model_fit, with no model figure. The
  planted arm_quarter fault is caught so after the loop deck alone.

### loop: the transfer sweep past the output's clipping
- What: the loop deck took 137 s alone at tt, 20 MS/s, 84 s of it the reference copy's transient
  and 52 s the two DC sweeps of the loaded OTA's transfer (4 uV steps to +-1 mV); it runs twelve
  times in the signoff run and five more times in the model bench.
- Cause: past the output's clipping, from about 0.4 mV of input, most points needed gmin stepping:
  19 of each half's 24 s. Raising itl2 to 400 did not help, nor did a smaller gmin.
- Fix: 4 uV steps to +-0.4 mV (within 0.65 V of output at every corner but ss_hot, where the model
  reads its table to 0.65 V from the coarser points), then 20 uV steps to +-1 mV; and the copy's
  transient at reltol 1e-2 until its start-up hold lets go. At tt, 20 MS/s, two runs side by side:
  102 s, with pm_deg 83.61 (83.61 before), beta 0.44581 (0.44581) and itail_ua 158.54 (158.58).
  The model bench at ss_hot, 20 MS/s: sfdr_db 99.28 (99.23), fit_outside 0.

### faults: a planted fault whose patch no longer applied
- What: in the CI run of 2026-12-25 23:17 UTC the spec check passed 36 of 36, and the faults check
  ended in error: patch hb_scref_cf3_left_out did not apply (1 of 1 hunk failed).
- Cause: the patch was written against the filter's second sizing and not written again after the
  third (RF 0.32 Mohm; CF1, CF3 and CF2 at 15.3, 23.9 and 33.8 um), so its context lines no longer
  matched the file.
- Fix: the patch written again from the final file; tests/test_faults.py applies every planted
  patch to a copy of the files it names, without fuzz, and checks its opening statement.

## Model

### model: a refused fit was no catch of the planted reference fault
- What: in the CI run of 2026-12-25 02:32 UTC, the faults check failed on hb_scref_arm_quarter
  ("no item of spec:model_agreement went from pass to fail"): the fit refused the block (ugf_hz
  54.6 MHz under 60 MHz, itail_fit_a 77.8 uA under 104 uA), the model bench exited with an error,
  and signoff counts a run that gives no value as a crash, not as a failing row.
- Cause: the fault was aimed at model_agreement, which a refused fit leaves without a value.
- Fix: the fit prints the count of parameters outside their windows (fit_outside); the model
  bench prints it and stops with no model figure when it is not zero, and the project row
  model_fit (at most 0, every corner) judges it. The fault now names model_fit.

### loop: the OTA's transfer read as noise
- What: the first transfer sweep of the loop deck (the model bench at tt) held the stage's DC loop
  closed and forced the output apart; it read Vid 4.6e-5 V at Vout = 0.02 V and 7.8e-6 V at
  0.03 V, so the fit found a gain of the wrong sign and stopped.
- Cause: Vid is microvolts between two nodes near 0.9 V, solved to the transient's tolerances
  (reltol 1e-3). Tightened to reltol 1e-6 the sweep stopped part-way under signoff's ngspice
  settings (ngbehavior=hsa); with gmin 1e-10 S it finished, but 46 of 122 points at tt held Vid
  of 0.2-0.3 V, another DC solution of the held stage found by gmin and source stepping, and the
  model printed SFDR 12.5 dB and a settling time of 523 ns against 9.5 ns on the transistors. At
  ff_hot the sweep still stopped.
- Fix: the sweep opens the differential DC loop and drives the OTA's input itself, from 0 V to
  +-1 mV in 4 uV steps, so Vid is the source's own value and only the output, tenths of a volt,
  is solved. At the transient's tolerances it reads Vid within 0.25% of the same sweep at reltol
  1e-5 and vntol 1e-9 at tt (0.4 V: 1.2766e-4 against 1.2772e-4 V), which needed gmin stepping
  at every point and took four times as long. The model bench keeps the points
  inside +-0.65 V, where the output has not clipped, and stops unless they rise with Vid, reach
  +-0.4 V and leave no gap over 0.05 V.

### model: the block runs at 1.8 V and 20 MS/s at every corner
- What: the model bench's transistor decks ran at 1.8 V and 20 MS/s whatever the corner or clock
  asked: the loop deck at ss and ff read the wrong supply, and a run at 10 MS/s would have stayed
  at 20 MS/s.
- Cause: the bench wrote the corner's `.param vdd` and `fclk` ahead of the deck's body, whose own
  `.param vdd=1.8 fclk=20e6` came later; ngspice keeps the last definition.
- Fix: the corner's values are repeated before `.end`, as signoff does in its own decks, and a
  test runs ngspice on a probe deck to show it. At ss_hot, 20 MS/s, ugf 82.13 became 81.71 MHz.

### model: a lag from 10 to 20 MS/s read only by rounding
- What: the lag test refused changes under half the final current, and a change from 10 to 20 MS/s
  is exactly half of it.
- Fix: hbflow.measure.lag_time asks for the settled currents to stand in the clocks' ratio within
  10% instead.

## Mode logic

### hb_ctrl: the two request bits may leave the synchroniser one edge apart
- What: a variant of hb_ctrl that moved the speed code on the first synchronised change failed
  the ctrl bench on a change of both bits made while the count ran ("speed moved to 00 with 10
  requested").
- Cause: each bit has its own two flops, so a change of both bits can resolve one CLKB edge apart.
- Fix: the speed code moves only on a code seen on two edges in a row (one more flop pair). The
  design carried it from the start; the bench keeps the case.
