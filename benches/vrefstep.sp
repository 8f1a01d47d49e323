vrefstep: Housebias tail-current overshoot after a 5% Vref step (the architecture, section Benches)
* Ordinary operation at {fclk}: both clocks running, the input at VCM. After the tail has settled,
* VREF steps from 0.500 V to 0.525 V. The post (hbflow.measure vrefstep) takes the tail current
* I(VSST) over whole CLKB periods and prints overshoot_pct = 100*(peak - final)/(final - initial)
* and step_pct; a tail step under half of the expected 5% prints nothing and fails the run (R3).
.param vdd=1.8 fclk=20e6
.param tper={1/fclk}
.param tedge=0.1n
.param tvstep=20u
.param tstop=30u

.include design/hb_switches.spice
.include design/housebias.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Vdda vdda 0 pwl(0 0 1u {vdd})
Vsst vsst 0 0
Vvcm vcm 0 pwl(0 0 1u {vdd/2})
Vref vref 0 pwl(0 0 1u 0.5 {tvstep} 0.5 {tvstep+1n} 0.525)
Vspd spd 0 pwl(0 0 1u {fclk > 10e6 ? vdd : 0})
Vck cku 0 pulse(0 1 0 {tedge} {tedge} {tper/2-tedge} {tper})
Bclkb clkb 0 v=v(cku)*v(vdd)

xdut vcm vcm outp outn vcm vref clkb clkb spd vdda vsst vdd 0 housebias
Clp outp 0 0.5p
Cln outn 0 0.5p

* Tolerances as in the settle bench before its steps: tail figures are read to 0.5%.
.options reltol=2e-3 vntol=1e-6 abstol=1e-12
.save v(vref) v(clkb) i(vsst)
.tran 0.1n {tstop} 0 {tper/10}

.control
run
write vrefstep.raw v(vref) v(clkb) i(vsst)
.endc
.end
