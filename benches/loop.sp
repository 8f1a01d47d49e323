loop: differential loop gain of the stage in the amplify phase, switches held
* The loop is broken by a differential Tian probe between hb_ota's outputs (OA, OB) and the
* feedback network. The switched steady state has no DC solution of its own, so 1 GH inductors
* carry it (SP/SN to VCMI + Vout - VCM, VCMFB to VBPL + Vocm - VCM); they are open at the loop's
* frequencies. IREF is a DC current taken from a transient copy of hb_scref run first with the
* stage unpowered. The deck stops with an Error line unless |Vocm - VCM| < 10 mV and |Vod| < 5 mV.
* The noise is an estimate: the .noise output over 1 kHz-10 GHz referred to the input by the gain
* of 2, with the sampled kT/C of 1 pF a side added in power.
.param vdd=1.8 fclk=20e6
.param tper={1/fclk}
.param tedge=0.1n
.param tgap=1n
.param irefdc={1e-12*fclk*0.5}
.param refon=1
.param vdds={vdd*(1-refon)}

.include design/hb_switches.spice

* supplies and references
* VCM from the ADC's buffer (200 ohm) with 10 pF of decoupling, as in the settle bench.
Vdd vdd 0 {vdds}
Vvcm vcms 0 {vdds/2}
Rvcm vcms vcm 200
Cvcm vcm 0 10p
Vref vref 0 0.5
Vsst vsst 0 0

* reference copy, on its own supply (refon = 0 turns it off)
* It starts with its supply up and in its running state at the run's supply, temperature and clock
* (benches/warm_state.spice, make warm-state), once the control block has set wanted and wtemp;
* without a state for them, from a supply ramp.
.param wanted=0 wtemp=27 wclk={fclk}
.include benches/warm_state.spice
.param warmc={wanted*warm_known*refon}
.include benches/warm_copy.ic
Vddr vddr 0 pwl(0 {warmc*vdd} 1u {vdd*refon})
Vspd1r spd1r 0 pwl(0 {warmc*(fclk > 15e6 ? vdd : 0)} 1u {fclk > 15e6 ? vdd*refon : 0})
Vspd0r spd0r 0 pwl(0 {warmc*(fclk > 7.5e6 && fclk < 15e6 ? vdd : 0)} 1u {fclk > 7.5e6 && fclk < 15e6 ? vdd*refon : 0})
* Non-overlapping unit phases: PB1 high in the first half period, PB2 in the second, tgap apart.
Vu1 u1 0 pulse(0 1 {tgap/2} {tedge} {tedge} {tper/2-tgap-tedge} {tper})
Vu2 u2 0 pulse(0 1 {tper/2+tgap/2} {tedge} {tedge} {tper/2-tgap-tedge} {tper})
Bpb1 pb1 0 v=v(u1)*v(vddr)
Bpb1b pb1b 0 v=(1-v(u1))*v(vddr)
Bpb2 pb2 0 v=v(u2)*v(vddr)
Bpb2b pb2b 0 v=(1-v(u2))*v(vddr)
xrefc vref pb1 pb1b pb2 pb2b spd1r spd0r irefc vddr 0 hb_scref
Virefc irefc irefl 0
xbiasc irefl vbtc vbnc vbpc vbplc vcmic vddr 0 hb_cbias

* amplify phase
Iref vdd irefn {irefdc*(1-refon)}
xbias irefn vbt vbn vbp vbpl vcmi vdd 0 hb_cbias
* OTA inputs crossed as in the top: SP drives INN, SN drives INP.
xota sn sp oa ob vcmfb vbt vbn vbp vdd vsst 0 hb_ota
* Tian probe, differential: voltage sources from the network side (+) to the OTA side, current
* injected into the network side.
Vpa outp oa dc 0 ac 0
Vpb outn ob dc 0 ac 0
Ipa 0 outp dc 0 ac 0
Ipb 0 outn dc 0 ac 0
* Phase 2 held: P1 = P1E = 0, P2 = VDD.
Vp1 p1 0 0
Vp1b p1b 0 {vdds}
Vp1e p1e 0 0
Vp1eb p1eb 0 {vdds}
Vp2 p2 0 {vdds}
Vp2b p2b 0 0
xcmfb outp outn vcm vbpl vcmfb p1 p1b p2 p2b vdd 0 hb_cmfb
xsw vcm vcm sp sn outp outn vcm vcmi p1 p1b p1e p1eb p2 p2b vdd 0 hb_switches
Clp outp 0 0.5p
Cln outn 0 0.5p
* wire estimates as in the top
CWSP sp 0 5f
CWSN sn 0 5f
CWOUTP outp 0 15f
CWOUTN outn 0 15f
CWVCMFB vcmfb 0 8f
CWVBT vbt 0 10f
CWVBN vbn 0 10f
CWVBP vbp 0 10f
CWVBPL vbpl 0 10f
CWVCMI vcmi 0 10f
* DC-only elements
* transfer sweep
* Vkfb = 0 opens the differential DC loop and Vdi then drives the OTA's input directly, so a
* sweep of Vdi reads the loaded OTA's static transfer; in the other analyses Vkfb = 1, Vdi = 0.
Vkfb kfb 0 dc 1
Vdi vdi 0 dc 0
Bfp efp 0 v=v(vcmi)+v(kfb)*(v(outp)-v(vcm))-v(vdi)/2
Lfp efp sp 1G
Bfn efn 0 v=v(vcmi)+v(kfb)*(v(outn)-v(vcm))+v(vdi)/2
Lfn efn sn 1G
Bcm ecm 0 v=v(vbpl)+(v(outp)+v(outn))/2-v(vcm)
Lcm ecm vcmfb 1G
* The phase-2 switches' bootstrapped gates: in operation each holds V(A) + kboot*VDD, the charge
* its boot capacitor took in phase 1 shared with the gate side (kboot 0.78-0.83 in hb_bsw).
* Held as DC levels their boot capacitors have no charge, so these DC-only elements give it.
.param kboot=0.78
Bg5p eg5p 0 v=v(outp)+kboot*v(vdd)
Lg5p eg5p xsw.xs5p.g 1G
Bg5n eg5n 0 v=v(outn)+kboot*v(vdd)
Lg5n eg5n xsw.xs5n.g 1G
Bg6p eg6p 0 v=v(vcm)+kboot*v(vdd)
Lg6p eg6p xsw.xs6p.g 1G
Bg6n eg6n 0 v=v(vcm)+kboot*v(vdd)
Lg6n eg6n xsw.xs6n.g 1G
* The temperature of the run, for kT/C, and the clock frequency, for the control block.
Btemp tc 0 v=temper
Bfclk nfclk 0 v={fclk}
.csparam vddv={vdd}
.csparam chunk={max(0.5u,10*tper)}
.csparam warmv={warmc}
* The run reaches a whole microsecond past the last check, which pauses inside it, never at its end.
.tran 0.5n 31u

