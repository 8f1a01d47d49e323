* hb_scref: switched-capacitor current reference of Housebias (leaf cell).
* IREF = C1*Fclk*V(X) with V(X) regulated to VREF: 10 uA at 20 MS/s, 2.5 uA at 5 MS/s (C1 = 1 pF, VREF = 0.5 V).
* Ports: VREF 0.50 V (a gate only); PB1/PB2 non-overlapping phases of the ungated bias clock CLKB (PB1B/PB2B,
*  their complements, are not used by this schematic); SPD = VDD at 20 MS/s, 0 at 5 MS/s (retunes the filter and
*  the start-up drive only); IREF = drain of MO, sourced into hb_cbias's diode (0.6-0.8 V); VDD, VSS.
* Plan: the architecture, section Blocks (hb_scref) as revised by findings R1 and R6 of the design review.
*  Two arms of C1/2 charge to X and empty to VSS on opposite phases; C2 = 2 pF at X (X pole 0.32/1.3 MHz).
*  MR (weak inversion) feeds X; a two-stage Miller error amplifier (PMOS input, VREF at its input) drives VG;
*  VG -> RF -> VGF (capacitors to VDD) -> MO. Loop fc ~ GBW*(gm/ID)_MR*V(X): 90-96 kHz at tt, both speeds.
*  MO is 9 of MR's 10 fingers: V(X) is a sawtooth 0.8..1.0 of its value at switch-off (C2 against C1/2), so its
*  mean (what the amplifier regulates) is 0.9 of the voltage the arms carry away; 9/10 puts IREF on C1*Fclk*VREF.
* Budget (the architecture, section Blocks): <= 25 uA at 20 MS/s; simulated at tt: MR 11.0, MO 9.9, amplifier,
*  its bias and the start-up 2.7 uA (23.6 uA in all). Tail ripple <= 1% p-p, ratio 20M/5M = 4 +-5% (aim +-2%),
*  start-up to 1% in <= 20 us from a 1 us supply ramp, overshoot <= 20% of a 5% VREF step.
* Error amplifier (answers the review case "start-up budget ignores error-amplifier slewing"):
*  the first stage is a PMOS pair with split tails (2 x 0.54 uA) and RDEG = 2.3 MOhm between the sources, so
*  gm_eff ~ 2/RDEG sets GBW (~11 kHz with Cc = 10 pF) and the stage stays linear over +-Itail*RDEG = +-1.2 V.
*  An undegenerated weak-inversion pair at the same GBW has Iss/gm1 ~ 70 mV and slews VG at ~7-10 mV/us.
*  VG slew-rate requirement: dVG/dt >= 2*pi*GBW*|X - VREF| for |X - VREF| <= 1 V, i.e. >= 30 mV/us with X
*  0.5 V from VREF, and Iss/Cc = 107 mV/us at full error; never below 25 mV/us at any corner for a 0.5 V error.
*  With it the amplifier moves VG by the <= 85 mV that the start-up leaves (3x current, gm/ID 13) in <= 3.5 us.
* Start-up rule (release condition):
*  held from power-on (CK lifts DN) until X is within n*Ut*ln4 (40-55 mV) of VREF, as the start-up pair MA/MB
*  decides (I(MB) > I(MA)/4 + 0.05 Is). While held: VG is set by a proportional start-up loop (MA's current,
*  x1.5, x6 at SPD = 1, sinks from the replica diode P = one MR finger; MR <= 2.7x its final current, nominal),
*  the second stage is off, O1 sits at N1 (at ss_cold still 70 mV low at release), RF is shorted and CF2 charged so the filter starts
*  at VG. After release only MU's ~2.5 nA flows; the start-up re-engages if X falls below 0.06-0.34 V
*  (ff_hot..ss_cold; the X sawtooth minimum is 0.45 V). The bias loop has its own power-on kick (CK2/MK).
* Start-up budget at both speeds (limit 20 us to 1% of the current, from a 1 us supply ramp): ramp 1 us;
*  bias kick and beta multiplier 1-3 us; preset, VG slewed by the preset sink (1.5 I(MA) at SPD = 0, 6 I(MA) at
*  SPD = 1) until X is within 40-55 mV of VREF; then the amplifier, linear (no slewing), loop fc ~90 kHz, and
*  the filter. Bench scref_loop at tt (signoff sim, schematic): 12.2 us at 5 MS/s, 11.9 us at 20 MS/s. At
*  ss_cold, 21.2 and 21.35 us: the preset's slow slew at SPD = 0 and O1 dragged by Cc while held; open, in the
*  pending list as row ref_startup, with the three attempts in the project's failure notes.
* SPD also scales the preset sink (XMPS2/XMPD2). The specification has SPD retune only the filter: this is
*  open in the pending list until a start-up drive that serves both speeds without SPD is built.
.subckt hb_scref VREF PB1 PB1B PB2 PB2B SPD IREF VDD VSS
* --- switched-capacitor branch: two arms of C1/2, opposite phases, C2 at X
XMS1A X PB1 A1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ arm 1 to X in PB1; W=3: Ron*C1/2 well under 3 ns at ss_cold, less speed-dependent sawtooth (ratio)
XMS1B A1 PB2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ arm 1 emptied to VSS in PB2
XMS2A X PB2 A2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ arm 2 to X in PB2
XMS2B A2 PB1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ arm 2 emptied to VSS in PB1
XC1A A1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ C1/2 = 0.5 pF, arm 1
XC1B A2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ C1/2 = 0.5 pF, arm 2
XC2 X VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ C2 = 2 pF: X pole C1*Fclk/(2pi*2.5 pF) = 0.32/1.3 MHz, ripple 20% p-p
XMR X VG VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=10 ad=12.8 as=12.8 pd=91.48 ps=91.48 $ 10 fingers of 8/2: gm/ID 15 at 11 uA, 17 at 2.75 uA (tt), 13-22 over corners; L=2 for CLM match with MO
* --- output: RC low-pass (capacitors to VDD) and MO
XRF VG VGF VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ filter R 0.30 MOhm
XCF1 VGF VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF; with MO's gate ~1.2 pF: tau 0.36 us at SPD=1 (>= 36 dB at 40 MHz)
XMPS VGF SPD VGB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SPD=0 adds CF2 to VGF (tau 1.45 us)
XMKP VG SPD VGB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SPD=1: CF2 kept at VG (= VGF at DC) through 0.3-1 MOhm, outside the filter path
XCF2 VGB VDD sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4 $ 3.6 pF added at SPD=0: tau 1.45 us (>= 36 dB at 10 MHz)
XMO IREF VGF VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=2 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 9 of MR's 10 fingers: IREF = 0.9 I(MR) = C1*Fclk*VREF (see header)
* --- error amplifier bias: weak-inversion beta multiplier, I = n*Ut*ln(8)/RB
XMB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit NMOS diode
XMB2 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.61 as=2.61 pd=20.9 ps=20.9 $ 8 units: ln(8)*n*Ut across RB
XRB NR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=289 $ Ib = 0.27 uA at tt (0.65x..1.56x over corners: PTAT over poly R)
XMB3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit PMOS diode
XMB4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit PMOS mirror
* --- first stage: PMOS pair, split tails, degeneration RDEG between sources
XMT1 SA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ tail A, 2 Ib
XMT2 SB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ tail B, 2 Ib
XRDEG SA SB VSS sky130_fd_pr__res_high_po w=0.35 l=2340 $ 2.3 MOhm: gm_eff ~ 2/RDEG sets GBW ~11 kHz; linear over +-1.2 V, so VG does not slew
XM1 N1 VREF SA SA sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.74 ps=51.74 $ pair, VREF side; wide and short: Vsg 0.94 V at ss_cold leaves the tail 0.18 V; body on source
XM2 O1 X SB SB sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.74 ps=51.74 $ pair, X side
XM3 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ mirror load diode
XM4 O1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ mirror load out
* --- second stage and Miller compensation
XM6 VG O1 S6 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.45 as=1.45 pd=11.74 ps=11.74 $ 2x M4: 1 uA at M4 current density, no systematic offset
XM7 VG VBP S7 VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.74 ps=21.74 $ 4 tail units: 1 uA
XMS6 S6 DB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second stage off while held (VG set by the start-up alone); ~1 mV drop when on
XMS7 S7 D VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second stage off while held
XCC O1 NC sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ Cc = 10 pF: GBW = gm_eff/(2pi*Cc) ~ 11 kHz; second pole gm6/C(VG) > 2 MHz
XRZ NC VG VSS sky130_fd_pr__res_high_po w=0.35 l=38 $ nulling R ~ 1/gm6 (35 kOhm): no right-half-plane zero near fc
* --- start-up. Hold (D high) from power-on (CK lifts DN) until the start-up pair says X is near VREF;
* while held: VG is set by a fast proportional loop (pair MA/MB -> sink on replica diode P), the filter
* and CF2 follow VG, O1 sits at N1 (no wind-up). After release MDK keeps DN low while X > 0.06-0.34 V.
XCK VDD DN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ supply ramp lifts DN: start-up engaged from power-on
XMU DN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 2.5 nA hold-up of DN: the only static start-up current
XMRL1 DN R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release: R high once X is within ~40 mV of VREF
XMDK DN X DK VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=13 as=13 pd=92.9 ps=92.9 $ keep-off: holds DN low while X > 0.06-0.34 V (below the X sawtooth minimum 0.45 V)
XMDK2 DK DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keep-off path only after release
XMI1N DB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter 1
XMI1P DB DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter 1
XMI2N D DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter 2: D full swing
XMI2P D DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter 2
XCK2 VDD KB sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ supply ramp lifts KB: bias kick at power-on
XMKD KB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias running: KB pulled to VSS, kick off, no static current
XMK VBP KB VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the bias loop while KB is high
XMO1 O1 D N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds O1 at N1 while D is high: M6 = M7, no wind-up
XMSW VG D P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ connects VG to the preset P while D is high
XMRS VG D VGF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts RF while D is high: the filter starts at VG, not at VDD
XMCS VG D VGB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges CF2 to VG while D is high (both speeds)
XMST ST TG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ start-up pair tail Is = 2 Ib
XMTS TG D VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail gate to VBP while held
XMTU TG D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail gate to VDD (off) after release
XMA NA X ST ST sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ start-up pair, X side
XMB R VREF ST ST sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ start-up pair, VREF side, drives R
XMNA NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ X-side current diode
XMNC R NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ R high once I(MB) > I(MA)/4, i.e. X > VREF - n*Ut*ln4
XMRL R DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ R low after release
XMRK R VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ R sink ~0.05 Is: no release while the pair currents are still tiny
XMREP P P VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one MR finger: MR current = 10x the P sink
XMPE P D Q VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P sink on while D is high
XMPD1 Q NA VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ P sink = 1.5 I(MA): MR up to 2.7x final at SPD=0
XMPS2 Q SPD Q2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SPD adds 3x
XMPD2 Q2 NA VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=2 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ extra P sink at SPD=1
.ends hb_scref
