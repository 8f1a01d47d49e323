* hb_ota: telescopic fully differential OTA

* The pair is at L = 0.25 um, not 0.15: at 0.15 its gm/gds is about 10 at Vds = 0.2 V, which caps
* the gain under 64 dB whatever the cascode. VSST is the tail's source alone, so I(VSST) is the
* tail current. XM1 and XM2 are the common-centroid pair, each half its own instance.
.subckt hb_ota INP INN OUTP OUTN VCMFB VBT VBN VBP VDDA VSST VSS
* input pair
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ gm/ID 20 at tt, 17.6-23 over corners; Cin under 0.11 pF
XM2 D2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ own instance: its own mismatch draw

* NMOS cascodes
XM3 OUTN VBN D1 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.75 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ L = 0.75 for 66 dB at ff, 85 C, 1.62 V; the D1 pole stays above 9 beta GBW; 6 fingers keep the row width
XM4 OUTP VBN D2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.75 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ as XM3

* PMOS cascodes
XM5 OUTN VBP P1 P1 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ body on its own source: the loads keep 40 mV more Vsd at ss_cold
XM6 OUTP VBP P2 P2 sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as XM5

* loads
XM7 P1 VCMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ gm/ID near 10: little noise and mismatch against the pair; L = 1 for ro
XM8 P2 VCMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as XM7

* tail
XM9 TAIL VBT VSST VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 16 units of hb_cbias's tail replica: 16 IREF
.ends hb_ota
