clock divider and both deserialisers behind the window generator and two comparators, with slips
.include sources.spice

* SLIP
* The shared drivers have no single pulse, so slip gets the same 40 ps edges behind 200 ohm here.
* Pulses of the 100 MHz logic, 5 and 10 ns wide, rise 0.1, 0.45, 0.8, 1.15, 0.625 and 0.02 ns after a
* rising edge of clk. The last rise, 0.3 ns after an edge, stays high to the end of the run.
.subckt bench_slip out vss
Vsource drive vss pwl(0 0
+ 7.35n 0 7.39n {vdd} 12.35n {vdd} 12.39n 0
+ 28.95n 0 28.99n {vdd} 38.95n {vdd} 38.99n 0
+ 51.8n 0 51.84n {vdd} 56.8n {vdd} 56.84n 0
+ 73.4n 0 73.44n {vdd} 83.4n {vdd} 83.44n 0
+ 95.375n 0 95.415n {vdd} 100.375n {vdd} 100.415n 0
+ 116.02n 0 116.06n {vdd} 126.02n {vdd} 126.06n 0
+ 143.8n 0 143.84n {vdd})
Rsource drive out 200
.ends bench_slip

* SUPPLIES
Vdd vdd 0 {vdd}
Vdivider vdd vdd_divider 0
Vdeserialisers vdd vdd_deserialisers 0
Vdecisions vdd vdd_decisions 0

* SAMPLING CLOCKS
* clk and clk90 stand in for the phase interpolator, with its route to three cells
.param cycle={2*ui}
xclock clk 0 bench_clock delay={t0} period={cycle}
xclock90 clk90 0 bench_clock delay={t0+cycle/4} period={cycle}
Croute_clk clk 0 6f
Croute_clk90 clk90 0 6f

* DECISIONS
* The comparators are clocked by the window generator, so their decisions follow the corner through
* the real cells. Each input is the sampler's hold cap, here a bench source 200 mV below vdd in common
* mode, which changes 180 ps after the rising edge of clk (path A) or its falling edge (path B), while
* that path's comparator is reset. The input is 200 mV on even cycles and 10 mV on odd cycles, so the
* decisions alternate between the quick and the late end of the comparator's delay, and a late one
* followed by a quick one is valid for the shortest time. Path A repeats 1 1 0 1 0 and path B
* 1 1 1 0 0 1 0, so with the slips every slot sees both levels at both ends.
.param common={vdd-0.2}
.param large=0.2 small=0.01
.param hl={common+large/2} ll={common-large/2} hs={common+small/2} ls={common-small/2}
Vinput_pa drive_pa 0 pwl(0 {ls} 40p {hl} {1*cycle} {hl} {1*cycle+40p} {hs} {2*cycle} {hs} {2*cycle+40p} {ll}
+ {3*cycle} {ll} {3*cycle+40p} {hs} {4*cycle} {hs} {4*cycle+40p} {ll} {5*cycle} {ll} {5*cycle+40p} {hs}
+ {6*cycle} {hs} {6*cycle+40p} {hl} {7*cycle} {hl} {7*cycle+40p} {ls} {8*cycle} {ls} {8*cycle+40p} {hl}
+ {9*cycle} {hl} {9*cycle+40p} {ls} {10*cycle} {ls}) r=0 td={t0+200p}
Vinput_na drive_na 0 pwl(0 {hs} 40p {ll} {1*cycle} {ll} {1*cycle+40p} {ls} {2*cycle} {ls} {2*cycle+40p} {hl}
+ {3*cycle} {hl} {3*cycle+40p} {ls} {4*cycle} {ls} {4*cycle+40p} {hl} {5*cycle} {hl} {5*cycle+40p} {ls}
+ {6*cycle} {ls} {6*cycle+40p} {ll} {7*cycle} {ll} {7*cycle+40p} {hs} {8*cycle} {hs} {8*cycle+40p} {ll}
+ {9*cycle} {ll} {9*cycle+40p} {hs} {10*cycle} {hs}) r=0 td={t0+200p}
Vinput_pb drive_pb 0 pwl(0 {ls} 40p {hl} {1*cycle} {hl} {1*cycle+40p} {hs} {2*cycle} {hs} {2*cycle+40p} {hl}
+ {3*cycle} {hl} {3*cycle+40p} {ls} {4*cycle} {ls} {4*cycle+40p} {ll} {5*cycle} {ll} {5*cycle+40p} {hs}
+ {6*cycle} {hs} {6*cycle+40p} {ll} {7*cycle} {ll} {7*cycle+40p} {hs} {8*cycle} {hs} {8*cycle+40p} {hl}
+ {9*cycle} {hl} {9*cycle+40p} {hs} {10*cycle} {hs} {10*cycle+40p} {ll} {11*cycle} {ll} {11*cycle+40p} {ls}
+ {12*cycle} {ls} {12*cycle+40p} {hl} {13*cycle} {hl} {13*cycle+40p} {ls} {14*cycle} {ls}) r=0 td={t0+cycle/2+200p}
Vinput_nb drive_nb 0 pwl(0 {hs} 40p {ll} {1*cycle} {ll} {1*cycle+40p} {ls} {2*cycle} {ls} {2*cycle+40p} {ll}
+ {3*cycle} {ll} {3*cycle+40p} {hs} {4*cycle} {hs} {4*cycle+40p} {hl} {5*cycle} {hl} {5*cycle+40p} {ls}
+ {6*cycle} {ls} {6*cycle+40p} {hl} {7*cycle} {hl} {7*cycle+40p} {ls} {8*cycle} {ls} {8*cycle+40p} {ll}
+ {9*cycle} {ll} {9*cycle+40p} {ls} {10*cycle} {ls} {10*cycle+40p} {hl} {11*cycle} {hl} {11*cycle+40p} {hs}
+ {12*cycle} {hs} {12*cycle+40p} {ll} {13*cycle} {ll} {13*cycle+40p} {hs} {14*cycle} {hs}) r=0 td={t0+cycle/2+200p}
Rinput_pa drive_pa inp_a 200
Rinput_na drive_na inn_a 200
Rinput_pb drive_pb inp_b 200
Rinput_nb drive_nb inn_b 200

