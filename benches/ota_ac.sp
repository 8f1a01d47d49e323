* ota_ac: open-loop AC of hb_ota with hb_cbias, from terminal quantities only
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
* CL,eff a side
Clp outp 0 0.96p
Cln outn 0 0.96p

* differential drive about VCMI; the 1 F low-pass closes the Vod loop only below about 1 Hz
Eod od 0 outp outn 1
Rdcl od odf 1e6
Cdcl odf 0 1
Vt vt 0 {vodt}
Efb vd1 0 vt odf {kfb}
Vac vd vd1 dc 0 ac 1
Einp inp1 vcmi vd 0 0.5
Einn inn vcmi vd 0 -0.5
Vmi inp1 inp 0

* SC CMFB law with DC elements
Bcm vcmfb 0 V = v(vbpl) + 0.5*(v(outp)+v(outn)) - {vdd/2}

.control
set num_threads=1
op
echo output levels: outp $&v(outp) outn $&v(outn) vcmfb $&v(vcmfb)
ac dec 40 1k 20g
let ad = v(outp)-v(outn)
let addb = db(ad)
let dc_gain_db = addb[0]
print dc_gain_db
meas ac gbw_hz when addb=0 > /dev/null
let gbw_mhz = gbw_hz/1e6
print gbw_mhz
* input capacitance a side: v(inp) is half the differential source
let icim = imag(i(vmi))
meas ac icin find icim at=10e6 > /dev/null
let cin_ff = icin/(2*pi*10e6*0.5)*1e15
print cin_ff
.endc
.end