* The extracted core's operating point needs a start near its solution: without one the Newton
* solve fails and the fallback ends off DC (Vocm 0.28-0.88 V low at tt, 17 mV low at ss, -40 C,
* res and cap low). The bias lines start where the transient copy's hb_cbias settled.
.param guessbt=0 guessbn=0 guessbp=0 guessbpl=0 guesscmi=0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(oa)={vdd/2} v(ob)={vdd/2}
.nodeset v(vbt)={guessbt} v(vbn)={guessbn} v(vbp)={guessbp} v(vbpl)={guessbpl} v(vcmfb)={guessbpl}
.nodeset v(vcmi)={guesscmi} v(sp)={guesscmi} v(sn)={guesscmi}

.control
* the run's temperature, for the copy's warm state
if $?temp
  alterparam wtemp = $temp
  alterparam wanted = 1
  reset
end

* reference transient
* It runs until the copy's start-up has released and the means of IREF over its last three chunks
* of at least 0.5 us and ten periods lie within 0.1% of each other, or to 30 us (1.5 times the
* start-up limit); IREF is the mean of the last chunk, and a copy still held is named in the log.
* Once the means lie within 1% and approach geometrically (each step under 0.9 of the one before),
* the approach's limit m3 + d2 r/(1 - r) stands in for IREF as soon as two successive limits agree
* within 0.05%: at tt, 20 MS/s, from a supply ramp, it lies 0.17% under the 0.1% wait's last-chunk
* mean, which still sits on the creep after the hold lets go.
save i(virefc) v(nfclk) v(vbtc) v(vbnc) v(vbpc) v(vbplc) v(vcmic) v(xrefc.d)
let lastlimit = 0
set extrapolated = 0
if warmv gt 0
  option reltol=1e-3
  let tcheck = 3*chunk
  stop when time = $&tcheck
  run
else
* From a supply ramp the integration is loose until the start-up hold lets go: nothing before it is
* read, and IREF settles after it at the default tolerance.
  option reltol=1e-2
  let dhalf = vddv/2
  let tarm = 2e-6
  stop when time = $&tarm
  run
  stop when v(xrefc.d) < $&dhalf
  resume
  delete all
  option reltol=1e-3
  let points = length(time)
  let tcheck = max(4e-6, time[points - 1] + chunk)
  stop when time = $&tcheck
  resume
end
while tcheck lt 30e-6 - chunk/2
  let points = length(time)
  let tnow = time[points - 1]
  let ta = tnow - 3*chunk
  let tb = tnow - 2*chunk
  let tc = tnow - chunk
  meas tran mean1 avg i(virefc) from=$&ta to=$&tb > /dev/null
  meas tran mean2 avg i(virefc) from=$&tb to=$&tc > /dev/null
  meas tran mean3 avg i(virefc) from=$&tc to=$&tnow > /dev/null
  meas tran held find v(xrefc.d) at=$&tc > /dev/null
  let means = vector(3)
  let means[0] = mean1
  let means[1] = mean2
  let means[2] = mean3
  let spread = vecmax(means) - vecmin(means)
  if held lt vddv/2 and spread lt 1e-3*abs(mean3)
    break
  end
  let d1 = mean2 - mean1
  let d2 = mean3 - mean2
  let ratio = 0
  if abs(d1) gt 0
    let ratio = d2/d1
  end
  if ratio gt 0 and ratio lt 0.9
    let limit = mean3 + d2*ratio/(1 - ratio)
    if held lt vddv/2 and spread lt 1e-2*abs(mean3) and abs(limit - lastlimit) lt 5e-4*abs(limit)
      set extrapolated = 1
      break
    end
    let lastlimit = limit
  else
    let lastlimit = 0
  end
  let tcheck = tcheck + chunk
  stop when time = $&tcheck
  resume
