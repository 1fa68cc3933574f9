phase interpolator through all 64 codes, loaded by the window generator and the clock divider
.include sources.spice

* CODES
* The code counts 0 to 63 and wraps to 0 once more. Each code is held until its outputs are within
* 0.5 ps of their final phase at the slow corner, where the mixing nodes carry a twelfth of a phase
* error into the next period: 3.7 ns after a change of p0 and p1 alone, 5.05 ns after a change of
* p2, which moves half the weight, and 5.75 ns after a change of the phase selects (every code 8k
* and the wrap), where each core's mixing node jumps by up to 15 codes. The first code is held
* 6.5 ns from power-up and the last 0.2 ns longer than the others, because the run's end and not
* a bit's threshold closes it. Each bit changes in 100 ps behind 1 kohm.
Vp0 drive0 0 pwl(0 0 6.45n 0 6.55n {vdd} 10.15n {vdd} 10.25n 0 13.85n 0 13.95n {vdd} 17.55n {vdd}
+ 17.65n 0 22.6n 0 22.7n {vdd} 26.3n {vdd} 26.4n 0 30n 0 30.1n {vdd} 33.7n {vdd} 33.8n 0 39.45n 0
+ 39.55n {vdd} 43.15n {vdd} 43.25n 0 46.85n 0 46.95n {vdd} 50.55n {vdd} 50.65n 0 55.6n 0 55.7n {vdd}
+ 59.3n {vdd} 59.4n 0 63n 0 63.1n {vdd} 66.7n {vdd} 66.8n 0 72.45n 0 72.55n {vdd} 76.15n {vdd}
+ 76.25n 0 79.85n 0 79.95n {vdd} 83.55n {vdd} 83.65n 0 88.6n 0 88.7n {vdd} 92.3n {vdd} 92.4n 0 96n 0
+ 96.1n {vdd} 99.7n {vdd} 99.8n 0 105.45n 0 105.55n {vdd} 109.15n {vdd} 109.25n 0 112.85n 0
+ 112.95n {vdd} 116.55n {vdd} 116.65n 0 121.6n 0 121.7n {vdd} 125.3n {vdd} 125.4n 0 129n 0
+ 129.1n {vdd} 132.7n {vdd} 132.8n 0 138.45n 0 138.55n {vdd} 142.15n {vdd} 142.25n 0 145.85n 0
+ 145.95n {vdd} 149.55n {vdd} 149.65n 0 154.6n 0 154.7n {vdd} 158.3n {vdd} 158.4n 0 162n 0
+ 162.1n {vdd} 165.7n {vdd} 165.8n 0 171.45n 0 171.55n {vdd} 175.15n {vdd} 175.25n 0 178.85n 0
+ 178.95n {vdd} 182.55n {vdd} 182.65n 0 187.6n 0 187.7n {vdd} 191.3n {vdd} 191.4n 0 195n 0
+ 195.1n {vdd} 198.7n {vdd} 198.8n 0 204.45n 0 204.55n {vdd} 208.15n {vdd} 208.25n 0 211.85n 0
+ 211.95n {vdd} 215.55n {vdd} 215.65n 0 220.6n 0 220.7n {vdd} 224.3n {vdd} 224.4n 0 228n 0
+ 228.1n {vdd} 231.7n {vdd} 231.8n 0 237.45n 0 237.55n {vdd} 241.15n {vdd} 241.25n 0 244.85n 0
+ 244.95n {vdd} 248.55n {vdd} 248.65n 0 253.6n 0 253.7n {vdd} 257.3n {vdd} 257.4n 0 261n 0
+ 261.1n {vdd} 264.7n {vdd} 264.8n 0)
Rp0 drive0 p0 1k
Vp1 drive1 0 pwl(0 0 10.15n 0 10.25n {vdd} 17.55n {vdd} 17.65n 0 26.3n 0 26.4n {vdd} 33.7n {vdd}
+ 33.8n 0 43.15n 0 43.25n {vdd} 50.55n {vdd} 50.65n 0 59.3n 0 59.4n {vdd} 66.7n {vdd} 66.8n 0
+ 76.15n 0 76.25n {vdd} 83.55n {vdd} 83.65n 0 92.3n 0 92.4n {vdd} 99.7n {vdd} 99.8n 0 109.15n 0
+ 109.25n {vdd} 116.55n {vdd} 116.65n 0 125.3n 0 125.4n {vdd} 132.7n {vdd} 132.8n 0 142.15n 0
+ 142.25n {vdd} 149.55n {vdd} 149.65n 0 158.3n 0 158.4n {vdd} 165.7n {vdd} 165.8n 0 175.15n 0
+ 175.25n {vdd} 182.55n {vdd} 182.65n 0 191.3n 0 191.4n {vdd} 198.7n {vdd} 198.8n 0 208.15n 0
+ 208.25n {vdd} 215.55n {vdd} 215.65n 0 224.3n 0 224.4n {vdd} 231.7n {vdd} 231.8n 0 241.15n 0
+ 241.25n {vdd} 248.55n {vdd} 248.65n 0 257.3n 0 257.4n {vdd} 264.7n {vdd} 264.8n 0)
Rp1 drive1 p1 1k
Vp2 drive2 0 pwl(0 0 17.55n 0 17.65n {vdd} 33.7n {vdd} 33.8n 0 50.55n 0 50.65n {vdd} 66.7n {vdd}
+ 66.8n 0 83.55n 0 83.65n {vdd} 99.7n {vdd} 99.8n 0 116.55n 0 116.65n {vdd} 132.7n {vdd} 132.8n 0
+ 149.55n 0 149.65n {vdd} 165.7n {vdd} 165.8n 0 182.55n 0 182.65n {vdd} 198.7n {vdd} 198.8n 0
+ 215.55n 0 215.65n {vdd} 231.7n {vdd} 231.8n 0 248.55n 0 248.65n {vdd} 264.7n {vdd} 264.8n 0)
Rp2 drive2 p2 1k
Vp3 drive3 0 pwl(0 0 33.7n 0 33.8n {vdd} 66.7n {vdd} 66.8n 0 99.7n 0 99.8n {vdd} 132.7n {vdd}
+ 132.8n 0 165.7n 0 165.8n {vdd} 198.7n {vdd} 198.8n 0 231.7n 0 231.8n {vdd} 264.7n {vdd} 264.8n 0)
Rp3 drive3 p3 1k
Vp4 drive4 0 pwl(0 0 66.7n 0 66.8n {vdd} 132.7n {vdd} 132.8n 0 198.7n 0 198.8n {vdd} 264.7n {vdd}
+ 264.8n 0)
Rp4 drive4 p4 1k
Vp5 drive5 0 pwl(0 0 132.7n 0 132.8n {vdd} 264.7n {vdd} 264.8n 0)
Rp5 drive5 p5 1k

* SUPPLIES
* One source, with an ammeter for each cell
Vdd vdd 0 {vdd}
Vinterpolator vdd vdd_interpolator 0
Vwindow vdd vdd_window 0
Vdivider vdd vdd_divider 0

* PHASES
xphases q0 q1 q2 q3 q4 q5 q6 q7 0 bench_rxphases

* INTERPOLATOR
* The two sampling clocks get equal routes, as in the receiver
xinterpolator q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 clk clk90 vdd_interpolator 0 phase_interpolator
Croute_clk clk 0 6f
Croute_clk90 clk90 0 6f

* LOADS
xloads clk clk90 intg_a cmp_a intg_b cmp_b vdd_window vdd_divider 0 bench_sampling_loads

* Device bypass skips devices whose terminals have not moved, most of the code lines and the cores not
* selected. It saves a quarter of the run and moves the output edges by less than 0.4 ps.
.option bypass=1

.control
set num_threads=1
tran 10p 270.7n
write interpolator.raw v(vdd) v(q0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(clk) v(clk90) v(intg_a) v(intg_b)
+ v(cmp_a) i(vinterpolator) i(vwindow) i(vdivider)
* CPU of the run, read by CI
rusage time
.endc
.end
