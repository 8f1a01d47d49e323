* hb_cbias: cascode bias generator of Housebias (the architecture, section Blocks).
* Every bias comes from IREF (10 uA at 20 MS/s, 2.5 uA at 5 MS/s, sourced by a PMOS in
* hb_scref), so every current scales with Fclk. Replicas run at the OTA's current densities.
* Ports:
*   IREF  reference current in, taken by the cascoded diode XB1/XB2 (node at ~0.65 V, tt)
*   VBT   tail gate (= IREF node through XRF, no DC current): the tail (16 units) copies XB1 at
*         the same Vds, so Itail = 16*IREF
*   VBN   NMOS cascode gate: input pair Vds = D4 - X ~ 0.25 V (tt), >= 0.13 V everywhere
*   VBP   PMOS cascode gate: load Vsd 0.36 V (tt), 0.29-0.40 V at 20 MS/s, 0.15-0.22 V at 5 MS/s
*         (the loads' Vdsat halves there too; Vds - Vdsat >= 67 mV everywhere, bench ota)
*   VBPL  nominal load gate, the CMFB's reference: the gate of the load in a replica of the OTA
*         half circuit at 1/8 scale (load diode-connected through its cascode), so the OTA output
*         CM sits at VCM when VCMFB = VBPL (within 1.3 mV over the corners, bench ota)
*   VCMI  OTA input common mode = X + Vgs(pair replica): the OTA tail's Vds is X (~0.16 V tt,
*         0.13-0.18 V over corners and speeds); MIM decoupling for the summing-node resets
*   VDD, VSS
* Budget (the architecture, sections Blocks and Budgets): <= 4*IREF from VDD (40 uA at
* 20 MS/s); here 3.5*IREF nominal (replica 1, VCMI 1, X cell 1/2, VBP 1/2, VBN 1/2), measured
* 34 uA at tt, 20 MS/s.
* OTA units (hb_ota): pair 48/0.25, NMOS cascode 48/0.5, PMOS cascode 80/0.5, load 80/1,
* tail 160/0.5 (16 x 10/0.5); a half circuit carries 8*IREF, so a replica at IREF is 1/8 scale.
* Why a dVth cell for X: the tail and pair work in weak/moderate inversion, so their Vdsat hardly
* moves with the 4:1 current step between speeds; a square-root (self-cascode) generator for the
* tail's Vds moved 2.9x between ss_cold 5 MS/s and ss_hot 20 MS/s and left no room for the NMOS
* cascode at ss_hot. The PMOS loads are in strong inversion, so their self-cascode generator
* (XP1/XP2) scales as they do.
.subckt hb_cbias IREF VBT VBN VBP VBPL VCMI VDD VSS
* --- IREF in: cascoded diode, the tail unit at the OTA tail's own Vds (TB = VCMI - Vgs(pair))
XB1 TB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit (1/16 of XM9): takes IREF, gate is the tail bias
XB2 IREF VCMI TB VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair replica (1/8 of XM1 at IREF): holds XB1's Vds at the tail's
XRF IREF VBT VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ ~19 kOhm, no DC current: joins the IREF node to the tail-gate line, RC filter with the tail gate
* --- VBP: self-cascode PMOS (triode XP1 under the cascode replica XP2), IREF/2 sunk by a tail unit
XS1 VBP VBT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half tail unit: IREF/2 sink
XP1 PB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.82 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode: its Vsd is the OTA loads' Vsd (0.36 V tt, 0.29 V ss_cold at 20 MS/s; 0.15 V ss_cold at 5 MS/s)
XP2 VBP VBP PB PB sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ PMOS cascode replica at density (1/16 of XM5), body = source as in the OTA
* --- X: the OTA tail's Vds (0.16 V tt), a dVth cell: lvt diode XL1 over svt XV1 with tied gates, so
*     X = Vgs(svt) - Vgs(lvt), nearly flat over corners and over the 4:1 current step (5 / 20 MS/s);
*     XV1 also sinks the VCMI and VBN branches, so X is a low-impedance node (flipped follower)
XP7 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.82 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ = XP1: composite copy, IREF/2
XP8 G VBP PG PG sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ = XP2
XL1 G G X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt diode, IREF/2: its Vth is ~0.1 V below the svt one
XV1 X G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ svt, 2*IREF (cell + VCMI + VBN branches): X = dVth + density term
* --- VCMI = X + Vgs(pair replica at density): the OTA's tail Vds is X
XP3 PC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.82 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x XP1: composite copy, IREF
XP4 VCMI VBP PC PC sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2x XP2
XK3 VCMI VCMI X VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair replica diode at density (1/8 of XM1 at IREF)
XC1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ~1.9 pF: holds VCMI against the reset of the 2 x 1 pF summing-node plates
* --- VBN: self-cascode NMOS (cascode replica diode over triode XT4), IREF/2
XP5 PN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.82 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ = XP1: composite copy, IREF/2
XP6 VBN VBP PN PN sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ = XP2
XN4 VBN VBN D4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS cascode replica at density (1/16 of XM3): VBN = D4 + Vgs(cascode)
XT4 D4 VBN X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode from X: D4 - X is the pair Vds (0.25 V tt 20 MS/s; 0.13 V ff_cold / ss_cold 5 MS/s)
* --- VBPL: replica of the OTA half circuit at 1/8 scale, load diode-connected through its cascode
XQ7 PR VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load replica (1/8 of XM7)
XQ5 VBPL VBP PR PR sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS cascode replica (1/8 of XM5): load Vsd as in the OTA
XQ2 VBPL VCMI TR VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair replica (1/8 of XM1): holds XQ1 at the tail's Vds
XQ1 TR VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit: IREF = half tail / 8
.ends hb_cbias
