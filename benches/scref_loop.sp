scref_loop: hb_scref loop gain, start-up, current and ripple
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

* Copy 2 (xac): loop gain. The SC loop has no DC state, so the arms are held in one phase
* (PB1 high: arm 1 on X, arm 2 at VSS; X keeps C2 + C1/2, its average capacitance) and the
* arms' average conductance C1*Fclk is put back as a bench resistor from X to VSS. That is the
* SC branch's equivalent well below Fclk (fc ~ 0.1 MHz << 5 MHz). C1 is taken from the kit's
* own MIM parameters and the arms' size (15.65 um squares, two arms), so the X pole sits where
* the switched branch puts it at every cap corner. Then X follows VREF through the loop
* (unity follower): H = V(X)/V(VREF), T = H/(1-H); fc where |T| = 1, PM = 180 + phase(T).
* The DC operating point must be the running one: the run fails (prints nothing) unless
* |V(X) - VREF| < 20 mV there.
.param carm={sw_cap_mim_ca*(15.65+sw_cap_mim_dw*1e6)*(15.65+sw_cap_mim_dw*1e6)}
Vdda vdda 0 dc {vdd}
Vrefa vrefa 0 dc 0.5 ac 1
Vspd1a spd1a 0 dc {spd1}
Vspd0a spd0a 0 dc {spd0}
Vp1a p1a 0 dc {vdd}
Vp2a p2a 0 dc 0
Vp1ba p1ba 0 dc 0
Vp2ba p2ba 0 dc {vdd}
Vla irefa 0 dc 0.7
xac vrefa p1a p1ba p2a p2ba spd1a spd0a irefa vdda 0 hb_scref
Rsc xac.x 0 {1/(2*carm*fclk)}
.nodeset v(xac.vbn)=0.45 v(xac.vbp)={vdd-0.9} v(xac.x)=0.5 v(xac.d)=0

.csparam tstop={tstop}
.csparam tper={tper}
.csparam trampv={tramp}
.csparam fclkv={fclk}
.csparam vddv={vdd}
.save i(vlt) v(xac.x) v(xac.vg) v(xac.vgf) v(xtr.d)

.control
* loop gain, copy xac
op
let vxop = v(xac.x)
if abs(vxop - 0.5) < 0.02
  ac dec 40 100 100e6
  let h = v(xac.x)
  let t = h/(1-h)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  let fr = frequency
  let nf = length(tmag)
  let kc = -1
  let k = 1
  while k < nf
    if tmag[k-1] >= 1
      if tmag[k] < 1
        let kc = k
        break
      end
    end
    let k = k + 1
  end
  if kc > 0
    let wa = ln(tmag[kc-1])/(ln(tmag[kc-1]) - ln(tmag[kc]))
    let lfc = ln(real(fr[kc-1])) + wa*(ln(real(fr[kc])) - ln(real(fr[kc-1])))
    let phc = tph[kc-1] + wa*(tph[kc] - tph[kc-1])
    let ref_pm_deg = 180 + phc
    let ref_fc_khz = exp(lfc)/1000
    print ref_pm_deg
    print ref_fc_khz
  end
* the output filter, VG to VGF, as the speed code sets it: its loss at 2 Fclk and its -3 dB corner
  let filter_db = db(v(xac.vgf)) - db(v(xac.vg))
  let ftwice = 2*fclkv
  let kc = -1
  let k2 = -1
  let k = 1
  while k < nf
    if filter_db[k-1] >= -3 and filter_db[k] < -3 and kc < 0
      let kc = k
    end
    if real(fr[k-1]) <= ftwice and real(fr[k]) > ftwice
      let k2 = k
    end
    let k = k + 1
  end
  if kc > 0 and k2 > 0
    let wa = (filter_db[kc-1] + 3)/(filter_db[kc-1] - filter_db[kc])
    let fcorner = exp(ln(real(fr[kc-1])) + wa*(ln(real(fr[kc])) - ln(real(fr[kc-1]))))
    let wb = (ln(ftwice) - ln(real(fr[k2-1])))/(ln(real(fr[k2])) - ln(real(fr[k2-1])))
    let filter_loss_db = -(filter_db[k2-1] + wb*(filter_db[k2] - filter_db[k2-1]))
    let filter_tau_us = 1e6/(2*pi*fcorner)
    print filter_loss_db
    print filter_tau_us
  end
else
  echo op not running: X at the operating point is $&vxop V
end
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
