* hb_bsw: bootstrapped transmission gate (a leaf of the switch network, hb_switches)
*
* Ports: A, B   the switched terminals. The bootstrap tracks A: while the switch is on, the
*               NMOS gate G sits at V(A) + k*VDD (k = Cb/(Cb + gate-side parasitics), 0.78 at
*               ss_hot, 0.82-0.83 at ss_cold and ff_hot, simulated), so its Vgs does not fall as the signal rises. Wire A to the low-impedance
*               side (a source, VCM, VCMI or an OTA output): the boot capacitor's bottom plate
*               is charged from A at each turn-on.
*        ON     high = switch on.  ONB  its complement (from hb_nov; ON should fall before ONB
*               rises, so the switch opens before the boot capacitor's bottom plate is grounded).
*        VDD, VSS
*
* Why (design review R2, architecture section Blocks): every loop, reset and sampling switch of
* the stage sits at 0.6-1.0 V; with body effect the thresholds reach about 0.9 V (n) and 1.1 V (p)
* at ss, -40 C, and a plain 5 um/0.15 um TG at 0.81 V is 37.6 kohm at ss, -40 C, 1.62 V, against
* <= 200 ohm needed in the loop. Budget: Ron <= 200 ohm over VCM +-0.2 V at every corner (the
* phase-2 positions are the strictest; one cell serves all twelve positions of hb_switches).
* Design bench: bsw (ron_max_ohm, ron_min_ohm).
*
* Circuit (the usual bootstrap): in the off phase the boot capacitor Cb (nodes CT/CB) charges to
* VDD (MPC, MC1) and the gate G is held at VSS (M7/M8). At turn-on ON pulls Y to CB, MPG connects
* CT to G, G turns on MNA, which lifts CB to V(A): G = CT = V(A) + k*VDD. MNYG keeps Y at CB
* (= V(A)) while on, so MPG sees Vsg = VDD, not VDD + V(A).
* Stress: no terminal pair of any device sees more than VDD: Cb holds VDD; the main NMOS, MNA and
* MNYG see Vgs = k*VDD with their channel at V(A) (oxide field set by Vgs, not by V(G) - VSS);
* M7 (gate on VDD) cascodes M8 so that neither takes the G swing of VDD + V(A) alone (simulated at
* ff_hot, A = 1.19 V: G = 2.82 V, M8's drain 1.68 V, M7 Vds 1.13 V); MPC and MPG sit in their own
* n-well on CT, the highest node.
* Charge per cycle from VDD: about (gate-side parasitics, 30 fF) * (VDD + V(A)) plus the clock
* gates (ON 2 fF, ONB 8 fF). Bench nov, tt, 20 MS/s: one hb_nov with the twelve hb_bsw of
* hb_switches draws 31 uA; the same hb_nov nearly unloaded about 10 uA, so about 1.7 uA a switch.
*
.subckt hb_bsw A B ON ONB VDD VSS
XMN A G B VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ main switch: 10 um (0.1 pF boot) gave 196 ohm at ss_hot, 1.01 V (k = 0.77); 12 um gives 157 ohm there, margin under the 200 ohm of the loop
XMP A ONB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of the TG: helps at ff and tt and cancels part of the NMOS charge injection; kept small (it is off at ss_cold near 0.8 V anyway)
XCB CT CB sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ boot capacitor 0.12 pF (kit MIM; bottom plate on CB, which A drives): k = Cb/(Cb + about 30 fF of gate side) = 0.78-0.83, scaled with the 12 um switch
XMC1 CB ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off phase: Cb bottom plate to VSS; recharges 0.1 pF in well under the half period
XMPC CT G VDD CT sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off phase: Cb top to VDD (gate on G: off while G = CT); n-well on CT because CT rises above VDD
XMA CB G A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on phase: lifts Cb's bottom plate to V(A) (this is what tracks A); 2 um sets the turn-on in about 0.2 ns
XMPG G Y CT CT sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on phase: Cb top to the gate G; 2 um charges the 30 fF gate side in about 0.1 ns; n-well on CT (highest node)
XMY5 Y ON CB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turn-on kick: Y to CB (still at VSS) when ON rises, so MPG starts conducting
XMYG Y G CB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds Y at CB = V(A) while on (gate on G passes V(A) fully, XMY5 alone would stop a threshold short): MPG Vsg = VDD, not more
XMPY Y ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off phase: Y to VDD = CT, so MPG is off; minimum size, it only holds a node
XM7 G VDD N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode of the G pull-down: its gate on VDD keeps M8's drain below VDD while G = VDD + V(A)
XM8 N1 ONB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off phase: G to VSS; with M7, 1 um pulls the 30 fF gate side down in about 0.1 ns
.ends hb_bsw
