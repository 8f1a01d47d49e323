* ota: design bench of hb_ota with hb_cbias (the OTA's design run, finding R5)
* hb_cbias fed by an ideal IREF = 16*C1*fclk*Vref/16 = 1e-12*fclk*0.5 A, driving hb_ota with
* VSST tied to 0 through a 0 V source. Inputs at VCMI plus a differential source. The output CM is
* held by the SC CMFB's own law realised with DC elements: VCMFB = VBPL + Vocm - VCM, so
* vocm_err_mv is the CM error that VBPL alone leaves (it is VBPL's accuracy, 1:1).
* Each output loaded by CL,eff = 0.96 pF (the architecture, section Budgets).
* Figures (all from the schematic):
*   gmid_pair     gm/ID of XM1 at the quiescent point (BSIM4 gm and id of the device)
*   gm_ms         gm of XM1 (one side); itail_ua = I(VSST); ibias_ua = hb_cbias's own I(VDD)
*   vocm_err_mv   output CM minus VCM with VCMFB = VBPL + Vocm - VCM
*   margin_min_mv least Vds - Vdsat over XM1..XM9 at Vod = 0 and +-0.4 V (+-0.2 V a side, Vod held
*                 by a DC-only loop); the log names the device ("least margin: device ...")
*   dc_gain_db    differential open-loop gain at 1 kHz; gbw_mhz its unity-gain frequency
*   cout_ff       the OTA's own output capacitance a side, from |Ad| at 10 MHz, beyond the 0.96 pF
*   pm45_deg      180 + phase of Ad where 0.45*|Ad| = 1: an estimate of the amplify-phase phase
*                 margin without the switch network (the loop bench measures the real one)
*   p2_mhz        where the phase of Ad reaches -135 deg: the non-dominant pole, about
*   cin_ff        input capacitance a side, Im(I(INP))/(w*V(INP)) at 10 MHz, differential drive
.param vdd=1.8 fclk=20e6
.param vodt=0 kfb=1000
.include design/hb_cbias.spice
.include design/hb_ota.spice

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vdda vdda 0 {vdd}
Iref vdd iref {1e-12*fclk*0.5}
xb iref vbt vbn vbp vbpl vcmi vddb 0 hb_cbias
xdut inp inn outp outn vcmfb vbt vbn vbp vdda vsst 0 hb_ota
Vsst vsst 0 0
Clp outp 0 0.96p
Cln outn 0 0.96p

* differential input vd about VCMI: AC source in series with a DC-only loop that holds Vod at vodt
* (the 1 F low-pass opens it for AC: open-loop gain at 1 kHz is unaffected, and an offset under
* mismatch cannot rail the outputs)
Eod od 0 outp outn 1
Rdcl od odf 1e6
Cdcl odf 0 1
Vt vt 0 {vodt}
Efb vd1 0 vt odf {kfb}
Vac vd vd1 dc 0 ac 1
Einp inp1 vcmi vd 0 0.5
Einn inn vcmi vd 0 -0.5
Vmi inp1 inp 0

* SC CMFB law with DC elements (bench only)
Bcm vcmfb 0 V = v(vbpl) + 0.5*(v(outp)+v(outn)) - {vdd/2}

.save v(outp) v(outn) v(vbpl) v(vcmfb) v(vcmi) v(vbn) v(vbp) v(vbt) v(vddb) i(vsst) i(vddb) i(vmi)
.save v(xdut.tail) v(xdut.d1) v(xdut.d2) v(xdut.p1) v(xdut.p2)

.control
set num_threads=1
* quiescent operating point
op
let vddv = v(vddb)
let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let id1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let gmid_pair = gm1/id1
let gm_ms = gm1*1e3
set gm1v = "$&gm1"
let itail_ua = i(vsst)*1e6
let vocm_err_mv = (0.5*(v(outp)+v(outn)) - 0.5*vddv)*1e3
let ibias_ua = -i(vddb)*1e6
print gmid_pair gm_ms itail_ua vocm_err_mv ibias_ua
echo bias: vbt $&v(vbt) vbn $&v(vbn) vbp $&v(vbp) vbpl $&v(vbpl) vcmi $&v(vcmi) vcmfb $&v(vcmfb)
echo nodes: tail $&v(xdut.tail) d1 $&v(xdut.d1) p1 $&v(xdut.p1) outp $&v(outp) outn $&v(outn)
* margins at Vod = 0 and +-0.4 V
set mminv = 10
set mdev = none
set mvo = none
foreach vo 0 0.4 -0.4
  alterparam vodt=$vo
  reset
  op
  let mg = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  echo margin vod $vo xm1 $&mg
  if mg < $mminv
    set mminv = "$&mg"
    set mdev = xm1
    set mvo = $vo
  end
  let mg = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  echo margin vod $vo xm2 $&mg
  if mg < $mminv
    set mminv = "$&mg"
    set mdev = xm2
    set mvo = $vo
  end
  let mg = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  echo margin vod $vo xm3 $&mg
  if mg < $mminv
    set mminv = "$&mg"
    set mdev = xm3
    set mvo = $vo
  end
  let mg = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat])
  echo margin vod $vo xm4 $&mg
  if mg < $mminv
    set mminv = "$&mg"
    set mdev = xm4
    set mvo = $vo
  end
  let mg = abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  echo margin vod $vo xm9 $&mg
  if mg < $mminv
    set mminv = "$&mg"
    set mdev = xm9
    set mvo = $vo
  end
  let mg = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat])
  echo margin vod $vo xm5 $&mg
  if mg < $mminv
    set mminv = "$&mg"
    set mdev = xm5
    set mvo = $vo
  end
  let mg = abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat])
  echo margin vod $vo xm6 $&mg
  if mg < $mminv
    set mminv = "$&mg"
    set mdev = xm6
    set mvo = $vo
  end
  let mg = abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat])
  echo margin vod $vo xm7 $&mg
  if mg < $mminv
    set mminv = "$&mg"
    set mdev = xm7
    set mvo = $vo
  end
  let mg = abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8[vdsat])
  echo margin vod $vo xm8 $&mg
  if mg < $mminv
    set mminv = "$&mg"
    set mdev = xm8
    set mvo = $vo
  end
  echo vod $vo: outp $&v(outp) outn $&v(outn)
