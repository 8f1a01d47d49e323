* hb_ota: telescopic fully differential OTA of Housebias (the architecture, section Blocks).
* NMOS input pair, NMOS and PMOS cascodes, PMOS loads on VCMFB (driven by the SC CMFB hb_cmfb),
* NMOS tail on VBT whose source alone is VSST (so I(VSST) is the tail current, finding R3).
* Ports:
*   INP, INN    inputs (summing nodes SP/SN), common mode VCMI from hb_cbias
*   OUTP, OUTN  outputs, common mode VCM = VDD/2, +-0.2 V a side at full scale
*   VCMFB       load gate from the CMFB (nominal VBPL)
*   VBT VBN VBP tail gate, NMOS cascode gate, PMOS cascode gate, all from hb_cbias
*   VDDA        supply of the loads only; VSST source of the tail only; VSS everything else
* Budget (the architecture, sections Blocks and Budgets): Itail = 16*IREF = 160 uA at 20 MS/s,
* 40 uA at 5 MS/s; gm a side 1.6 mS (gm/ID = 20 as simulated); Cin <= 0.11 pF a side;
* DC gain >= 66 dB; CL,eff 0.96 pF a side; every device Vds - Vdsat >= 50 mV at +-0.2 V a side
* at ss_cold (tail >= 0.15 V, pair >= 0.12 V, NMOS cascode >= 0.15 V; load >= 0.25 V,
* PMOS cascode >= 0.20 V).
* Sizes are checked by the design bench benches/ota.sp (bench ota). The pair is drawn at
* L = 0.25 um, not 0.15 um: at 0.15 um its gm/gds is about 10 at Vds = 0.2 V (DIBL), and with
* the best NMOS cascode (gm*ro ~ 140) the DC gain stays under 64 dB; at 0.25 um gm/gds is about
* 30 and W = 48 um gives gm/ID = 20 at tt with Cin ~ 0.09 pF a side (bench ota).
* Headroom at ss_cold, 20 MS/s (bench ota): tail Vds 0.145 V, pair 0.21 V, NMOS cascode 0.25 V
* below the lowest output; load 0.29 V, PMOS cascode 0.32 V above the highest.
* Layout: XM1/XM2 are the common-centroid pair (each half its own instance, own mismatch draw).
.subckt hb_ota INP INN OUTP OUTN VCMFB VBT VBN VBP VDDA VSST VSS
* input pair: 8 fingers of 6 um, L = 0.25: gm/ID = 20 (tt) / 17.6 (ss_hot) / 23 (ss_cold) at 80 uA
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ pair half P (drives OUTN): gm/ID ~ 20, Cin <= 0.11 pF
XM2 D2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ pair half N (drives OUTP): matched to XM1, own instance
* NMOS cascodes: long enough for gm*ro ~ 100, short enough that the D1/D2 pole stays ~ 10x beta*GBW
XM3 OUTN VBN D1 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ NMOS cascode: gm*ro ~ 80-100, Vdsat ~ 0.09 V
XM4 OUTP VBN D2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ NMOS cascode, matched to XM3
* PMOS cascodes: body tied to their own source (own n-well): no body effect, so the loads keep ~40 mV more Vsd at ss_cold
XM5 OUTN VBP P1 P1 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ PMOS cascode: gm/ID ~ 13, gm*ro ~ 110; body = source (load Vsd 0.29 V, not 0.25 V, at ss_cold)
XM6 OUTP VBP P2 P2 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ PMOS cascode, matched to XM5
* PMOS loads: long (ro), moderately strong inversion (gm/ID ~ 10: low noise and mismatch vs the pair)
XM7 P1 VCMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ load: Vdsat ~ 0.16 V at 80 uA, L = 1 for ro
XM8 P2 VCMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ load, matched to XM7
* tail: 16 fingers of the hb_cbias unit (10 um x 0.5 um), 16*IREF
XM9 TAIL VBT VSST VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ tail: 16 units of the cbias tail replica (16*IREF), Vdsat ~ 0.08 V
.ends hb_ota
