tail: Housebias tail current at 20 MS/s over 5 MS/s (the architecture, section Benches)
* Two copies of the top in one transient, one clocked at 20 MS/s (SPD = 1) and one at 5 MS/s
* (SPD = 0), each with its own VSST source, both in ordinary operation (both clocks running, the
* input at VCM). The post (hbflow.measure tail) takes each tail current over whole periods of its
* own CLKB, checks that it has settled, and prints ratio, itail20_ua and itail5_ua.
* The row has no fclk of its own: this deck sets both speeds itself.
.param vdd=1.8 fclk=20e6
.param ffast=20e6 fslow=5e6
.param tedge=0.1n
.param tstop=28u

.include design/hb_switches.spice
.include design/housebias.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Vvcm vcm 0 pwl(0 0 1u {vdd/2})
Vref vref 0 pwl(0 0 1u 0.5)
Vspd20 spd20 vdd 0
Vspd5 spd5 0 0
Vsst20 vsst20 0 0
Vsst5 vsst5 0 0

Vck20 cku20 0 pulse(0 1 0 {tedge} {tedge} {0.5/ffast-tedge} {1/ffast})
Vck5 cku5 0 pulse(0 1 0 {tedge} {tedge} {0.5/fslow-tedge} {1/fslow})
Bclkb20 clkb20 0 v=v(cku20)*v(vdd)
Bclkb5 clkb5 0 v=v(cku5)*v(vdd)

x20 vcm vcm out20p out20n vcm vref clkb20 clkb20 spd20 vdd vsst20 vdd 0 housebias
x5 vcm vcm out5p out5n vcm vref clkb5 clkb5 spd5 vdd vsst5 vdd 0 housebias
C20p out20p 0 0.5p
C20n out20n 0 0.5p
C5p out5p 0 0.5p
C5n out5n 0 0.5p

* Tolerances as in the settle bench before its steps: tail figures are read to 0.1%.
.options reltol=1e-3 vntol=1e-6 abstol=1e-12
.save v(clkb20) v(clkb5) i(vsst20) i(vsst5)
.tran 0.1n {tstop} 0 5n

.control
run
write tail.raw v(clkb20) v(clkb5) i(vsst20) i(vsst5)
.endc
.end