xwindows clk clk90 intg_a pchgb_a track_a cmp_a intg_b pchgb_b track_b cmp_b vdd_decisions 0 window_generator
xcomparator_a inp_a inn_a cmp_a trimp_a trimn_a dina decb_a vdd_decisions 0 comparator
xtrim_a low low low low high trimp_a trimn_a vdd_decisions 0 trim_dac
xcomparator_b inp_b inn_b cmp_b trimp_b trimn_b dinb decb_b vdd_decisions 0 comparator
xtrim_b low low low low high trimp_b trimn_b vdd_decisions 0 trim_dac
xlow low 0 bench_level level=0
xhigh high 0 bench_level level={vdd}

* Integrator clock inputs and route on the windows the comparators do not use
Cintg_a intg_a 0 15f
Cpchgb_a pchgb_a 0 12f
Ctrack_a track_a 0 12f
Cintg_b intg_b 0 15f
Cpchgb_b pchgb_b 0 12f
Ctrack_b track_b 0 12f
Croute_cmp_a cmp_a 0 3f
Croute_cmp_b cmp_b 0 3f
Croute_dina dina 0 3f
Croute_dinb dinb 0 3f

* DIVIDER
xslip slip 0 bench_slip
xdivider clk slip en0 en1 en2 en3 wclk vdd_divider 0 clock_divider
Croute_en0 en0 0 3f
Croute_en1 en1 0 3f
Croute_en2 en2 0 3f
Croute_en3 en3 0 3f
Croute_wclk wclk 0 10f

* DESERIALISERS
* Their outputs carry the 2:1 stage of the logic, about 5 fF a bit and route
xpatha dina en0 en1 en2 en3 wclk qa0 qa1 qa2 qa3 vdd_deserialisers 0 deserialiser
xpathb dinb en0 en1 en2 en3 wclk qb0 qb1 qb2 qb3 vdd_deserialisers 0 deserialiser
Cqa0 qa0 0 7f
Cqa1 qa1 0 7f
Cqa2 qa2 0 7f
Cqa3 qa3 0 7f
Cqb0 qb0 0 7f
Cqb1 qb1 0 7f
Cqb2 qb2 0 7f
Cqb3 qb3 0 7f

* The time step is held under 20 ps in place of the default 10 ps. That halves the run and moves the
* decisions and the latch edges by at most 5 ps.
.control
set num_threads=1
tran 10p 156n 0 20p
write divider.raw v(vdd) v(clk) v(slip) v(en0) v(en1) v(en2) v(en3) v(wclk) v(dina) v(dinb)
+ v(cmp_a) v(cmp_b) v(inp_a) v(inn_a) v(inp_b) v(inn_b)
+ v(xpatha.en0t) v(xpatha.en1t) v(xpatha.en2t) v(xpatha.en3t)
+ v(xpathb.en0t) v(xpathb.en1t) v(xpathb.en2t) v(xpathb.en3t)
+ v(qa0) v(qa1) v(qa2) v(qa3) v(qb0) v(qb1) v(qb2) v(qb3) i(vdivider) i(vdeserialisers)
* CPU of the run, read by CI
rusage time
.endc
.end