end
let margin_min_mv = $mminv*1e3
print margin_min_mv
echo least margin: device $mdev at vod $mvo V
* open-loop AC with the 0.96 pF loads
alterparam vodt=0
reset
ac dec 40 1k 20g
let ad = v(outp)-v(outn)
let addb = db(ad)
let adph = cph(ad)*180/pi
let dc_gain_db = addb[0]
print dc_gain_db
meas ac gbw_mhz_hz when addb=0 > /dev/null
let gbw_mhz = gbw_mhz_hz/1e6
print gbw_mhz
* the OTA's own output capacitance a side, from the dominant-pole region (|Ad| at 10 MHz)
let admag = mag(ad)
meas ac ad10 find admag at=10e6 > /dev/null
let cout_ff = ($gm1v/(2*pi*ad10*10e6) - 0.96e-12)*1e15
print cout_ff
* loop gain at beta = 0.45 without the switch network: phase margin estimate
let lgdb = addb + db(0.45)
meas ac f45 when lgdb=0 > /dev/null
meas ac ph45 find adph at=f45 > /dev/null
let pm45_deg = 180 + ph45
print pm45_deg
* non-dominant pole estimate: where the phase reaches -135 deg
meas ac p2_hz when adph=-135 > /dev/null
let p2_mhz = p2_hz/1e6
print p2_mhz
* input capacitance a side: AC current into INP (v(inp) = +0.5 of the differential source)
let icim = imag(i(vmi))
meas ac icin find icim at=10e6 > /dev/null
let cin_ff = icin/(2*pi*10e6*0.5)*1e15
print cin_ff
.endc
.end
