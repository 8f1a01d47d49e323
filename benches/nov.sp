nov: hb_nov driving the switch network of the stage, timing of its phases
.param vdd=1.8 fclk=20e6
* One hb_nov on an ideal {fclk} clock (50% duty, 50 ps edges), loaded as in use: its six outputs
* drive one hb_switches (twelve hb_bsw with their boot circuits, the four 0.5 pF capacitors) and,
* for the CMFB's plain TGs, 25 fF (kit MIM) on each of P1, P1B, P2 and P2B (0.1 pF in all).
* The network's signal nodes are held by ideal sources as in a settled stage: INP/INN at
* VCM +-0.1 V, OUTP/OUTN at VCM +-0.2 V, VCMI at 0.6 V, 0.1 pF on SP/SN for the OTA's input pair.
* Figures, from the fifth and sixth clock periods (saved from 4 periods on, the waveforms are
* linearized on a 2 ps grid and each crossing is found by counting samples above a threshold in a window that holds one
* edge, so no measure can fail and feed a later line):
*   gap_ns       least gap between P1 and P2 at mid-swing, both ways (P1 fall to P2 rise,
*                P2 fall to P1 rise)
*   p1e_lead_ns  P1E's fall before P1's fall, at mid-swing
*   edge_ns      slowest 10-90% edge of P1, P1B, P2, P2B (both directions)
*   amp_ns       phase-2 window: P2 high at mid-swing (budget T/2 - gap)
*   idd_ua       mean supply current of hb_nov and hb_switches' boot circuits over two periods
* The step limit is 10 ps: with 20 ps, trapezoidal integration stopped at tt on "timestep too
* small" at a P1E edge (node vvcmi#branch).
.param vcm={vdd/2} per={1/fclk}
.include design/hb_nov.spice
.include design/hb_bsw.spice
.include design/hb_switches.spice
Vdd vdd 0 pwl(0 0 20n {vdd})
Vclk clk 0 pulse(0 {vdd} {per} 50p 50p {per/2-50p} {per})
Vinp inp 0 {vcm+0.1}
Vinn inn 0 {vcm-0.1}
Voutp outp 0 {vcm+0.2}
Voutn outn 0 {vcm-0.2}
Vvcm vcm 0 {vcm}
Vvcmi vcmi 0 0.6
Csp sp 0 0.1p
Csn sn 0 0.1p
XNOV clk p1 p1b p1e p1eb p2 p2b vdd 0 hb_nov
XSW inp inn sp sn outp outn vcm vcmi p1 p1b p1e p1eb p2 p2b vdd 0 hb_switches
XL1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XL2 p1b 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XL3 p2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XL4 p2b 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2b) i(vdd)
.tran 2p {6*per} {4*per} 10p
.control
run
linearize
let np = length(time)
let t00 = time[0]
let dt = (time[np-1] - t00)/(np-1)
let per = time[np-1]/6
let vm = v(vdd)[np-1]/2
let v10 = 0.2*vm
let v90 = 1.8*vm
* window F: CLK falls at 4.5 periods (P1E, P1 fall; P2 rises); window R: CLK rises at 5 periods
let f0 = floor((4.5*per - t00)/dt)
let f1 = f0 + floor(10e-9/dt)
let r0 = floor((5*per - t00)/dt)
let r1 = r0 + floor(10e-9/dt)
let wlen = (f1 - f0)*dt
* each signal must sit at its rail at both ends of its window (one edge inside), or nothing prints
let ok = 1
let ok = ok and (v(p1)[f0] gt v90) and (v(p1)[f1] lt v10) and (v(p1e)[f0] gt v90) and (v(p1e)[f1] lt v10)
let ok = ok and (v(p2)[f0] lt v10) and (v(p2)[f1] gt v90) and (v(p1b)[f0] lt v10) and (v(p1b)[f1] gt v90)
let ok = ok and (v(p2b)[f0] gt v90) and (v(p2b)[f1] lt v10)
let ok = ok and (v(p2)[r0] gt v90) and (v(p2)[r1] lt v10) and (v(p1)[r0] lt v10) and (v(p1)[r1] gt v90)
let ok = ok and (v(p1b)[r0] gt v90) and (v(p1b)[r1] lt v10) and (v(p2b)[r0] lt v10) and (v(p2b)[r1] gt v90)
* time above mid-swing in each window
let hp1f = dt*mean(v(p1)[$&f0,$&f1] gt vm)*(f1-f0+1)
let hp1ef = dt*mean(v(p1e)[$&f0,$&f1] gt vm)*(f1-f0+1)
let hp2f = dt*mean(v(p2)[$&f0,$&f1] gt vm)*(f1-f0+1)
let hp2r = dt*mean(v(p2)[$&r0,$&r1] gt vm)*(r1-r0+1)
let hp1r = dt*mean(v(p1)[$&r0,$&r1] gt vm)*(r1-r0+1)
* crossing times from the start of each window
let tp1fall = hp1f
let tp1efall = hp1ef
let tp2rise = wlen - hp2f
let tp2fall = hp2r
let tp1rise = wlen - hp1r
let gap1 = tp2rise - tp1fall
let gap2 = tp1rise - tp2fall
let gap = gap1
if gap2 lt gap1
  let gap = gap2
