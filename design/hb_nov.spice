* hb_nov: non-overlapping two-phase clock generator

* A cross-coupled NAND pair. Each phase starts only when the other's complement is high, so the
* gap holds whatever the load, and the gap delay pairs set most of it. Phase 2 carries a copy of
* phase 1's early-phase lead, so both phases lag their CLK edge equally and the amplify window
* stays T/2 minus the gap. Each complement is an inverter on its own phase: a switch's NMOS side
* turns off before its PMOS side and boot bottom plate move, the order hb_bsw needs.
.subckt hb_nov CLK P1 P1B P1E P1EB P2 P2B VDD VSS
* input buffer
XMI1N CK1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter: the only load on CLK (about 2 fF)
XMI1P CK1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter pull-up (2x for equal edges)
XMI2N CK2 CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second inverter: CK2 = CLK for the phase-1 NAND
XMI2P CK2 CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter pull-up

* phase 1 request
XMA1N1 A1N CK2 X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down, series pair at 2x width
XMA1N2 X1 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down on the feedback from P2B
XMA1P1 A1N CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMA1P2 A1N P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up on the feedback

* phase 1 gap delay
XMD1AN D1A A1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L = 0.6 um, slow on purpose: sets most of the 1 ns gap
XMD1AP D1A A1N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay pull-up
XMD1BN D1 D1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gap delay, second stage
XMD1BP D1 D1A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay pull-up

* early phase 1
XMEN P1E D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1E driver: two hb_bsw ON inputs (4 fF) and the P1EB inverter
XMEP P1E D1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1E driver pull-up
XMEBN P1EB P1E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1EB driver: two hb_bsw ONB inputs (16 fF)
XMEBP P1EB P1E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1EB driver pull-up

* early phase lead
XMD1CN D1C D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ P1E lead delay: L = 0.5 um inverter
XMD1CP D1C D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1E lead delay pull-up
XMD1DN D1E D1C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ P1E lead delay, second stage
XMD1DP D1E D1C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1E lead delay pull-up

* phase 1 drivers
XMP1AN P1A D1E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1 predriver (taper 1:3)
XMP1AP P1A D1E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1 predriver pull-up
XMP1BN P1N P1A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P1 predriver, second stage
XMP1BP P1N P1A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1 predriver pull-up
XMP1N P1 P1N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1 driver: six hb_bsw ON inputs, 25 fF of CMFB TGs and the P1B inverter (about 60 fF)
XMP1P P1 P1N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x the NMOS: the rising edge is the slow one into the switch gates
XMP1BN2 P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P1B driver: six hb_bsw ONB inputs and 25 fF of CMFB TGs (about 80 fF)
XMP1BP2 P1B P1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x the NMOS: 0.3 ns rise into about 80 fF at ss_cold

* phase 2 request
XMA2N1 A2N CK1 X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down, series pair at 2x width
XMA2N2 X2 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-down on the feedback from P1B
XMA2P1 A2N CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMA2P2 A2N P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up on the feedback

* phase 2 gap delay
XMD2AN D2A A2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gap delay: same as phase 1
XMD2AP D2A A2N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay pull-up
XMD2BN D2 D2A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gap delay, second stage
XMD2BP D2 D2A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay pull-up
XMD2DUMN P2ED D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy of the P1E driver: the same load on D2 as on D1, so both phases match
XMD2DUMP P2ED D2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy of the P1E driver pull-up (output left open)

* matching delay
XMD2CN D2C D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the P1E lead delay
XMD2CP D2C D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the P1E lead delay pull-up
XMD2DN D2E D2C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the P1E lead delay, second stage
XMD2DP D2E D2C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the P1E lead delay pull-up

* phase 2 drivers
XMP2AN P2A D2E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P2 predriver (taper 1:3)
XMP2AP P2A D2E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2 predriver pull-up
XMP2BN P2N P2A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P2 predriver, second stage
XMP2BP P2N P2A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2 predriver pull-up
XMP2N P2 P2N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2 driver: four hb_bsw ON inputs, 25 fF of CMFB TGs and the P2B inverter (about 55 fF)
XMP2P P2 P2N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x the NMOS: the rising edge is the slow one into the switch gates
XMP2BN2 P2B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P2B driver: four hb_bsw ONB inputs and 25 fF of CMFB TGs (about 65 fF)
XMP2BP2 P2B P2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x the NMOS: 0.3 ns rise into about 65 fF at ss_cold

* wire estimates
CWD1 D1 VSS 1f $ estimate: 10 um of metal 1 in the gap delay at 0.1 fF/um
CWD2 D2 VSS 1f $ estimate: 10 um of metal 1 in the gap delay at 0.1 fF/um
.ends hb_nov
