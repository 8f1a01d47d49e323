# Review table

Each finding of the design review of the plan (R1-R7), and each case of the second review of the
plan, with the bench or test that shows it and its status now. Figures are from the schematic
(transistor netlists, the kit's SKY130 models in ngspice) and name their run; "signoff run" is
the run whose table stands in the README.

<!-- review: begin -->
| finding | shown by | status now |
|---|---|---|
| R1: the reference loop had two integrators below its crossover | rows tail_overshoot and startup at both speeds and every corner (benches vrefstep, settle); design bench scref_loop (ref_pm_deg at both speeds) | to be filled from the signoff run |
<!-- review: end -->
