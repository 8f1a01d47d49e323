vrefstep: settling at every output amplitude, then the tail-current overshoot after a 5% Vref step
* At 20 MS/s, and where steps = 1, seven steps from reset to output amplitudes of 0.05 to 0.4 V come
* first, each with its own long hold; elsewhere no row reads them, and there are none, to spare the
* run's time. Then, with ordinary clocking and the input at VCM, VREF steps from 0.500 to 0.525 V
* once the tail current has settled again, and the run goes on until the tail has settled after the
* step.
.param vdd=1.8 fclk=20e6
.param tper={1/fclk}
.param tedge=0.1n
.param steps=0
.param amplitudes={max(steps, fclk > 15e6 ? 1 : 0)}

* The warm-up ends by 30 us at the latest, so that a start-up that misses still gives the steps;
* the seven steps take 78 periods, the tail has 10 us to settle again, and 30 us follow the step.
.param tlast=30u
.param tstop={tlast+amplitudes*80*tper+10u+32u+2*tper}

.include design/hb_switches.spice
.include design/housebias.spice
.include benches/clock_buffer.spice

* supplies
* The run starts with its supplies up and hb_scref in its running state at the run's supply,
* temperature and clock (benches/warm_state.spice, make warm-state), once the control block has set
* wanted and wtemp; without a state for them, from a supply ramp.
.param wanted=0 wtemp=27 wclk={fclk}
.include benches/warm_state.spice
.param warm={wanted*warm_known}
.include benches/warm_stage.ic
Vdd vdd 0 pwl(0 {warm*vdd} 1u {vdd})
Vdda vdda 0 pwl(0 {warm*vdd} 1u {vdd})
Vddc vddc 0 pwl(0 {warm*vdd} 1u {vdd})
Vsst vsst 0 0
Vspd1 spd1 0 pwl(0 {warm*(fclk > 15e6 ? vdd : 0)} 1u {fclk > 15e6 ? vdd : 0})
Vspd0 spd0 0 pwl(0 {warm*(fclk > 7.5e6 && fclk < 15e6 ? vdd : 0)} 1u {fclk > 7.5e6 && fclk < 15e6 ? vdd : 0})

* common mode and reference
* VCM from the ADC's buffer (200 ohm) with 10 pF at the pin, VREF from a 10 kohm tap with 2 pF. The
* step is taken at the tap's source.
Vvcm vcms 0 pwl(0 {warm*vdd/2} 1u {vdd/2})
Rvcm vcms vcm 200
Cvcm vcm 0 10p
Vref vrefs 0 pwl(0 {warm*0.5} 1u 0.5)
Vstep vrefs vrefm dc 0
Rref vrefm vref 10k
Cref vref 0 2p

* clocks
* Logic-level sources through the ADC's clock buffers, each on 20 fF of route. CLK is gated low
* (en = 0) for 20 phases after each amplitude step's sampling phase, while CLKB runs on.
Vck cku 0 pulse(0 1 0 {tedge} {tedge} {tper/2-tedge} {tper})
Ven en 0 dc 1
Bclkb clkbl 0 v=v(cku)*v(vddc)
Bclk clkl 0 v=v(cku)*v(en)*v(vddc)
xbufb clkbl clkb vddc 0 bench_clock_buffer
xbuf clkl clk vddc 0 bench_clock_buffer
Cclkb clkb 0 20f
Cclk clk 0 20f

* input
* The driving stage's 200 ohm a side; the steps are set from the control block.
Vip inps vcms dc 0
Vin inns vcms dc 0
Rip inps inp 200
Rin inns inn 200

xdut inp inn outp outn vcm vref clk clkb spd1 spd0 vdda vsst vdd 0 housebias

* next-stage load
Clp outp 0 0.5p
Cln outn 0 0.5p

Ep2 p2 0 xdut.p2 0 1

* tolerances as in the settle bench
.param tolrel=3e-3 tolchg=3e-15
.csparam tolrel={tolrel}
.csparam tolchg={tolchg}
.options method=gear vntol=1e-6 abstol=1e-12 klu
.csparam tper={tper}
.csparam tlast={tlast}
.csparam chunk={max(0.5u,10*tper)}
.csparam vddv={vdd}
.csparam amplitudes={amplitudes}
.csparam warmv={warm}
.save v(vref) v(clk) v(clkb) v(p2) v(inp) v(inn) v(outp) v(outn) i(vsst) v(xdut.xref.d)
.tran 0.1n {tstop} 0 {tper/10}

