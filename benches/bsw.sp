bsw: on-resistance of one hb_bsw over VCM +-0.2 V, clocked as in use
.param vdd=1.8 fclk=20e6
* Five copies of hb_bsw, terminal A of each held at one level VCM + (-0.2, -0.1, 0, +0.1, +0.2) V,
* VCM = vdd/2. B goes through an ideal 1 kohm to A + 10 mV, so about 10 uA flows through the
* switch while it is on: Ron = (V(B) - V(A)) / I, I = (V(A) + 10 mV - V(B)) / 1 kohm. The switch
* runs from ideal complementary ON/ONB pulses at {fclk}, 50% duty, so the boot capacitor charges
* and discharges as in use; Ron is the mean over the second half of the fourth on phase (after
* three full cycles; the saved vectors are linearized on the .tran step, and 1000 below is rt).
* While off, B rests at A + 10 mV, so the switch never leaves its range.
* Prints ron_max_ohm and ron_min_ohm over the five levels.
.param vcm={vdd/2} dv=0.01 rt=1k per={1/fclk}
.include design/hb_bsw.spice
Vdd vdd 0 pwl(0 0 20n {vdd})
Von on 0 pulse(0 {vdd} {per} 0.1n 0.1n {per/2-0.1n} {per})
Vonb onb 0 pulse({vdd} 0 {per} 0.1n 0.1n {per/2-0.1n} {per})
Va1 a1 0 {vcm-0.2}
Va2 a2 0 {vcm-0.1}
Va3 a3 0 {vcm}
Va4 a4 0 {vcm+0.1}
Va5 a5 0 {vcm+0.2}
Vt1 t1 0 {vcm-0.2+dv}
Vt2 t2 0 {vcm-0.1+dv}
Vt3 t3 0 {vcm+dv}
Vt4 t4 0 {vcm+0.1+dv}
Vt5 t5 0 {vcm+0.2+dv}
R1 b1 t1 {rt}
R2 b2 t2 {rt}
R3 b3 t3 {rt}
R4 b4 t4 {rt}
R5 b5 t5 {rt}
X1 a1 b1 on onb vdd 0 hb_bsw
X2 a2 b2 on onb vdd 0 hb_bsw
X3 a3 b3 on onb vdd 0 hb_bsw
X4 a4 b4 on onb vdd 0 hb_bsw
X5 a5 b5 on onb vdd 0 hb_bsw
.save v(a1) v(a2) v(a3) v(a4) v(a5) v(b1) v(b2) v(b3) v(b4) v(b5) v(t1) v(t2) v(t3) v(t4) v(t5)
.tran {per/500} {4.5*per}
.control
run
linearize
let n = length(time)
let i0 = floor(n*4.25/4.5)
let i1 = floor(n*4.48/4.5)
let ron = vector(5)
let ron[0] = 1000*mean(v(b1)[$&i0,$&i1] - v(a1)[$&i0,$&i1])/mean(v(t1)[$&i0,$&i1] - v(b1)[$&i0,$&i1])
let ron[1] = 1000*mean(v(b2)[$&i0,$&i1] - v(a2)[$&i0,$&i1])/mean(v(t2)[$&i0,$&i1] - v(b2)[$&i0,$&i1])
let ron[2] = 1000*mean(v(b3)[$&i0,$&i1] - v(a3)[$&i0,$&i1])/mean(v(t3)[$&i0,$&i1] - v(b3)[$&i0,$&i1])
let ron[3] = 1000*mean(v(b4)[$&i0,$&i1] - v(a4)[$&i0,$&i1])/mean(v(t4)[$&i0,$&i1] - v(b4)[$&i0,$&i1])
let ron[4] = 1000*mean(v(b5)[$&i0,$&i1] - v(a5)[$&i0,$&i1])/mean(v(t5)[$&i0,$&i1] - v(b5)[$&i0,$&i1])
echo "Ron (ohm) at VCM-0.2, -0.1, 0, +0.1, +0.2 V:" $&ron
let rmax = vecmax(ron)
let rmin = vecmin(ron)
echo "ron_max_ohm = $&rmax"
echo "ron_min_ohm = $&rmin"
.endc
.end
