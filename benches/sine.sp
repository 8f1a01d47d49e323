sine: a short coherent sine record of the stage, for the harmonics beside the model's
.param vdd=1.8 fclk=20e6
.param tper={1/fclk}
.param tedge=0.1n
.param samples=64
.param cycles=5
.param amplitude=0.19
.param tstart=16u
.param tstop={tstart+(samples+2)*tper}

.include design/hb_switches.spice
.include design/housebias.spice
.include benches/clock_buffer.spice

* supplies
Vdd vdd 0 pwl(0 0 1u {vdd})
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddc vddc 0 pwl(0 0 1u {vdd})
Vsst vsst 0 0
Vspd1 spd1 0 pwl(0 0 1u {fclk > 15e6 ? vdd : 0})
Vspd0 spd0 0 pwl(0 0 1u {fclk > 7.5e6 && fclk < 15e6 ? vdd : 0})

* common mode and reference
Vvcm vcms 0 pwl(0 0 1u {vdd/2})
Rvcm vcms vcm 200
Cvcm vcm 0 10p
Vref vrefs 0 pwl(0 0 1u 0.5)
Rref vrefs vref 10k
Cref vref 0 2p

* clocks
Vck cku 0 pulse(0 1 0 {tedge} {tedge} {tper/2-tedge} {tper})
Bclk clkl 0 v=v(cku)*v(vddc)
xbufb clkl clkb vddc 0 bench_clock_buffer
xbuf clkl clk vddc 0 bench_clock_buffer
Cclkb clkb 0 20f
Cclk clk 0 20f

* input
* A differential sine of cycles periods in samples clock periods, from tstart, through the driving
* stage's 200 ohm a side. Its phase of 10 degrees puts no sample on a zero crossing.
Vip inps vcms sin(0 {amplitude/2} {cycles*fclk/samples} {tstart} 0 10)
Vin inns vcms sin(0 {-amplitude/2} {cycles*fclk/samples} {tstart} 0 10)
Rip inps inp 200
Rin inns inn 200

xdut inp inn outp outn vcm vref clk clkb spd1 spd0 vdda vsst vdd 0 housebias
Clp outp 0 0.5p
Cln outn 0 0.5p
Ep2 p2 0 xdut.p2 0 1

* tolerances
* As in the settle bench: gear with a tight charge tolerance through start-up, reltol 1e-4 for the
* record itself.
.param tolrel=3e-3 tolchg=3e-15
.csparam tolrel={tolrel}
.csparam tolchg={tolchg}
.csparam tstart={tstart}
.options method=gear vntol=1e-6 abstol=1e-12 klu
.save v(clk) v(p2) v(inp) v(inn) v(outp) v(outn)
.tran 0.1n {tstop} 0 {tper/10}

.control
option reltol=$&tolrel chgtol=$&tolchg
let tquiet = tstart - 1e-6
stop when time = $&tquiet
run
option reltol=1e-4 vntol=1e-7
resume
write sine.raw v(clk) v(p2) v(inp) v(inn) v(outp) v(outn)
.endc
.end
