* hb_cbias: cascode bias generator, every OTA bias from IREF

* Replicas run at the OTA's current densities, so every bias scales with the clock. The OTA's
* units are the pair 48/0.25, NMOS cascode 48/0.75, PMOS cascode 80/0.5, load 80/1 and tail
* 16 x 10/0.5; a half circuit carries 8 IREF. The tail's Vds, X, comes from an lvt/svt pair with
* tied gates: a threshold difference hardly moves over corners or the 4:1 current step, where a
* square-root generator left the NMOS cascode no room at ss_hot.
.subckt hb_cbias IREF VBT VBN VBP VBPL VCMI VDD VSS
* IREF in
XB1 TB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit (1/16 of XM9): takes IREF, gate is the tail bias
XB2 IREF VCMI TB VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair replica (1/8 of XM1 at IREF): holds XB1's Vds at the tail's
XRF IREF VBT VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kohm, no DC current: filters the tail-gate line

* PMOS cascode bias
XS1 VBP VBT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half tail unit: IREF/2 sink
XP1 PB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.82 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode: its Vsd is the loads' Vsd, L = 0.82 keeps 67 mV of load margin at ss_cold, 5 MS/s
XP2 VBP VBP PB PB sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ PMOS cascode replica at density (1/16 of XM5), body = source as in the OTA

* tail Vds cell
XP7 PG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.82 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ = XP1: composite copy, IREF/2
XP8 G VBP PG PG sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ = XP2
XL1 G G X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt diode, IREF/2: its Vth is ~0.1 V below the svt one
XV1 X G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ svt, 2 IREF: also sinks the VCMI and VBN branches, so X is a low-impedance node

* input common mode
XP3 PC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.82 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two fingers of XP1: IREF
XP4 VCMI VBP PC PC sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two fingers of XP2
XK3 VCMI VCMI X VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair replica diode at density (1/8 of XM1 at IREF)
XC1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF: holds VCMI against the summing-node resets

* NMOS cascode bias
XP5 PN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.82 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ = XP1: composite copy, IREF/2
XP6 VBN VBP PN PN sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ = XP2
XN4 VBN VBN D4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.75 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS cascode replica at density (1/16 of XM3): VBN = D4 + Vgs(cascode)
XT4 D4 VBN X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode from X: D4 - X sets the pair's Vds. L = 1.1 leaves the NMOS cascodes 56 mV at ss_hot, 20 MS/s, as the pair's Vds grows with sqrt(I)

* load gate replica
XQ7 PR VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load replica (1/8 of XM7)
XQ5 VBPL VBP PR PR sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS cascode replica (1/8 of XM5): load Vsd as in the OTA
XQ2 VBPL VCMI TR VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair replica (1/8 of XM1): holds XQ1 at the tail's Vds
XQ1 TR VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail unit: IREF = half tail / 8
.ends hb_cbias
