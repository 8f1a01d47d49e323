* hb_switches: capacitors and bootstrapped switches of the flip-around gain-of-2 stage
* (not a leaf: it instantiates hb_bsw twelve times; a bench .includes design/hb_bsw.spice too)
*
* Ports: INP, INN    input, common mode VCM, +-0.1 V a side at full scale
*        SP, SN      summing nodes: tops of Cs and Cf, to the OTA's inputs
*        OUTP, OUTN  the OTA's outputs (next-stage load 0.5 pF a side, in the benches)
*        VCM         signal common mode (bottom plates of Cs in phase 2, outputs in phase 1)
*        VCMI        OTA input common mode from hb_cbias (summing nodes in phase 1)
*        P1, P1B     phase 1 (sample/reset), high = on, and its complement
*        P1E, P1EB   early phase 1: falls about 0.3 ns before P1 (bottom-plate sampling)
*        P2, P2B     phase 2 (amplify)
*        VDD, VSS
*
* Phase 1: bottom plates of Cs and Cf at INP (INN), summing node SP (SN) at VCMI, output OUTP
* (OUTN) at VCM. P1E opens first, so the charge on SP/SN is fixed before the bottom-plate switches
* open (their charge injection then goes to the low-impedance input, not onto the sample).
* Phase 2: the bottom plate of Cf goes to the output, the bottom plate of Cs to VCM. Charge on SP:
* (Cs + Cf)(VCMI - VINP) = Cs(VCMI - VCM) + Cf(VCMI - VOUTP) with SP held at VCMI, so
* VOUTP - VCM = (1 + Cs/Cf)(VINP - VCM) = 2(VINP - VCM): OUTP - OUTN = 2(INP - INN), non-inverting.
* beta = Cf/(Cs + Cf + Cin) = 0.5/(1.0 + 0.1) = 0.45 with the OTA's Cin of 0.1 pF a side.
*
* Loop convention: SP and OUTP are one side of the loop. The Cf on SP (which sampled INP) closes
* to OUTP; the Cf on SN closes to OUTN. The loop is negative when a rise of SP makes OUTP fall:
* SP must drive the OTA input whose transistor's drain (through its cascode) is OUTP, SN the one
* whose drain is OUTN. The lead wires hb_ota to this.
*
* Switch count: twelve hb_bsw, six a side (the plan counted ten): two phase-1 bottom-plate
* switches (Cs and Cf each need their own, since they part in phase 2), one P1E summing-node
* switch, one phase-1 output reset to VCM, and the two phase-2 switches (Cf to the output, Cs to
* VCM). Ten would need either one reset switch across the outputs (leaving the phase-1 output
* common mode to the CMFB alone) or one switch across the two Cs bottom plates in phase 2; neither
* is the plan's network, so both are kept as specified. One hb_bsw cell (12 um NMOS, Ron <= 160
* ohm over 0.61-1.01 V at every corner, design bench bsw) serves every position: phase 2 needs
* <= 200 ohm (in the loop), the reset <= 500 ohm, the sampling <= 1 kohm.
* Terminal A of each hb_bsw (the one its bootstrap tracks) is the low-impedance side: INP/INN,
* VCMI, VCM or the OTA output; B is the capacitor side.
*
.subckt hb_switches INP INN SP SN OUTP OUTN VCM VCMI P1 P1B P1E P1EB P2 P2B VDD VSS
* capacitors: top plate (c0) on the summing node, bottom plate (c1, metal 3, with the larger
* parasitic in layout) on the switched node, which is always driven
XCSP SP BSP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs P side 0.5 pF: 2 fF/um2 * (15.66 + 0.15)^2; gain 1 + Cs/Cf = 2
XCFP SP BFP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cf P side 0.5 pF, equal to Cs (gain 2, beta 0.45); its own instance so the Cs/Cf ratio mismatches as in silicon
XCSN SN BSN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs N side 0.5 pF
XCFN SN BFN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cf N side 0.5 pF
* phase 1: bottom plates to the input (<= 1 kohm: 1 pF tracks in 25 ns)
XS1P INP BSP P1 P1B VDD VSS hb_bsw $ Cs bottom plate to INP in phase 1; opens 0.3 ns after P1E
XS2P INP BFP P1 P1B VDD VSS hb_bsw $ Cf bottom plate to INP in phase 1
XS1N INN BSN P1 P1B VDD VSS hb_bsw $ Cs bottom plate to INN in phase 1
XS2N INN BFN P1 P1B VDD VSS hb_bsw $ Cf bottom plate to INN in phase 1
* early phase 1: summing nodes to the OTA's input common mode (bottom-plate sampling)
XS3P VCMI SP P1E P1EB VDD VSS hb_bsw $ SP to VCMI; opens first, fixing the sampled charge; its junctions add about 10 fF to SP
XS3N VCMI SN P1E P1EB VDD VSS hb_bsw $ SN to VCMI
* phase 1: outputs reset to VCM (<= 500 ohm)
XS4P VCM OUTP P1 P1B VDD VSS hb_bsw $ OUTP to VCM in phase 1 (reset of the 0.5 pF load and the OTA output)
XS4N VCM OUTN P1 P1B VDD VSS hb_bsw $ OUTN to VCM in phase 1
* phase 2: in the loop (<= 200 ohm)
XS5P OUTP BFP P2 P2B VDD VSS hb_bsw $ Cf (P side, sampled INP) bottom plate to OUTP: the feedback path
XS6P VCM BSP P2 P2B VDD VSS hb_bsw $ Cs (P side) bottom plate to VCM
XS5N OUTN BFN P2 P2B VDD VSS hb_bsw $ Cf (N side, sampled INN) bottom plate to OUTN
XS6N VCM BSN P2 P2B VDD VSS hb_bsw $ Cs (N side) bottom plate to VCM
.ends hb_switches
