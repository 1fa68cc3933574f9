* Behavioural stand-ins for the leaf cells, with their ports, to test the lane's plumbing only

* PRIMITIVES
* Logic levels leave through 1 kohm into 20 fF, so edges take about 40 ps
.subckt logic_out level y vss
Rout level y 1k
Cout y vss 20f
.ends logic_out

* Latch that follows d while en is above the threshold
.subckt latch d en q vss threshold={vdd/2}
Bfollow vss q I = (0.5 + 0.5*tanh(40*(v(en) - threshold))) * 2m*(v(d) - v(q))
Chold q vss 10f
Rleak q vss 1g
.ends latch

* Flip-flop on the rising edge of clk; its two latches are never open together
.subckt flop d clk q vss
Bclkb clkb vss V = {vdd} - v(clk)
xmaster d clkb master vss latch threshold={2*vdd/3}
xslave master clk q vss latch threshold={2*vdd/3}
.ends flop

* CELLS
.subckt serialiser d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q vdd vss
.func hi(x) {0.5 + 0.5*tanh(20*(x - vdd/2))}
Bq level vss V = {vdd} * min(1, hi(v(d0))*hi(v(ph0))*(1-hi(v(ph1))) + hi(v(d1))*hi(v(ph1))*(1-hi(v(ph2)))
+ + hi(v(d2))*hi(v(ph2))*(1-hi(v(ph3))) + hi(v(d3))*hi(v(ph3))*(1-hi(v(ph4)))
+ + hi(v(d4))*hi(v(ph4))*(1-hi(v(ph5))) + hi(v(d5))*hi(v(ph5))*(1-hi(v(ph6)))
+ + hi(v(d6))*hi(v(ph6))*(1-hi(v(ph7))) + hi(v(d7))*hi(v(ph7))*(1-hi(v(ph0)))))
xout level q vss logic_out
.ends serialiser

.subckt pulse_generator clk clk90 enable pulse pulseb vdd vss
.func hi(x) {0.5 + 0.5*tanh(20*(x - vdd/2))}
Bpulse level vss V = {vdd} * hi(v(enable)) * (hi(v(clk)) + hi(v(clk90)) - 2*hi(v(clk))*hi(v(clk90)))
Bpulseb levelb vss V = {vdd} - v(level)
xout level pulse vss logic_out
xoutb levelb pulseb vss logic_out
.ends pulse_generator

.subckt coil_driver data pulse pulseb code0 code1 coilp coiln vdd vss
.func hi(x) {0.5 + 0.5*tanh(20*(x - vdd/2))}
Bopen open vss V = {vdd} - v(pulse)
xlatch data open held vss latch
Bdrive coiln coilp I = 1m * (1 + hi(v(code0)) + 2*hi(v(code1)) + 2*hi(v(code0))*hi(v(code1)))
+ * (v(pulse)/{vdd}) * (2*v(held)/{vdd} - 1)
Rshunt coilp coiln 170
Rbiasp coilp vss 5k
Rbiasn coiln vss 5k
.ends coil_driver

.subckt bias nbias vdd vss
Rtop vdd nbias 14k
Rbottom nbias vss 10k
.ends bias

.subckt preamp inp inn nbias mute outp outn vdd vss
Rdampp inp mid 50
Rdampn inn mid 50
Rtop vdd mid 8k
Rbottom mid vss 10k
Bp levelp vss V = 1.2 + 2*(v(inp) - v(inn))
Bn leveln vss V = 1.2 - 2*(v(inp) - v(inn))
Rp levelp outp 1k
Cp outp vss 15f
Rn leveln outn 1k
Cn outn vss 15f
.ends preamp

.subckt integrator inp inn nbias intg pchgb track outp outn vdd vss
.func hi(x) {0.5 + 0.5*tanh(20*(x - vdd/2))}
Bxp vss xp I = (1 - hi(v(pchgb)))*5m*({vdd} - v(xp)) - hi(v(pchgb))*hi(v(intg))*(100u - 1m*(v(inp) - v(inn)))
Bxn vss xn I = (1 - hi(v(pchgb)))*5m*({vdd} - v(xn)) - hi(v(pchgb))*hi(v(intg))*(100u + 1m*(v(inp) - v(inn)))
Cxp xp vss 100f
Cxn xn vss 100f
Rleakp xp vss 1g
Rleakn xn vss 1g
xsamplep xp track outp vss latch
xsamplen xn track outn vss latch
.ends integrator