end
let lead = tp1fall - tp1efall
let amp = (r0 - f0)*dt + tp2fall - tp2rise
* 10-90% edges: dt * (samples above 10% - samples above 90%), either direction
let edges = vector(8)
let edges[0] = dt*(f1-f0+1)*(mean(v(p1)[$&f0,$&f1] gt v10) - mean(v(p1)[$&f0,$&f1] gt v90))
let edges[1] = dt*(f1-f0+1)*(mean(v(p1b)[$&f0,$&f1] gt v10) - mean(v(p1b)[$&f0,$&f1] gt v90))
let edges[2] = dt*(f1-f0+1)*(mean(v(p2)[$&f0,$&f1] gt v10) - mean(v(p2)[$&f0,$&f1] gt v90))
let edges[3] = dt*(f1-f0+1)*(mean(v(p2b)[$&f0,$&f1] gt v10) - mean(v(p2b)[$&f0,$&f1] gt v90))
let edges[4] = dt*(r1-r0+1)*(mean(v(p1)[$&r0,$&r1] gt v10) - mean(v(p1)[$&r0,$&r1] gt v90))
let edges[5] = dt*(r1-r0+1)*(mean(v(p1b)[$&r0,$&r1] gt v10) - mean(v(p1b)[$&r0,$&r1] gt v90))
let edges[6] = dt*(r1-r0+1)*(mean(v(p2)[$&r0,$&r1] gt v10) - mean(v(p2)[$&r0,$&r1] gt v90))
let edges[7] = dt*(r1-r0+1)*(mean(v(p2b)[$&r0,$&r1] gt v10) - mean(v(p2b)[$&r0,$&r1] gt v90))
let edge = vecmax(edges)
* supply current over the last two whole periods (the saved run starts at 4 periods)
let i0 = 0
let i1 = np - 1
let idd = -mean(i(vdd)[$&i0,$&i1])
if ok
  let gap_ns = gap*1e9
  let lead_ns = lead*1e9
  let edge_ns = edge*1e9
  let amp_ns = amp*1e9
  let idd_ua = idd*1e6
  echo "P1 fall to P2 rise, P2 fall to P1 rise (ns):" $&gap1 $&gap2
  echo "10-90% edges P1 P1B P2 P2B at CLK fall, then at CLK rise (s):" $&edges
  echo "gap_ns = $&gap_ns"
  echo "p1e_lead_ns = $&lead_ns"
  echo "edge_ns = $&edge_ns"
  echo "amp_ns = $&amp_ns"
  echo "idd_ua = $&idd_ua"
else
  echo "nov: a phase did not switch as expected in its window; no figures"
end
.endc
.end
