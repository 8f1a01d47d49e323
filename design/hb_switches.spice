* hb_switches: sampling capacitors and bootstrapped switches of the flip-around stage

* Phase 1 samples INP (INN) on the bottom plates of Cs and Cf with the summing node at VCMI, and
* resets the output to VCM. P1E opens the summing-node switch first, so the sampled charge is fixed
* before the bottom-plate switches open. Phase 2 puts Cf across the OTA and Cs to VCM:
* OUTP - OUTN = (1 + Cs/Cf)(INP - INN). SP and OUTP are one side of the loop (the Cf that sampled
* INP closes to OUTP), so SP must drive the OTA input whose drain side is OUTP.
.subckt hb_switches INP INN SP SN OUTP OUTN VCM VCMI P1 P1B P1E P1EB P2 P2B VDD VSS
* sampling capacitors
XCSP SP BSP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF: gain 1 + Cs/Cf = 2, kT/C of 1 pF a side
XCFP SP BFP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ equal to Cs; its own instance, so the ratio mismatches as in silicon
XCSN SN BSN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as XCSP
XCFN SN BFN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as XCFP

* phase 1 sampling
XS1P INP BSP P1 P1B VDD VSS hb_bsw $ 1 pF tracks the input in 25 ns through under 1 kohm
XS2P INP BFP P1 P1B VDD VSS hb_bsw
XS1N INN BSN P1 P1B VDD VSS hb_bsw
XS2N INN BFN P1 P1B VDD VSS hb_bsw

* summing nodes, early phase 1
XS3P VCMI SP P1E P1EB VDD VSS hb_bsw $ opens first: bottom-plate sampling
XS3N VCMI SN P1E P1EB VDD VSS hb_bsw

* output reset, phase 1
XS4P VCM OUTP P1 P1B VDD VSS hb_bsw
XS4N VCM OUTN P1 P1B VDD VSS hb_bsw

* amplify, phase 2
XS5P OUTP BFP P2 P2B VDD VSS hb_bsw $ in the loop: under 200 ohm at every corner
XS6P VCM BSP P2 P2B VDD VSS hb_bsw
XS5N OUTN BFN P2 P2B VDD VSS hb_bsw
XS6N VCM BSN P2 P2B VDD VSS hb_bsw

* wire estimates
CWSP SP VSS 4f $ estimate: 40 um of metal 2 joining two top plates and XS3P at 0.1 fF/um
CWSN SN VSS 4f $ estimate: as CWSP
CWBFP BFP VSS 3f $ estimate: 30 um of metal 2 from Cf to XS2P and XS5P at 0.1 fF/um
CWBFN BFN VSS 3f $ estimate: as CWBFP
CWBSP BSP VSS 3f $ estimate: 30 um of metal 2 from Cs to XS1P and XS6P at 0.1 fF/um
CWBSN BSN VSS 3f $ estimate: as CWBSP
.ends hb_switches
