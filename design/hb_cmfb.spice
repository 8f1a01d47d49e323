* hb_cmfb: switched-capacitor common-mode feedback of the Housebias OTA.
*
* Ports: OUTP OUTN (OTA outputs), VCM (wanted output common mode), VBPL (hb_cbias's nominal load
* gate voltage), VCMFB (gate of the OTA's PMOS loads), P1 P1B P2 P2B (non-overlapping phases of
* CLK from hb_nov: P1 high = sample/reset, P2 high = amplify), VDD VSS.
*
* Cc = 100 fF from each output to VCMFB senses the output common mode. Cr = 25 fF a side is
* charged to VCM - VBPL in phase 1 and put in parallel with Cc in phase 2; over the cycles the
* charge sharing drives VCMFB - Vocm to VBPL - VCM, i.e. VCMFB = VBPL + (Vocm - VCM), so the
* output common mode settles where the loads need VCMFB: at VCM when VBPL is the loads' nominal
* gate voltage (the architecture, section Blocks, hb_cmfb). Cr/(Cr+Cc) = 0.2 sets the per-cycle
* correction; the OTA's loads see Cc and Cr in the common-mode loop only (differentially the
* two Cc halves cancel at VCMFB). Plain transmission gates: they charge 25 fF only, so even the
* 37.6 kohm of a 5 um gate at ss_cold (design review R2) gives tau < 1 ns in a 24 ns phase; they
* are drawn at 1 um to keep their charge injection onto VCMFB small (common mode only).
* Budget: no static current; dynamic charge of 2 x 25 fF per cycle.

.subckt hb_cmfb OUTP OUTN VCM VBPL VCMFB P1 P1B P2 P2B VDD VSS
* Sensing capacitors: top plate (c0) on VCMFB, bottom plate (c1, metal 3) on the driven outputs.
XCCP VCMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ Cc = 100 fF (2 fF/um^2): CM sense, 10% of the 0.96 pF load budget
XCCN VCMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ Cc = 100 fF, equal to XCCP so the differential signal cancels at VCMFB
* Refresh capacitors: top plate at node TP/TN (to VCM, then to the output), bottom at BP/BN (to VBPL, then to VCMFB).
XCRP TP BP sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54 $ Cr = 25 fF: Cr/(Cc+Cr) = 0.2 correction per cycle, little load
XCRN TN BN sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54 $ Cr = 25 fF, equal to XCRP
* Phase 1: Cr across VCM - VBPL.
XM1 TP P1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG n: 25 fF only, 1 um keeps injection small
XM2 TP P1B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG p: conducts where the n side's Vgs is short
XM3 BP P1 VBPL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG n, as XM1
XM4 BP P1B VBPL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG p, as XM2
XM5 TN P1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG n, as XM1
XM6 TN P1B VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG p, as XM2
XM7 BN P1 VBPL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG n, as XM1
XM8 BN P1B VBPL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG p, as XM2
* Phase 2: Cr in parallel with Cc.
XM9 TP P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG n, as XM1
XM10 TP P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG p, as XM2
XM11 BP P2 VCMFB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG n, as XM1
XM12 BP P2B VCMFB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG p, as XM2
XM13 TN P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG n, as XM1
XM14 TN P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG p, as XM2
XM15 BN P2 VCMFB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG n, as XM1
XM16 BN P2B VCMFB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG p, as XM2
.ends hb_cmfb
