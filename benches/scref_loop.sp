scref_loop: hb_scref start-up, current and ripple
.param vdd=1.8 fclk=20e6
.param spd1={fclk > 15e6 ? vdd : 0}
.param spd0={fclk > 7.5e6 && fclk < 15e6 ? vdd : 0}
.param tper={1/fclk}
.param tramp=1u
.param tstop={32u + tramp}
.include design/hb_scref.spice
.include design/hb_nov.spice
.include design/hb_cbias.spice
.include benches/clock_buffer.spice

* start-up copy: supply ramp, CLKB through a clock buffer and hb_nov, IREF into hb_cbias
Vddt vddt 0 pwl(0 0 {tramp} {vdd})
Vreft vrefs 0 pwl(0 0 {tramp} 0.5)
Rreft vrefs vreft 10k
Creft vreft 0 2p
Vspd1t spd1t 0 pwl(0 0 {tramp} {spd1})
Vspd0t spd0t 0 pwl(0 0 {tramp} {spd0})
Vckt ckt 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5*tper-0.2n} {tper})
xbuft ckt clkbt vddt 0 bench_clock_buffer
Cclkbt clkbt 0 20f
xnovt clkbt p1t p1bt p1et p1ebt p2t p2bt vddt 0 hb_nov
xtr vreft p1t p1bt p2t p2bt spd1t spd0t ireft vddt 0 hb_scref
Vlt ireft irefb 0
xbiast irefb vbtt vbnt vbpt vbplt vcmit vddt 0 hb_cbias

.csparam tstop={tstop}
.csparam tper={tper}
.csparam trampv={tramp}
.csparam vddv={vdd}
.save i(vlt) v(xtr.d)

.control
* start-up, current and ripple, copy xtr
let dtl = tper/400
let tmx = tper/50
tran $&dtl $&tstop 0 $&tmx
* The start-up hold must have released (D low at the end): IREF settled under the preset alone is
* not a start-up, and then no startup_us is printed.
let dend = v(xtr.d)[length(v(xtr.d)) - 1]
set refreleased = 0
let dhalf = vddv/2
if dend lt dhalf
  meas tran ref_release_s when v(xtr.d)=$&dhalf fall=last
  let ref_release_us = ref_release_s*1e6
  print ref_release_us
  set refreleased = 1
  set releasetime = "$&ref_release_s"
else
  echo the start-up hold has not released by the end of the run
end
linearize i(vlt)
let dtl = tper/400
let ii = i(vlt)
let q = integ(ii)
let npp = floor(tper/dtl + 0.5)
let kmax = floor((length(q)-1)/npp)
let means = vector(kmax)
let k = 1
while k <= kmax
  let means[k-1] = (q[k*npp] - q[(k-1)*npp])/tper
  let k = k + 1
end
let ifin = (q[kmax*npp] - q[(kmax-10)*npp])/(10*tper)
let kbad = 0
let k = kmax
while k >= 1
  if abs(means[k-1]/ifin - 1) > 0.01
    let kbad = k
    break
  end
  let k = k - 1
end
let iref_ua = ifin*1e6
let seg = ii[(kmax-10)*npp,kmax*npp]
let ripple_pct = 100*(vecmax(seg) - vecmin(seg))/ifin
print iref_ua
print ripple_pct
let peak_ratio = vecmax(means)/ifin
print peak_ratio
* the last whole period that ends before the hold lets go
if $refreleased eq 1
  let krel = floor($releasetime/tper)
  if krel ge 1
    let release_ratio = means[krel - 1]/ifin
    print release_ratio
  end
end
* Count from 1 us before the ramp's end, so the default 1 us ramp counts from t = 0.
if kbad < kmax - 10 and $refreleased eq 1
  let startup_us = (kbad*tper - trampv)*1e6 + 1
  print startup_us
else
  echo not settled or not released within the run: no startup_us
end
* the same to 0.1%, as the stage benches wait after power-on
let kbad3 = 0
let k = kmax
while k >= 1
  if abs(means[k-1]/ifin - 1) > 0.001
    let kbad3 = k
    break
  end
  let k = k - 1
end
if kbad3 < kmax - 10 and $refreleased eq 1
  let settle_us = (kbad3*tper - trampv)*1e6 + 1
  print settle_us
else
  echo not settled to 0.1% or not released within the run: no settle_us
end
.endc
.end
