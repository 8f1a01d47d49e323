settle: Housebias step settling, start-up, tail current and power (the architecture, section Benches)
* Supply ramp 0 -> vdd in 1 us with both clocks running and the input at VCM until the tail has
* settled; then a cycle sampling +0.2 V differential whose amplify phase is held (CLK low) for 20
* more normal phases while CLKB runs; reset; the same with -0.2 V. The post (hbflow.measure settle)
* reads settle.raw and prints error_pct, gain_error_pct, offset_mv, itail_ua, startup_us,
* ripple_pct, power_mw and ivcm_ua.
.param vdd=1.8 fclk=20e6
.param tper={1/fclk}
* Whole periods before the first step cycle: 22 us at either speed (440 or 110 periods), so that
* a start-up of up to 21.5 us (the limit is 20 us) still leaves 10 settled periods to average; a
* longer one prints no start-up figure. The .control block below tightens the tolerances at
* 21 us, a microsecond before the step cycle: change both together.
.param tpre=22u
.param npre={floor(tpre*fclk+0.5)}
.param tedge=0.1n
.param vid=0.2
.param tstep={npre*tper}
.param tstop={(npre+22)*tper+tper/4}

.include design/hb_switches.spice
.include design/housebias.spice

* Supplies ramp together; VDDA and VSST are their own sources so that their currents are apart.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vdda vdda 0 pwl(0 0 1u {vdd})
Vsst vsst 0 0
Vvcm vcm 0 pwl(0 0 1u {vdd/2})
Vref vref 0 pwl(0 0 1u 0.5)
Vspd spd 0 pwl(0 0 1u {fclk > 10e6 ? vdd : 0})

* Clocks: a unit clock, high in the first half of each period (phase 1), scaled by the ramping
* supply. CLKB runs throughout; CLK is gated low (en = 0) from a quarter period after each held
* phase starts until a quarter period before it ends, i.e. only while the unit clock is low.
Vck cku 0 pulse(0 1 0 {tedge} {tedge} {tper/2-tedge} {tper})
Ven en 0 pwl(0 1 {(npre+0.75)*tper} 1 {(npre+0.75)*tper+tedge} 0 {(npre+10.75)*tper} 0 {(npre+10.75)*tper+tedge} 1
+ {(npre+11.75)*tper} 1 {(npre+11.75)*tper+tedge} 0 {(npre+21.75)*tper} 0 {(npre+21.75)*tper+tedge} 1)
Bclkb clkb 0 v=v(cku)*v(vdd)
Bclk clk 0 v=v(cku)*v(en)*v(vdd)

* Input: VCM, then +vid differential from the amplify phase before the first step cycle, then
* -vid from inside the first hold, so that the second step cycle samples it.
Vip inp vcm pwl(0 0 {tstep-tper/4} 0 {tstep-tper/4+1n} {vid/2} {tstep+5*tper} {vid/2} {tstep+5*tper+1n} {-vid/2})
Vin inn vcm pwl(0 0 {tstep-tper/4} 0 {tstep-tper/4+1n} {-vid/2} {tstep+5*tper} {-vid/2} {tstep+5*tper+1n} {vid/2})

xdut inp inn outp outn vcm vref clk clkb spd vdda vsst vdd 0 housebias
* Next-stage load, 0.5 pF a side.
Clp outp 0 0.5p
Cln outn 0 0.5p
* P2 of the CLK phase generator, buffered out of the hierarchy for the post.
Ep2 p2 0 xdut.p2 0 1

* Tolerances: reltol = 2e-3 from the ramp through start-up (the tail figures need 0.5%), then
* reltol = 1e-4 and vntol = 0.1 uV from 21 us on, where the settling error is read to 0.01% of
* 0.4 V. (A whole run at 1e-4 takes several times longer for the same step figures.)
.options reltol=2e-3 vntol=1e-6 abstol=1e-12
.save v(clk) v(clkb) v(p2) v(inp) v(inn) v(outp) v(outn) i(vsst) v(vdd) i(vdd) v(vdda) i(vdda) i(vvcm)
.tran 0.1n {tstop} 0 {tper/10}

.control
stop when time = 21u
run
option reltol=1e-4 vntol=1e-7
resume
write settle.raw v(clk) v(clkb) v(p2) v(inp) v(inn) v(outp) v(outn) i(vsst) v(vdd) i(vdd) v(vdda) i(vdda) i(vvcm)
.endc
.end