.subckt window_generator clk clk90 intg_a pchgb_a track_a cmp_a intg_b pchgb_b track_b cmp_b vdd vss
.func hi(x) {0.5 + 0.5*tanh(20*(x - vdd/2))}
Bintg_a l1 vss V = {vdd} * hi(v(clk)) * (1 - hi(v(clk90)))
Btrack_a l2 vss V = {vdd} * (1 - hi(v(clk)) * hi(v(clk90)))
Bcmp_a l3 vss V = {vdd} * hi(v(clk90))
Bpchgb_a l4 vss V = {vdd} * (1 - (1 - hi(v(clk))) * hi(v(clk90)))
Bintg_b l5 vss V = {vdd} * (1 - hi(v(clk))) * hi(v(clk90))
Btrack_b l6 vss V = {vdd} * (1 - (1 - hi(v(clk))) * (1 - hi(v(clk90))))
Bcmp_b l7 vss V = {vdd} * (1 - hi(v(clk90)))
Bpchgb_b l8 vss V = {vdd} * (1 - hi(v(clk)) * (1 - hi(v(clk90))))
x1 l1 intg_a vss logic_out
x2 l2 track_a vss logic_out
x3 l3 cmp_a vss logic_out
x4 l4 pchgb_a vss logic_out
x5 l5 intg_b vss logic_out
x6 l6 track_b vss logic_out
x7 l7 cmp_b vss logic_out
x8 l8 pchgb_b vss logic_out
.ends window_generator

.subckt comparator inp inn clk trimp trimn out outb vdd vss
.func hi(x) {0.5 + 0.5*tanh(20*(x - vdd/2))}
* the clock is delayed 30 ps so the decision is taken after the integrator has stopped
Rdelay clk clkd 1.5k
Cdelay clkd vss 20f
Bsign sign vss V = {vdd} * (0.5 + 0.5*tanh(2000*(v(inp) - v(inn))))
xdecide sign clkd held vss flop
Bout level vss V = {vdd} * hi(v(held))
Boutb levelb vss V = {vdd} - v(level)
xout level out vss logic_out
xoutb levelb outb vss logic_out
Ctrimp trimp vss 1f
Ctrimn trimn vss 1f
.ends comparator

.subckt trim_dac t0 t1 t2 t3 t4 trimp trimn vdd vss
Rt0 t0 vss 1meg
Rt1 t1 vss 1meg
Rt2 t2 vss 1meg
Rt3 t3 vss 1meg
Rt4 t4 vss 1meg
Rtrimp trimp vss 1meg
Rtrimn trimn vss 1meg
.ends trim_dac

.subckt deserialiser din en0 en1 en2 en3 wclk q0 q1 q2 q3 vdd vss
xl0 din en0 l0 vss latch
xl1 din en1 l1 vss latch
xl2 din en2 l2 vss latch
xl3 din en3 l3 vss latch
xf0 l0 wclk f0 vss flop
xf1 l1 wclk f1 vss flop
xf2 l2 wclk f2 vss flop
xf3 l3 wclk f3 vss flop
xo0 f0 q0 vss logic_out
xo1 f1 q1 vss logic_out
xo2 f2 q2 vss logic_out
xo3 f3 q3 vss logic_out
.ends deserialiser

.subckt clock_divider clk slip en0 en1 en2 en3 wclk vdd vss
.func hi(x) {0.5 + 0.5*tanh(20*(x - vdd/2))}
* Johnson counter of two stages, reset-free: 00, 10, 11, 01
Bnext0 next0 vss V = {vdd} - v(s1)
xs0 next0 clk s0 vss flop
xs1 s0 clk s1 vss flop
Be0 l0 vss V = {vdd} * (1 - hi(v(s0))) * (1 - hi(v(s1)))
Be1 l1 vss V = {vdd} * hi(v(s0)) * (1 - hi(v(s1)))
Be2 l2 vss V = {vdd} * hi(v(s0)) * hi(v(s1))
Be3 l3 vss V = {vdd} * (1 - hi(v(s0))) * hi(v(s1))
Bw lw vss V = {vdd} * (1 - hi(v(s1)))
* the enables trail the word clock by about 100 ps, so the retiming flops take the last word
Ro0 l0 en0 5k
Ro1 l1 en1 5k
Ro2 l2 en2 5k
Ro3 l3 en3 5k
Co0 en0 vss 20f
Co1 en1 vss 20f
Co2 en2 vss 20f
Co3 en3 vss 20f
xow lw wclk vss logic_out
Rslip slip vss 1meg
.ends clock_divider

.subckt phase_interpolator q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 clk clk90 vdd vss
.func hi(x) {0.5 + 0.5*tanh(20*(x - vdd/2))}
Bcode code vss V = hi(v(p0)) + 2*hi(v(p1)) + 4*hi(v(p2)) + 8*hi(v(p3)) + 16*hi(v(p4)) + 32*hi(v(p5))
Bclk l0 vss V = {vdd} * u(sin(2*pi*800e6*(time - {t0} - 20p - v(code)*1.25n/64)))
Bclk90 l1 vss V = {vdd} * u(sin(2*pi*800e6*(time - {t0} - 20p - (v(code) + 16)*1.25n/64)))
xo0 l0 clk vss logic_out
xo1 l1 clk90 vss logic_out
Rq0 q0 vss 1meg
.ends phase_interpolator

.subckt strobe_receiver inp inn out vdd vss
Bout level vss V = {vdd} * (0.5 + 0.5*tanh(200*(v(inp) - v(inn))))
xout level out vss logic_out
.ends strobe_receiver
