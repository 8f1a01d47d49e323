settle: step settling, start-up, tail current and power of the stage
.param vdd=1.8 fclk=20e6
.param tper={1/fclk}
.param tedge=0.1n
.param vid=0.2

* The steps start once the tail current has settled (see the control block), and by 30 us (1.5
* times the start-up limit) plus ten periods at the latest, so a start-up that misses still prints.
.param tlast={30u+11*tper}
.param tstop={tlast+25*tper}

.include design/hb_switches.spice
.include design/housebias.spice
.include benches/clock_buffer.spice

* supplies
* A mismatch sample, which runs at tt and 27 C, starts with its supplies up and hb_scref in its
* running state at tt and the run's clock (warm = 1: benches/warm_state.spice and the .ic lines of
* benches/warm_stage.ic, make warm-state); so does a run with wstart = 1. The corners' runs start
* from a supply ramp, where the same lines hold those nodes at 0 V, as the ramp does.
.param wstart={mc_mm_switch} wtemp=27 wclk={fclk}
.include benches/warm_state.spice
.param warm={wstart*warm_known}
.include benches/warm_stage.ic
Vdd vdd 0 pwl(0 {warm*vdd} 1u {vdd})
Vdda vdda 0 pwl(0 {warm*vdd} 1u {vdd})
Vddc vddc 0 pwl(0 {warm*vdd} 1u {vdd})
Vsst vsst 0 0
Vspd1 spd1 0 pwl(0 {warm*(fclk > 15e6 ? vdd : 0)} 1u {fclk > 15e6 ? vdd : 0})
Vspd0 spd0 0 pwl(0 {warm*(fclk > 7.5e6 && fclk < 15e6 ? vdd : 0)} 1u {fclk > 7.5e6 && fclk < 15e6 ? vdd : 0})

* common mode and reference
* VCM comes from the ADC's buffer (200 ohm) with 10 pF of decoupling at the pin; VREF from a
* 10 kohm tap with 2 pF.
Vvcm vcms 0 pwl(0 {warm*vdd/2} 1u {vdd/2})
Rvcm vcms vcm 200
Cvcm vcm 0 10p
Vref vrefs 0 pwl(0 {warm*0.5} 1u 0.5)
Rref vrefs vref 10k
Cref vref 0 2p

* clocks
* Logic-level sources through the ADC's clock buffers, each on 20 fF of route. CLK is gated low
* (en = 0) for 20 phases after each step cycle's sampling phase, while CLKB runs on.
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

* tolerances
* Gear integration with a tight charge tolerance: the per-period tail current and start-up then
* move by under 0.1% and one period when tightened further (make tolerance), where trapezoidal
* integration at reltol 2e-3 read the current 0.35% high, its ringing at the clock edges rectified
* by the weak-inversion devices. The step cycles run at reltol 1e-4, since the settling error is
* read to 0.001% of 0.4 V.
.param tolrel=3e-3 tolchg=3e-15
.csparam tolrel={tolrel}
.csparam tolchg={tolchg}
.options method=gear vntol=1e-6 abstol=1e-12 klu
.csparam tper={tper}
.csparam tlast={tlast}
.csparam chunk={max(0.5u,10*tper)}
.csparam vid={vid}
.csparam vddv={vdd}
.csparam mismatch={mc_mm_switch}
.csparam warmv={warm}
.save v(clk) v(clkb) v(p2) v(inp) v(inn) v(outp) v(outn) i(vsst) v(vdd) i(vdd) v(vdda) i(vdda) i(vvcm) v(xdut.xref.d)
.tran 0.1n {tstop} 0 {tper/10}

.control
* A mismatch sample, which the rows read for its settling error and offset alone, is integrated
* loosely until its steps. A run from hb_scref's running state (see the supplies) is checked from its
* third chunk. The corners' runs keep the bench's tolerances throughout, since the start-up and tail
* figures come from them.
option reltol=$&tolrel chgtol=$&tolchg
let tcheck = 4e-6
if mismatch gt 0
  option reltol=1e-2
end
if warmv gt 0
  let tcheck = 3*chunk
end
stop when time = $&tcheck
run

* start-up, until the reference's start-up has released and the tail current's means over its last
* three chunks of at least 0.5 us and ten periods lie within 0.1% of each other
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

* step cycles, from the next whole period but one
let tstep = (floor(tcheck/tper) + 2)*tper
let events = vector(7)
let events[0] = tstep - 0.3*tper
let events[1] = tstep - 0.25*tper
let events[2] = tstep + 0.75*tper
let events[3] = tstep + 5*tper
let events[4] = tstep + 10.75*tper
let events[5] = tstep + 11.75*tper
let events[6] = tstep + 21.75*tper
let high = vid/2
let low = -vid/2
let k = 0
while k lt 7
  let tnext = events[k]
  stop when time = $&tnext
  resume
  if k eq 0
    option reltol=1e-4 vntol=1e-7
  end
  if k eq 1
    alter vip dc = $&high
    alter vin dc = $&low
  end
  if k eq 3
    alter vip dc = $&low
    alter vin dc = $&high
  end
  if k eq 2 or k eq 5
    alter ven dc = 0
  end
  if k eq 4 or k eq 6
    alter ven dc = 1
  end
  let k = k + 1
end
let tend = tstep + 22.25*tper
stop when time = $&tend
resume
write settle.raw v(clk) v(clkb) v(p2) v(inp) v(inn) v(outp) v(outn) i(vsst) v(vdd) i(vdd) v(vdda) i(vdda) i(vvcm) v(xdut.xref.d)
.endc
.end
