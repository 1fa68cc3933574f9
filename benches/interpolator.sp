phase interpolator through all 64 codes, loaded by the window generator and the clock divider
.include sources.spice

* Each code is held for codehold. The codes count up from 0 at codestart, so after code 63 the
* count wraps and code 0 comes back once more.
.param codestart=4n
.param codehold=3.8n
.param codeedge=100p

* CODE BIT
* One bit of the counting code, with finite edges behind the 1 kohm of a static level
.subckt bench_codebit out vss span=1
Vsource drive vss pulse(0 {vdd} {codestart+span*codehold-codeedge/2} {codeedge} {codeedge}
+ {span*codehold-codeedge} {2*span*codehold})
Rsource drive out 1k
.ends bench_codebit

* SUPPLIES
* One source, with an ammeter for each cell
Vdd vdd 0 {vdd}
Vinterpolator vdd vdd_interpolator 0
Vwindow vdd vdd_window 0
Vdivider vdd vdd_divider 0

* PHASES AND CODES
xphases q0 q1 q2 q3 q4 q5 q6 q7 0 bench_rxphases
xp0 p0 0 bench_codebit span=1
xp1 p1 0 bench_codebit span=2
xp2 p2 0 bench_codebit span=4
xp3 p3 0 bench_codebit span=8
xp4 p4 0 bench_codebit span=16
xp5 p5 0 bench_codebit span=32

* INTERPOLATOR
xinterpolator q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 clk clk90 vdd_interpolator 0 phase_interpolator
Croute_clk clk 0 8f
Croute_clk90 clk90 0 6f

* LOADS
* The window generator and the divider are the real cells. The window outputs carry 10 fF each, the
* clock input of an integrator or comparator (6 to 7 fF) and route; the divider outputs carry 8 fF,
* two deserialiser inputs and route.
xwindow clk clk90 intg_a pchgb_a track_a cmp_a intg_b pchgb_b track_b cmp_b vdd_window 0 window_generator
Cintg_a intg_a 0 10f
Cpchgb_a pchgb_a 0 10f
Ctrack_a track_a 0 10f
Ccmp_a cmp_a 0 10f
Cintg_b intg_b 0 10f
Cpchgb_b pchgb_b 0 10f
Ctrack_b track_b 0 10f
Ccmp_b cmp_b 0 10f
Rslip slip 0 1k
xdivider clk slip en0 en1 en2 en3 wclk vdd_divider 0 clock_divider
Cen0 en0 0 8f
Cen1 en1 0 8f
Cen2 en2 0 8f
Cen3 en3 0 8f
Cwclk wclk 0 8f

.control
set num_threads=1
tran 10p 251n
write interpolator.raw v(vdd) v(q0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(clk) v(clk90) v(intg_a) v(intg_b)
+ v(cmp_a) i(vinterpolator) i(vwindow) i(vdivider)
.endc
.end
