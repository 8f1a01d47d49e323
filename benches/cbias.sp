cbias: Housebias cascode bias generator alone, supply current over IREF
.param vdd=1.8 fclk=20e6
.include design/hb_cbias.spice

* IREF comes from a supply of its own, so I(VDD) is the cell's current alone
Vdd vdd 0 {vdd}
Vref vddref 0 {vdd}
Iref vddref iref {1e-12*fclk*0.5}
xb iref vbt vbn vbp vbpl vcmi vdd 0 hb_cbias

* loads of the stage: gate capacitance from the kit's models at the operating point, 10 fF of wire each
Cvbt vbt 0 0.4p $ OTA tail gate, 16 units of 10/0.5 at 24 fF
Cvbn vbn 0 0.24p $ NMOS cascode gates, 2 x 8 fingers of 6/0.5 at 14 fF
Cvbp vbp 0 0.4p $ PMOS cascode gates, 2 x 8 fingers of 10/0.5 at 24 fF
Cvbpl vbpl 0 60f $ the CMFB's two 25 fF reference capacitors, joined in phase 1
Cvcmi vcmi 0 30f $ the two summing-node switches, open

.control
set num_threads=1
op
let iref_a = @iref[dc]
let supply_ratio = -i(vdd)/iref_a
let vbt_v = v(vbt)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbpl_v = v(vbpl)
let vcmi_v = v(vcmi)
print supply_ratio vbt_v vbn_v vbp_v vbpl_v vcmi_v
.endc
.end