.control
* the run's temperature, for its warm state
if $?temp
  alterparam wtemp = $temp
  alterparam wanted = 1
  reset
end

* warm-up
* Until the reference's start-up has released and the tail current's means over its last three
* chunks of at least 0.5 us and ten periods lie within 0.1% of each other. Ahead of the amplitude
* steps within 1% and loosely integrated: they read the settling error alone (0.00171% against
* 0.00160% after the 0.1% wait at tt, 20 MS/s, from a supply ramp), and the tail settles to 0.1%
* again after them, at the bench's own tolerances, before the Vref step. From a supply ramp the
* integration is loose until the start-up hold lets go, since no figure is read before it.
let band = 1e-2
option reltol=1e-2 chgtol=$&tolchg
if amplitudes eq 0
  let band = 1e-3
end
if warmv gt 0
  if amplitudes eq 0
    option reltol=$&tolrel
  end
  let tcheck = 3*chunk
  stop when time = $&tcheck
  run
else
  let dhalf = vddv/2
  let tarm = 2e-6
  stop when time = $&tarm
  run
  stop when v(xdut.xref.d) < $&dhalf
  resume
  delete all
  if amplitudes eq 0
    option reltol=$&tolrel
  end
  let points = length(time)
  let tcheck = max(4e-6, time[points - 1] + chunk)
  stop when time = $&tcheck
  resume
end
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
  if held lt vddv/2 and spread lt band*abs(mean3)
    break
  end
  let tcheck = tcheck + chunk
  stop when time = $&tcheck
  resume
end

* amplitude steps
* Differential output amplitudes (V) in order of the steps. They lie 0.05 V apart up to 0.3 V,
* fine enough to find a switch that conducts poorly over a tenth of a volt of one output's swing,
* as the CMFB's top-plate gates once did at ss_cold. The signs alternate, so that both polarities
* appear and each step follows the held output of the other sign. The negative ones stand in
* parentheses because compose reads "0.05 -0.1" as one difference. Each step cycle takes 11
* periods: its input is set a quarter period before its sampling phase (the next step's inside the
* hold), and CLK is held low from its amplify phase for 20 more phases.
if amplitudes gt 0
  compose steps values 0.05 (-0.1) 0.15 (-0.2) 0.25 (-0.3) 0.4
  let count = length(steps)
  let tstep = (floor(tcheck/tper) + 2)*tper
  let stop1 = tstep - 0.3*tper
  stop when time = $&stop1
  resume
  option reltol=1e-4 vntol=1e-7
  let tset = tstep - 0.25*tper
  stop when time = $&tset
  resume
  let high = steps[0]/4
  let low = -steps[0]/4
  alter vip dc = $&high
  alter vin dc = $&low
  let j = 0
  while j lt count
    let base = tstep + 11*j*tper
    let thold = base + 0.75*tper
    stop when time = $&thold
    resume
    alter ven dc = 0
    if j lt count - 1
      let tset = base + 5*tper
      stop when time = $&tset
      resume
      let next = j + 1
      let high = steps[next]/4
      let low = -steps[next]/4
      alter vip dc = $&high
      alter vin dc = $&low
    end
    let trelease = base + 10.75*tper
    stop when time = $&trelease
    resume
    alter ven dc = 1
    let j = j + 1
  end

* back to the input at VCM and the bench's own tolerances, until the tail has settled again
  let tend = tstep + (11*count + 0.25)*tper
  stop when time = $&tend
  resume
  alter vip dc = 0
  alter vin dc = 0
  option reltol=$&tolrel vntol=1e-6
  let tcheck = tend + 3*chunk
  let tagain = tend + 10e-6
  stop when time = $&tcheck
  resume
  while tcheck lt tagain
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
end

* the Vref step, at the next whole period but one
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
write vrefstep.raw v(vref) v(clk) v(clkb) v(p2) v(inp) v(inn) v(outp) v(outn) i(vsst)
.endc
.end
