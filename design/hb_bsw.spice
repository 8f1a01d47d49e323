* hb_bsw: bootstrapped transmission gate

* While on, the NMOS gate G sits at V(A) + k VDD (k = Cb/(Cb + gate side) = 0.78-0.83), so Ron
* hardly moves with the signal. A is the low-impedance side: the boot capacitor's bottom plate
* is lifted to V(A) at each turn-on. No device sees more than VDD across any pair of terminals.
.subckt hb_bsw A B ON ONB VDD VSS
* switch
XMN A G B VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 157 ohm worst (ss_hot) against 200 in the loop
XMP A ONB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps at tt and ff, cancels part of the NMOS injection

* boot capacitor and its charge path
XCB CT CB sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 0.12 pF against about 30 fF of gate side: k = 0.78-0.83
XMC1 CB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate to VSS while off
XMPC CT G VDD CT sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ top plate to VDD while off; n-well on CT, the highest node

* turn-on
XMA CB G A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the bottom plate to V(A) in about 0.2 ns
XMPG G Y CT CT sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top plate to G, 30 fF in about 0.1 ns
XMY5 Y ON CB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ kick: Y to CB as ON rises
XMYG Y G CB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds Y at V(A) a whole threshold lower than XMY5 could, so XMPG sees Vsg = VDD only
XMPY Y ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Y to VDD while off; holds a node only

* turn-off
XM7 G VDD N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode: keeps XM8's drain below VDD while G is at VDD + V(A)
XM8 N1 ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ G to VSS in about 0.1 ns with XM7

* wire estimates
CWG G VSS 3f $ estimate: 30 um of poly and metal 1 strap to the 12 um gate at 0.1 fF/um
CWCT CT VSS 2f $ estimate: 20 um of metal 1 from the boot capacitor at 0.1 fF/um
.ends hb_bsw
