tail: Housebias tail current at 20 MS/s over 5 MS/s (the architecture, section Benches)
* One copy of the top in ordinary operation (both clocks running, the input at VCM) is run twice:
* at 20 MS/s with SPD = 1, then, after alterparam and reset, at 5 MS/s with SPD = 0. A run keeps
* its mismatch sample across alterparam and reset, so both currents are the same circuit's. (The
* plan's two copies in one transient took over 20 minutes a corner: the 5 MS/s copy was computed
* at every time point of the 20 MS/s one.) The post (hbflow.measure tail) takes each tail
* current I(VSST) over whole periods of CLKB, checks that it has settled, and prints ratio,
* itail20_ua and itail5_ua.
* The row has no fclk of its own: this deck sets both speeds itself.
.param vdd=1.8 fclk=20e6
.param fsel=20e6
.param tedge=0.1n
.param tstop=24u

.include design/hb_switches.spice
.include design/housebias.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Vdda vdda 0 pwl(0 0 1u {vdd})
Vsst vsst 0 0
Vvcm vcm 0 pwl(0 0 1u {vdd/2})
Vref vref 0 pwl(0 0 1u 0.5)
Vspd spd 0 pwl(0 0 1u {fsel > 10e6 ? vdd : 0})
Vck cku 0 pulse(0 1 0 {tedge} {tedge} {0.5/fsel-tedge} {1/fsel})
Bclkb clkb 0 v=v(cku)*v(vdd)

xdut vcm vcm outp outn vcm vref clkb clkb spd vdda vsst vdd 0 housebias
Clp outp 0 0.5p
Cln outn 0 0.5p

* Tolerances as in the settle bench before its steps: tail figures are read to 0.5%.
.options reltol=2e-3 vntol=1e-6 abstol=1e-12
.save v(clkb) i(vsst)
.tran 0.1n {tstop} 0 5n

.control
run
write tail20.raw v(clkb) i(vsst)
alterparam fsel=5e6
reset
run
write tail5.raw v(clkb) i(vsst)
.endc
.end
