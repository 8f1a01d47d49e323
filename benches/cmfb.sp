cmfb: hb_cmfb alone in steady clocking, error of its common-mode law
.param vdd=1.8 fclk=20e6
.param vcm={vdd/2} vbpl={vdd-1.17} vocm={vcm+0.03} vod=0.4 rout=1.5k per={1/fclk}
.include design/hb_nov.spice
.include design/hb_cmfb.spice

* supplies and phases
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
XNOV clk p1 p1b p1e p1eb p2 p2b vdd 0 hb_nov

* settled OTA outputs
* The outputs sit at the full +-0.4 V differential swing, 30 mV above VCM in common mode. 1.5 kohm
* is the OTA's closed-loop output resistance, 1/(beta*gm) with beta 0.45 and gm 1.5 mS a side; each
* output also carries the next stage's 0.5 pF.
Vop op 0 {vocm+vod/2}
Von on 0 {vocm-vod/2}
Rop op outp {rout}
Ron on outn {rout}
Cop outp 0 0.5p
Con outn 0 0.5p

* references
* VBPL is hb_cbias's load gate voltage at tt (0.63 V at 1.8 V), kept at the same drop from VDD.
Vvcm vcm 0 {vcm}
Vvbpl vbpl 0 {vbpl}

* OTA loads on VCMFB
Vdl dl 0 {vdd-0.3}
XLP dl vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XLN dl vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

XDUT outp outn vcm vbpl vcmfb p1 p1b p2 p2b vdd 0 hb_cmfb

* convergence
* VCMFB starts at VBPL, 30 mV off its law, so a CMFB that does not refresh fails. With the
* outputs held, each cycle corrects only 2Cr/(2Cr + 2Cc + Cgate), about 4% with the loads' 0.9 pF
* of gate at tt, so the run is 128 cycles: the start is then below 0.5% of its size.
.ic v(vcmfb)={vbpl}
.save v(vcmfb) v(vbpl) v(vcm) v(outp) v(outn)
.tran {per/1000} {128*per} 0 {per/100}

* law error over the last whole period
.control
run
linearize
let law = v(vcmfb) - v(vbpl) - (v(outp) + v(outn))/2 + v(vcm)
let points = length(time)
let last = points - 1
let first = last - floor(points/128)
let law_error_mv = 1000*abs(mean(law[$&first,$&last]))
echo "law_error_mv = $&law_error_mv"
.endc
.end
