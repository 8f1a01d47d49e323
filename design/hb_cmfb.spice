* hb_cmfb: switched-capacitor common-mode feedback

* Cr is charged to VCM - VBPL in phase 1 and shared with Cc in phase 2, which drives VCMFB to
* VBPL + Vocm - VCM, so the output common mode settles at VCM when the loads need VBPL. The two
* Cc halves cancel the differential signal at VCMFB. The top-plate gates pass the output and VCM,
* near mid-supply, so they are wide and their PMOS is lvt; the bottom-plate gates pass VBPL and
* VCMFB, near a rail, and are kept small because their injection lands on VCMFB.
.subckt hb_cmfb OUTP OUTN VCM VBPL VCMFB P1 P1B P2 P2B VDD VSS
* sense capacitors
XCCP VCMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF: 10% of the output's load budget
XCCN VCMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ equal to XCCP

* refresh capacitors
XCRP TP BP sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54 $ 25 fF: a fifth of the error corrected a cycle, little load
XCRN TN BN sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54 $ equal to XCRP

* phase 1, Cr across VCM - VBPL
XM1 TP P1 VCM VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 um was 361 kohm at ss_cold near 0.81 V: Cr half refreshed at 20 MS/s
XM2 TP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt at its least L: with svt both sides sat near threshold from 0.85 to 0.97 V at ss_cold (up to 320 kohm) and Cr trailed a high output into the amplify phase; 10 kohm at worst now
XM3 BP P1 VBPL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: VBPL is near a rail, and its charge lands on VCMFB
XM4 BP P1B VBPL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM3
XM5 TN P1 VCM VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM1
XM6 TN P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM2
XM7 BN P1 VBPL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM3
XM8 BN P1B VBPL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM4

* phase 2, Cr across Cc
XM9 TP P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM1
XM10 TP P2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM2
XM11 BP P2 VCMFB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM3
XM12 BP P2B VCMFB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM4
XM13 TN P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM1
XM14 TN P2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM2
XM15 BN P2 VCMFB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM3
XM16 BN P2B VCMFB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM4
.ends hb_cmfb
