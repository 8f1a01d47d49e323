scref_ac: hb_scref loop gain and output filter
.param vdd=1.8 fclk=20e6
.param spd1={fclk > 15e6 ? vdd : 0}
.param spd0={fclk > 7.5e6 && fclk < 15e6 ? vdd : 0}
.include design/hb_scref.spice

* loop gain: the SC loop has no DC state, so the arms are held in one phase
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

.csparam fclkv={fclk}
.save v(xac.x) v(xac.vg) v(xac.vgf)

.control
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
.endc
.end
