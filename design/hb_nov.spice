* hb_nov: non-overlapping two-phase clock generator (a leaf; transistor-level static CMOS)
*
* Ports: CLK        input clock, 50% duty: high = phase 1 (sample/reset), low = phase 2 (amplify)
*        P1, P1B    phase 1 and its complement (P1B lags P1 by one stage on both edges)
*        P1E, P1EB  early phase 1: P1E falls about 0.3 ns before P1 (bottom-plate sampling)
*        P2, P2B    phase 2 and its complement
*        VDD, VSS
* Two instances in the top: one on CLK (hb_switches and hb_cmfb), one on CLKB (hb_scref's arms:
* PB1 = P1, PB2 = P2; its P1E/P1EB unused).
*
* Budget (architecture, section Blocks): gap between P1 and P2 (both ways, at mid-swing) 1 ns
* typical, >= 0.4 ns at ff_cold, <= 2.5 ns at ss_cold; P1E falls 0.3 ns before P1; edges <= 0.3 ns
* (10-90%) into the switch loads (the twelve hb_bsw of hb_switches plus about 0.1 pF for the CMFB's
* TGs); amplify window T/2 - gap (24 ns at 20 MS/s). Power: two hb_nov with all the hb_bsw
* <= 70 uA (dynamic) at 20 MS/s, tt. Design bench: nov (gap_ns, p1e_lead_ns, edge_ns).
* Schematic, bench nov, 20 MS/s (gap / P1E lead / slowest edge / amplify window / supply of this
* hb_nov with hb_switches): tt 0.97 / 0.28 / 0.17 / 23.98 ns / 31 uA; ss_cold 1.45 / 0.38 / 0.23 /
* 23.49 ns; ss_hot 1.40 / 0.39 / 0.21 / 23.55 ns; ff_cold 0.65 / 0.20 / 0.11 / 24.31 ns; ff_hot
* 0.78 / 0.24 / 0.16 / 24.19 ns / 41 uA (its highest). The CLKB instance with 25 fF a line draws about 10 uA at
* tt, so the two with all twelve hb_bsw take about 41 uA of the 70.
*
* How: a cross-coupled NAND pair. Phase 1 starts only when CLK is high and P2B is high (phase 2
* fully off, its PMOS too); phase 2 only when CLK is low and P1B is high. The feedback is taken
* from the loaded complements, so the gap holds whatever the load. Each phase runs through a
* delay pair (DL, L = 0.6 um inverters) that sets most of the gap; phase 1 then splits into P1E and
* a second delay pair (DE) for P1; phase 2 has the same DE pair, so both phases see the same delay
* from their CLK edge and the amplify window stays T/2 - gap. Each complement is an inverter on its
* own output: the switch's NMOS side (ON) falls before its PMOS side and boot bottom plate (ONB)
* rise, the order hb_bsw wants at turn-off.
*
.subckt hb_nov CLK P1 P1B P1E P1EB P2 P2B VDD VSS
* input buffer: CK1 = not CLK, CK2 = CLK
XMI1N CK1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter: the only load on CLK (about 2 fF)
XMI1P CK1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter pull-up (2x for equal edges)
XMI2N CK2 CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second inverter: CK2 = CLK for the phase-1 NAND
XMI2P CK2 CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter pull-up
*
* ---- phase 1 ----
* A1N = NAND(CK2, P2B): low when CLK is high and phase 2 is off
XMA1N1 A1N CK2 X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down, series pair at 2x width
XMA1N2 X1 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down on the feedback from P2B
XMA1P1 A1N CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMA1P2 A1N P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up on the feedback
* DL: delay pair, A1N -> D1A -> D1 (D1 = phase-1 request, active low like A1N)
XMD1AN D1A A1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gap delay: L = 0.6 um inverter, slow on purpose (0.5 um gave a 0.86 ns gap at tt)
XMD1AP D1A A1N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay pull-up
XMD1BN D1 D1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gap delay, second stage
XMD1BP D1 D1A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay pull-up
* P1E = not D1, P1EB = not P1E
XMEN P1E D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1E driver: two hb_bsw ON inputs (4 fF) and the P1EB inverter
XMEP P1E D1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1E driver pull-up
XMEBN P1EB P1E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1EB driver: two hb_bsw ONB inputs (16 fF)
XMEBP P1EB P1E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1EB driver pull-up
* DE: P1E lead, D1 -> D1C -> D1E
XMD1CN D1C D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ P1E lead delay: L = 0.5 um inverter
XMD1CP D1C D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1E lead delay pull-up
XMD1DN D1E D1C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ P1E lead delay, second stage
XMD1DP D1E D1C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1E lead delay pull-up
* P1 = not D1E (through a tapered pair), P1B = not P1
XMP1AN P1A D1E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1 predriver (taper 1:3)
XMP1AP P1A D1E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1 predriver pull-up
XMP1BN P1N P1A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1 predriver, second stage
XMP1BP P1N P1A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1 predriver pull-up
XMP1N P1 P1N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1 driver: six hb_bsw ON inputs, 25 fF of CMFB TGs and the P1B inverter (about 60 fF)
XMP1P P1 P1N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P1 driver pull-up: 3x the NMOS, as the rising edge was the slow one (0.33 ns at ss_cold with 4 um)
XMP1BN2 P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1B driver: six hb_bsw ONB inputs and 25 fF of CMFB TGs (about 80 fF)
XMP1BP2 P1B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P1B driver pull-up: 4x the NMOS (P1B rose in 0.39 ns at ss_cold with 4 um, against 0.3 ns)
*
* ---- phase 2 ----
* A2N = NAND(CK1, P1B): low when CLK is low and phase 1 is off
XMA2N1 A2N CK1 X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down, series pair at 2x width
XMA2N2 X2 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down on the feedback from P1B
XMA2P1 A2N CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMA2P2 A2N P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up on the feedback
* DL for phase 2, same as phase 1
XMD2AN D2A A2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gap delay: same as phase 1
XMD2AP D2A A2N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay pull-up
XMD2BN D2 D2A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gap delay, second stage
XMD2BP D2 D2A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay pull-up
XMD2DUMN P2ED D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy of the P1E driver: the same load on D2 as on D1, so both phases match
XMD2DUMP P2ED D2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy of the P1E driver pull-up (output left open)
* DE for phase 2: keeps the two CLK-to-phase delays equal, so the amplify window is T/2 - gap
XMD2CN D2C D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the P1E lead delay
XMD2CP D2C D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the P1E lead delay pull-up
XMD2DN D2E D2C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the P1E lead delay, second stage
XMD2DP D2E D2C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the P1E lead delay pull-up
* P2 = not D2E (tapered), P2B = not P2
XMP2AN P2A D2E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P2 predriver (taper 1:3)
XMP2AP P2A D2E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2 predriver pull-up
XMP2BN P2N P2A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P2 predriver, second stage
XMP2BP P2N P2A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2 predriver pull-up
XMP2N P2 P2N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2 driver: four hb_bsw ON inputs, 25 fF of CMFB TGs and the P2B inverter (about 55 fF)
XMP2P P2 P2N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P2 driver pull-up: 3x the NMOS, as the rising edge was the slow one (0.33 ns at ss_cold with 4 um)
XMP2BN2 P2B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2B driver: four hb_bsw ONB inputs and 25 fF of CMFB TGs (about 65 fF)
XMP2BP2 P2B P2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P2B driver pull-up: 4x the NMOS (P1B rose in 0.39 ns at ss_cold with 4 um, against 0.3 ns)
.ends hb_nov
