phase interpolator through all 64 codes, loaded by the window generator and the clock divider
.include sources.spice

* CODES
* The code counts 0 to 63 and wraps to 0 once more. Each code is held until its outputs are within
* 0.5 ps of their final phase at the slow corner, where they follow the weight lines by the
* interpolator's delay of 867 ps: 3.25 ns after a change of p0 and p1 alone, 3.6 ns after a change
* of p2, which moves half the weight, and 4 ns after a change of the phase selects (every code 8k
* and the wrap). The first code is held 5.5 ns from power-up. Each bit changes in 100 ps behind
* 1 kohm.
Vp0 drive0 0 pwl(0 0 5.45n 0 5.55n {vdd} 8.7n {vdd} 8.8n 0 11.95n 0 12.05n {vdd} 15.2n {vdd} 15.3n 0
+ 18.8n 0 18.9n {vdd} 22.05n {vdd} 22.15n 0 25.3n 0 25.4n {vdd} 28.55n {vdd} 28.65n 0 32.55n 0
+ 32.65n {vdd} 35.8n {vdd} 35.9n 0 39.05n 0 39.15n {vdd} 42.3n {vdd} 42.4n 0 45.9n 0 46n {vdd}
+ 49.15n {vdd} 49.25n 0 52.4n 0 52.5n {vdd} 55.65n {vdd} 55.75n 0 59.65n 0 59.75n {vdd} 62.9n {vdd}
+ 63n 0 66.15n 0 66.25n {vdd} 69.4n {vdd} 69.5n 0 73n 0 73.1n {vdd} 76.25n {vdd} 76.35n 0 79.5n 0
+ 79.6n {vdd} 82.75n {vdd} 82.85n 0 86.75n 0 86.85n {vdd} 90n {vdd} 90.1n 0 93.25n 0 93.35n {vdd}
+ 96.5n {vdd} 96.6n 0 100.1n 0 100.2n {vdd} 103.35n {vdd} 103.45n 0 106.6n 0 106.7n {vdd}
+ 109.85n {vdd} 109.95n 0 113.85n 0 113.95n {vdd} 117.1n {vdd} 117.2n 0 120.35n 0 120.45n {vdd}
+ 123.6n {vdd} 123.7n 0 127.2n 0 127.3n {vdd} 130.45n {vdd} 130.55n 0 133.7n 0 133.8n {vdd}
+ 136.95n {vdd} 137.05n 0 140.95n 0 141.05n {vdd} 144.2n {vdd} 144.3n 0 147.45n 0 147.55n {vdd}
+ 150.7n {vdd} 150.8n 0 154.3n 0 154.4n {vdd} 157.55n {vdd} 157.65n 0 160.8n 0 160.9n {vdd}
+ 164.05n {vdd} 164.15n 0 168.05n 0 168.15n {vdd} 171.3n {vdd} 171.4n 0 174.55n 0 174.65n {vdd}
+ 177.8n {vdd} 177.9n 0 181.4n 0 181.5n {vdd} 184.65n {vdd} 184.75n 0 187.9n 0 188n {vdd}
+ 191.15n {vdd} 191.25n 0 195.15n 0 195.25n {vdd} 198.4n {vdd} 198.5n 0 201.65n 0 201.75n {vdd}
+ 204.9n {vdd} 205n 0 208.5n 0 208.6n {vdd} 211.75n {vdd} 211.85n 0 215n 0 215.1n {vdd}
+ 218.25n {vdd} 218.35n 0)
Rp0 drive0 p0 1k
Vp1 drive1 0 pwl(0 0 8.7n 0 8.8n {vdd} 15.2n {vdd} 15.3n 0 22.05n 0 22.15n {vdd} 28.55n {vdd}
+ 28.65n 0 35.8n 0 35.9n {vdd} 42.3n {vdd} 42.4n 0 49.15n 0 49.25n {vdd} 55.65n {vdd} 55.75n 0
+ 62.9n 0 63n {vdd} 69.4n {vdd} 69.5n 0 76.25n 0 76.35n {vdd} 82.75n {vdd} 82.85n 0 90n 0
+ 90.1n {vdd} 96.5n {vdd} 96.6n 0 103.35n 0 103.45n {vdd} 109.85n {vdd} 109.95n 0 117.1n 0
+ 117.2n {vdd} 123.6n {vdd} 123.7n 0 130.45n 0 130.55n {vdd} 136.95n {vdd} 137.05n 0 144.2n 0
+ 144.3n {vdd} 150.7n {vdd} 150.8n 0 157.55n 0 157.65n {vdd} 164.05n {vdd} 164.15n 0 171.3n 0
+ 171.4n {vdd} 177.8n {vdd} 177.9n 0 184.65n 0 184.75n {vdd} 191.15n {vdd} 191.25n 0 198.4n 0
+ 198.5n {vdd} 204.9n {vdd} 205n 0 211.75n 0 211.85n {vdd} 218.25n {vdd} 218.35n 0)
Rp1 drive1 p1 1k
Vp2 drive2 0 pwl(0 0 15.2n 0 15.3n {vdd} 28.55n {vdd} 28.65n 0 42.3n 0 42.4n {vdd} 55.65n {vdd}
+ 55.75n 0 69.4n 0 69.5n {vdd} 82.75n {vdd} 82.85n 0 96.5n 0 96.6n {vdd} 109.85n {vdd} 109.95n 0
+ 123.6n 0 123.7n {vdd} 136.95n {vdd} 137.05n 0 150.7n 0 150.8n {vdd} 164.05n {vdd} 164.15n 0
+ 177.8n 0 177.9n {vdd} 191.15n {vdd} 191.25n 0 204.9n 0 205n {vdd} 218.25n {vdd} 218.35n 0)
Rp2 drive2 p2 1k
Vp3 drive3 0 pwl(0 0 28.55n 0 28.65n {vdd} 55.65n {vdd} 55.75n 0 82.75n 0 82.85n {vdd} 109.85n {vdd}
+ 109.95n 0 136.95n 0 137.05n {vdd} 164.05n {vdd} 164.15n 0 191.15n 0 191.25n {vdd} 218.25n {vdd}
+ 218.35n 0)
Rp3 drive3 p3 1k
Vp4 drive4 0 pwl(0 0 55.65n 0 55.75n {vdd} 109.85n {vdd} 109.95n 0 164.05n 0 164.15n {vdd}
+ 218.25n {vdd} 218.35n 0)
Rp4 drive4 p4 1k
Vp5 drive5 0 pwl(0 0 109.85n 0 109.95n {vdd} 218.25n {vdd} 218.35n 0)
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
* The window generator and the divider are the real cells. The window outputs carry 10 fF each, the
* clock input of an integrator or comparator (6 to 7 fF) and route; the divider outputs carry 11 fF,
* the enable inputs of two deserialisers and 40 um of route.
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
Cen0 en0 0 11f
Cen1 en1 0 11f
Cen2 en2 0 11f
Cen3 en3 0 11f
Cwclk wclk 0 11f

* Device bypass skips devices whose terminals have not moved, most of the code lines and the cores not
* selected. It saves a quarter of the run and moves the output edges by less than 0.4 ps.
.option bypass=1

.control
set num_threads=1
tran 10p 222.3n
write interpolator.raw v(vdd) v(q0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(clk) v(clk90) v(intg_a) v(intg_b)
+ v(cmp_a) i(vinterpolator) i(vwindow) i(vdivider)
* CPU of the run, read by CI
rusage time
.endc
.end
