vrefstep: tail-current overshoot after a 5% Vref step
* Ordinary clocking with the input at VCM. VREF steps from 0.500 to 0.525 V once the tail current
* has settled (see the control block), at 30 us at the latest, and the run goes on until the tail
* has settled again, at most 30 us.
.param vdd=1.8 fclk=20e6
.param tper={1/fclk}
.param tedge=0.1n
.param tlast=30u
.param tstop={tlast+32u+2*tper}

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

* common mode and reference, as in the settle bench; the step is taken at the tap's source
Vvcm vcms 0 pwl(0 0 1u {vdd/2})
Rvcm vcms vcm 200
Cvcm vcm 0 10p
Vref vrefs 0 pwl(0 0 1u 0.5)
Vstep vrefs vrefm dc 0
Rref vrefm vref 10k
Cref vref 0 2p

* clocks, CLK and CLKB from one buffer
Vck cku 0 pulse(0 1 0 {tedge} {tedge} {tper/2-tedge} {tper})
Bclk clkl 0 v=v(cku)*v(vddc)
xbuf clkl clkb vddc 0 bench_clock_buffer
Cclkb clkb 0 40f

* input at VCM through the driving stage's 200 ohm a side
Rip vcms inp 200
Rin vcms inn 200

xdut inp inn outp outn vcm vref clkb clkb spd1 spd0 vdda vsst vdd 0 housebias

* next-stage load
Clp outp 0 0.5p
Cln outn 0 0.5p

* tolerances, as in the settle bench
.param tolrel=3e-3 tolchg=3e-15
.csparam tolrel={tolrel}
.csparam tolchg={tolchg}
.options method=gear vntol=1e-6 abstol=1e-12 klu
.csparam tper={tper}
.csparam tlast={tlast}
.csparam chunk={max(0.5u,10*tper)}
.csparam vddv={vdd}
.save v(vref) v(clkb) i(vsst) v(xdut.xref.d)
.tran 0.1n {tstop} 0 {tper/10}

.control
* Loose integration until the start-up hold lets go: no figure of this bench is read before it,
* and the settled tail is integrated at the bench's own tolerances.
option reltol=1e-2 chgtol=$&tolchg
let dhalf = vddv/2
let tarm = 2e-6
stop when time = $&tarm
run
stop when v(xdut.xref.d) < $&dhalf
resume
delete all
option reltol=$&tolrel
* ordinary clocking until the reference's start-up has released and the tail current's means over its
* last three chunks of at least 0.5 us and ten periods lie within 0.1% of each other
let points = length(time)
let tcheck = max(4e-6, time[points - 1] + chunk)
stop when time = $&tcheck
resume
while tcheck lt tlast
  let points = length(time)
  let tnow = time[points - 1]
  let ta = tnow - 3*chunk
  let tb = tnow - 2*chunk
  let tc = tnow - chunk
  meas tran mean1 avg i(vsst) from=$&ta to=$&tb > /dev/null
  meas tran mean2 avg i(vsst) from=$&tb to=$&tc > /dev/null
  meas tran mean3 avg i(vsst) from=$&tc to=$&tnow > /dev/null
  meas tran held find v(xdut.xref.d) at=$&tc > /dev/null
  let means = vector(3)
  let means[0] = mean1
  let means[1] = mean2
  let means[2] = mean3
  let spread = vecmax(means) - vecmin(means)
  if held lt vddv/2 and spread lt 1e-3*abs(mean3)
    break
  end
  let tcheck = tcheck + chunk
  stop when time = $&tcheck
  resume
end

* the step, at the next whole period but one
let tstep = (floor(tcheck/tper) + 2)*tper
stop when time = $&tstep
resume
alter vstep dc = -0.025

* after the step, until the tail's means over three chunks lie within 0.1% of each other again,
* from 4 us after the step (the overshoot first) to 30 us after it at the latest
let tcheck = tstep + 4e-6
let tafter = tstep + 30e-6
stop when time = $&tcheck
resume
while tcheck lt tafter
  let points = length(time)
  let tnow = time[points - 1]
  let ta = tnow - 3*chunk
  let tb = tnow - 2*chunk
  let tc = tnow - chunk
  meas tran mean1 avg i(vsst) from=$&ta to=$&tb > /dev/null
  meas tran mean2 avg i(vsst) from=$&tb to=$&tc > /dev/null
  meas tran mean3 avg i(vsst) from=$&tc to=$&tnow > /dev/null
  let means = vector(3)
  let means[0] = mean1
  let means[1] = mean2
  let means[2] = mean3
  let spread = vecmax(means) - vecmin(means)
  if spread lt 1e-3*abs(mean3)
    break
  end
  let tcheck = tcheck + chunk
  stop when time = $&tcheck
  resume
end
write vrefstep.raw v(vref) v(clkb) i(vsst)
.endc
.end
