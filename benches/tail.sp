tail: tail current at 20 MS/s over 10 and 5 MS/s
* One copy of the stage is run at 20 MS/s, then after alterparam and reset at 10 and at 5 MS/s, the
* speed code following the clock; a run keeps its mismatch sample across all three, so the ratios
* are one circuit's. Two copies
* in one transient took over 20 minutes a corner, the 5 MS/s copy being solved at every time point
* of the 20 MS/s one. The row has no fclk of its own.
.param vdd=1.8 fclk=20e6
.param fsel=20e6
.param tedge=0.1n

* Each run ends once the tail current has settled (see the control block), and at 30 us (1.5
* times the start-up limit) plus twenty periods at the latest, so a start-up that misses still prints.
.param tlast={30u+21/fsel}

.include design/hb_switches.spice
.include design/housebias.spice
.include benches/clock_buffer.spice

* supplies
* Each speed starts with its supplies up and hb_scref in its running state at the run's supply,
* temperature and clock (benches/warm_state.spice, make warm-state), once the control block has set
* wanted and wtemp; without a state for them, from a supply ramp.
.param wanted=0 wtemp=27 wclk={fsel}
.include benches/warm_state.spice
.param warm={wanted*warm_known}
.include benches/warm_stage.ic
Vdd vdd 0 pwl(0 {warm*vdd} 1u {vdd})
Vdda vdda 0 pwl(0 {warm*vdd} 1u {vdd})
Vddc vddc 0 pwl(0 {warm*vdd} 1u {vdd})
Vsst vsst 0 0
Vspd1 spd1 0 pwl(0 {warm*(fsel > 15e6 ? vdd : 0)} 1u {fsel > 15e6 ? vdd : 0})
Vspd0 spd0 0 pwl(0 {warm*(fsel > 7.5e6 && fsel < 15e6 ? vdd : 0)} 1u {fsel > 7.5e6 && fsel < 15e6 ? vdd : 0})

* common mode and reference, as in the settle bench
Vvcm vcms 0 pwl(0 {warm*vdd/2} 1u {vdd/2})
Rvcm vcms vcm 200
Cvcm vcm 0 10p
Vref vrefs 0 pwl(0 {warm*0.5} 1u 0.5)
Rref vrefs vref 10k
Cref vref 0 2p

* clocks, CLK and CLKB from one buffer
Vck cku 0 pulse(0 1 0 {tedge} {tedge} {0.5/fsel-tedge} {1/fsel})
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
.csparam vddv={vdd}
.csparam warmv={warm}
.save v(clkb) i(vsst) v(xdut.xref.d)
.tran 0.1n {tlast} 0 5n

.control
* Each speed until the tail current's means over its last three chunks of at least 0.5 us and ten
* periods lie within 0.1% of each other, with the reference's start-up released. From a supply ramp
* the integration is loose until the start-up hold lets go: the ratio is read from the settled tails
* alone.
if $?temp
  alterparam wtemp = $temp
  alterparam wanted = 1
end
foreach speed 20 10 5
  if $speed eq 10
    alterparam fsel=10e6
  end
  if $speed eq 5
    alterparam fsel=5e6
  end
  reset
  setplot const
  let chunk = 10e-6/$speed
  let tlast = 30e-6 + 21e-6/$speed
  delete all
  if warmv gt 0
    option reltol=$&tolrel chgtol=$&tolchg
    let tcheck = 3*chunk
    stop when time = $&tcheck
    run
  else
    option reltol=1e-2 chgtol=$&tolchg
    let dhalf = vddv/2
    let tarm = 2e-6
    stop when time = $&tarm
    run
    stop when v(xdut.xref.d) < $&dhalf
    resume
    delete all
    option reltol=$&tolrel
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
    if held lt vddv/2 and spread lt 1e-3*abs(mean3)
      break
    end
    let tcheck = tcheck + chunk
    stop when time = $&tcheck
    resume
  end
  write tail{$speed}.raw v(clkb) i(vsst)
end
.endc
.end
