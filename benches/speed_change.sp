speed_change: the reference's current after changes of sample rate, to and from 5 and 10 MS/s
.param vdd=1.8 fclk=20e6
.param tstop=130u

.include design/hb_scref.spice
.include design/hb_nov.spice
.include design/hb_cbias.spice
.include benches/clock_buffer.spice

* supplies and reference
Vdd vdd 0 pwl(0 0 1u {vdd})
Vrefs vrefs 0 pwl(0 0 1u 0.5)
Rref vrefs vref 10k
Cref vref 0 2p

* clocks and speed code
* The ADC's three clocks, chosen by Vsel1 and Vsel0 while all are low (200 ns - 10 ns after a
* common edge), so the buffer never sees a runt pulse. SPD1 and SPD0 follow the selects.
Vck20 ck20 0 pulse(0 1 0 0.2n 0.2n 24.8n 50n)
Vck10 ck10 0 pulse(0 1 0 0.2n 0.2n 49.8n 100n)
Vck5 ck5 0 pulse(0 1 0 0.2n 0.2n 99.8n 200n)
Vsel1 sel1 0 dc 1
Vsel0 sel0 0 dc 0
Bck ckl 0 v=(v(sel1)*v(ck20)+(1-v(sel1))*(v(sel0)*v(ck10)+(1-v(sel0))*v(ck5)))*v(vdd)
xbuf ckl clkb vdd 0 bench_clock_buffer
Cclkb clkb 0 20f
Bspd1 spd1 0 v={vdd}*v(sel1)
Bspd0 spd0 0 v={vdd}*v(sel0)

* reference and its load
xnov clkb p1 p1b p1e p1eb p2 p2b vdd 0 hb_nov
xref vref p1 p1b p2 p2b spd1 spd0 iref vdd 0 hb_scref
Vl iref irefl 0
xbias irefl vbt vbn vbp vbpl vcmi vdd 0 hb_cbias

* tolerances
* Gear with a tight charge tolerance, as in the tail benches, so the per-period current is not
* shifted by ringing at the clock edges.
.param tolrel=3e-3 tolchg=3e-15
.csparam tolrel={tolrel}
.csparam tolchg={tolchg}
.csparam vddv={vdd}
.options method=gear vntol=1e-6 abstol=1e-12 klu
.save i(vl) v(sel1) v(sel0) v(spd1) v(spd0) v(clkb) v(xref.d)
.tran 0.1n {tstop} 0 5n

.control
option reltol=$&tolrel chgtol=$&tolchg

* settle, then switch
* Each state runs until the start-up has released and the means of IREF over three chunks of
* 1 us lie within 0.1% of each other (at most 25 us), then the clocks and the speed code change at
* the next joint low time, through 5, 20, 10 and back to 20 MS/s.
compose code1 values 1 0 1 0 1
compose code0 values 0 0 0 1 0
let chunk = 1e-6
let tcheck = 4e-6
let state = 0
stop when time = $&tcheck
run
while state lt 5
  let points = length(time)
  let tnow = time[points - 1]
  let ta = tnow - 3*chunk
  let tb = tnow - 2*chunk
  let tc = tnow - chunk
  meas tran mean1 avg i(vl) from=$&ta to=$&tb > /dev/null
  meas tran mean2 avg i(vl) from=$&tb to=$&tc > /dev/null
  meas tran mean3 avg i(vl) from=$&tc to=$&tnow > /dev/null
  meas tran held find v(xref.d) at=$&tc > /dev/null
  let means = vector(3)
  let means[0] = mean1
  let means[1] = mean2
  let means[2] = mean3
  let spread = vecmax(means) - vecmin(means)
  if state eq 0
    let tlimit = 25e-6
  end
  if (held lt vddv/2 and spread lt 1e-3*abs(mean3)) or tnow ge tlimit
    if state eq 4
      break
    end
    let tswitch = (floor(tnow/200e-9) + 2)*200e-9 - 10e-9
    stop when time = $&tswitch
    resume
    let state = state + 1
    let next1 = code1[state]
    let next0 = code0[state]
    alter vsel1 dc = $&next1
    alter vsel0 dc = $&next0
    let tlimit = tswitch + 25e-6
    let tcheck = tswitch + 3*chunk
  else
    let tcheck = tcheck + chunk
  end
  stop when time = $&tcheck
  resume
end
write speed_change.raw i(vl) v(sel1) v(sel0) v(spd1) v(spd0) v(clkb)
.endc
.end