end
* No stop condition of the transient outlives it, to interrupt the analyses below.
delete all
let points = length(time)
let tnow = time[points - 1]
meas tran heldend find v(xrefc.d) at=$&tnow > /dev/null
if heldend ge vddv/2
  echo reference copy still held by its start-up at the end of its transient: IREF is its preset's
end
let tfrom = tnow - chunk
let tguess = tnow - 0.1e-6
meas tran iref_tran avg i(virefc) from=$&tfrom to=$&tnow
if $extrapolated eq 1
  let iref_tran = limit
  echo IREF taken as the limit of its geometric approach
end
alterparam irefdc = $&iref_tran
foreach line bt bn bp bpl cmi
  meas tran guess$line find v(v{$line}c) at=$&tguess > /dev/null
end
alterparam guessbt = $&guessbt
alterparam guessbn = $&guessbn
alterparam guessbp = $&guessbp
alterparam guessbpl = $&guessbpl
alterparam guesscmi = $&guesscmi
alterparam refon = 0
reset
save all
op
let vocm_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
let vod_mv = 1000*(v(outp)-v(outn))
let tkelvin = v(tc)+273.15
print vocm_mv vod_mv
if abs(vocm_mv) >= 10 or abs(vod_mv) >= 5
  echo "Error: loop bench operating point out of range (need |Vocm - VCM| < 10 mV, |Vod| < 5 mV)"
else
  let itail_ua = 1e6*i(vsst)
  print itail_ua
  alter vpa acmag=0.5
  alter vpb acmag=-0.5
  ac dec 40 1k 10g
  let vx1 = v(outp)-v(outn)
  let ip1 = i(vpa)-i(vpb)
  alter vpa acmag=0
  alter vpb acmag=0
  alter ipa acmag=0.5
  alter ipb acmag=-0.5
  ac dec 40 1k 10g
  let vx2 = v(outp)-v(outn)
  let ip2 = i(vpa)-i(vpb)
* beta from the current-injection run, where OA = OUTP as in the closed stage (in the voltage
* run the probe's swing at OA would leak into SP through the OTA and read as a lower beta)
  let bfb = mag((v(sp)-v(sn))/(v(outp)-v(outn)))
  let tl = -1/(1-1/(2*(ac1.ip1*vx2 - ac1.vx1*ip2) + ac1.vx1 + ip2))
  let tdb = db(tl)
  let tph = cph(tl)*180/pi
  write loop_ac.raw tl tdb tph
  meas ac ugf_hz when tdb=0 fall=1
  meas ac ph_ugf find tph when tdb=0 fall=1
  meas ac t0_db find tdb at=1k
  meas ac beta find bfb at=1k
  let pm_deg = 180+ph_ugf
  let ugf_mhz = ugf_hz/1e6
  let dc_gain_db = t0_db-20*log10(beta)
  print pm_deg ugf_mhz dc_gain_db
  alter ipa acmag=0
  alter ipb acmag=0
  alter vpa acmag=1
  noise v(outp,outn) vpa dec 20 1k 10g
  let ktc_uv = 1e6*sqrt(2*1.380649e-23*op1.tkelvin/1e-12)
  let amp_uv = 1e6*onoise_total/2
  let noise_in_uvrms = sqrt(ktc_uv^2+amp_uv^2)
  print amp_uv ktc_uv noise_in_uvrms
  set wr_singlescale
  alter vkfb dc=0
* Each half in 4 uV steps to 0.4 mV, where the output is within 0.65 V at every corner but ss_hot,
* then in 20 uV steps to 1 mV: past its clipping most points need gmin stepping, and at tt, 20 MS/s
* the 150 points from 0.4 to 1 mV took 19 of each half's 24 s in 4 uV steps.
  dc vdi 0 0.4m 4u
  let vout = v(oa)-v(ob)
  let vid = v(sn)-v(sp)
  set wr_vecnames
  unset appendwrite
  wrdata transfer_up.txt vout vid
  dc vdi 0.42m 1m 20u
  let vout = v(oa)-v(ob)
  let vid = v(sn)-v(sp)
  unset wr_vecnames
  set appendwrite
  wrdata transfer_up.txt vout vid
  dc vdi 0 -0.4m -4u
  let vout = v(oa)-v(ob)
  let vid = v(sn)-v(sp)
  set wr_vecnames
  unset appendwrite
  wrdata transfer_down.txt vout vid
  dc vdi -0.42m -1m -20u
  let vout = v(oa)-v(ob)
  let vid = v(sn)-v(sp)
  unset wr_vecnames
  set appendwrite
  wrdata transfer_down.txt vout vid
end
.endc
.end
