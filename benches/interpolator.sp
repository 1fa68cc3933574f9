phase interpolator through all 64 codes, loaded by the window generator and the clock divider
.include sources.spice

* CODES
* The code counts 0 to 63 and wraps to 0 once more. Each code is held for as long as its change takes
* to settle at the slow corner: 3.2 ns after a change of p0 and p1 alone, 4 ns after a change of p2,
* which moves half the weight, and 4.5 ns after a change across an octant boundary (every code 8k and
* the wrap), which selects a new pair of phases. The first code is held 6 ns from power-up. Each bit
* changes in 100 ps behind 1 kohm.
Vp0 drive0 0 pwl(0 0 5.95n 0 6.05n {vdd} 9.15n {vdd} 9.25n 0 12.35n 0 12.45n {vdd} 15.55n {vdd} 15.65n 0 19.55n 0
+ 19.65n {vdd} 22.75n {vdd} 22.85n 0 25.95n 0 26.05n {vdd} 29.15n {vdd} 29.25n 0 33.65n 0
+ 33.75n {vdd} 36.85n {vdd} 36.95n 0 40.05n 0 40.15n {vdd} 43.25n {vdd} 43.35n 0 47.25n 0
+ 47.35n {vdd} 50.45n {vdd} 50.55n 0 53.65n 0 53.75n {vdd} 56.85n {vdd} 56.95n 0 61.35n 0
+ 61.45n {vdd} 64.55n {vdd} 64.65n 0 67.75n 0 67.85n {vdd} 70.95n {vdd} 71.05n 0 74.95n 0
+ 75.05n {vdd} 78.15n {vdd} 78.25n 0 81.35n 0 81.45n {vdd} 84.55n {vdd} 84.65n 0 89.05n 0
+ 89.15n {vdd} 92.25n {vdd} 92.35n 0 95.45n 0 95.55n {vdd} 98.65n {vdd} 98.75n 0 102.65n 0
+ 102.75n {vdd} 105.85n {vdd} 105.95n 0 109.05n 0 109.15n {vdd} 112.25n {vdd} 112.35n 0 116.75n 0
+ 116.85n {vdd} 119.95n {vdd} 120.05n 0 123.15n 0 123.25n {vdd} 126.35n {vdd} 126.45n 0 130.35n 0
+ 130.45n {vdd} 133.55n {vdd} 133.65n 0 136.75n 0 136.85n {vdd} 139.95n {vdd} 140.05n 0 144.45n 0
+ 144.55n {vdd} 147.65n {vdd} 147.75n 0 150.85n 0 150.95n {vdd} 154.05n {vdd} 154.15n 0 158.05n 0
+ 158.15n {vdd} 161.25n {vdd} 161.35n 0 164.45n 0 164.55n {vdd} 167.65n {vdd} 167.75n 0 172.15n 0
+ 172.25n {vdd} 175.35n {vdd} 175.45n 0 178.55n 0 178.65n {vdd} 181.75n {vdd} 181.85n 0 185.75n 0
+ 185.85n {vdd} 188.95n {vdd} 189.05n 0 192.15n 0 192.25n {vdd} 195.35n {vdd} 195.45n 0 199.85n 0
+ 199.95n {vdd} 203.05n {vdd} 203.15n 0 206.25n 0 206.35n {vdd} 209.45n {vdd} 209.55n 0 213.45n 0
+ 213.55n {vdd} 216.65n {vdd} 216.75n 0 219.85n 0 219.95n {vdd} 223.05n {vdd} 223.15n 0)
Rp0 drive0 p0 1k
Vp1 drive1 0 pwl(0 0 9.15n 0 9.25n {vdd} 15.55n {vdd} 15.65n 0 22.75n 0 22.85n {vdd} 29.15n {vdd} 29.25n 0
+ 36.85n 0 36.95n {vdd} 43.25n {vdd} 43.35n 0 50.45n 0 50.55n {vdd} 56.85n {vdd} 56.95n 0 64.55n 0
+ 64.65n {vdd} 70.95n {vdd} 71.05n 0 78.15n 0 78.25n {vdd} 84.55n {vdd} 84.65n 0 92.25n 0
+ 92.35n {vdd} 98.65n {vdd} 98.75n 0 105.85n 0 105.95n {vdd} 112.25n {vdd} 112.35n 0 119.95n 0
+ 120.05n {vdd} 126.35n {vdd} 126.45n 0 133.55n 0 133.65n {vdd} 139.95n {vdd} 140.05n 0 147.65n 0
+ 147.75n {vdd} 154.05n {vdd} 154.15n 0 161.25n 0 161.35n {vdd} 167.65n {vdd} 167.75n 0 175.35n 0
+ 175.45n {vdd} 181.75n {vdd} 181.85n 0 188.95n 0 189.05n {vdd} 195.35n {vdd} 195.45n 0 203.05n 0
+ 203.15n {vdd} 209.45n {vdd} 209.55n 0 216.65n 0 216.75n {vdd} 223.05n {vdd} 223.15n 0)
Rp1 drive1 p1 1k
Vp2 drive2 0 pwl(0 0 15.55n 0 15.65n {vdd} 29.15n {vdd} 29.25n 0 43.25n 0 43.35n {vdd} 56.85n {vdd} 56.95n 0
+ 70.95n 0 71.05n {vdd} 84.55n {vdd} 84.65n 0 98.65n 0 98.75n {vdd} 112.25n {vdd} 112.35n 0
+ 126.35n 0 126.45n {vdd} 139.95n {vdd} 140.05n 0 154.05n 0 154.15n {vdd} 167.65n {vdd} 167.75n 0
+ 181.75n 0 181.85n {vdd} 195.35n {vdd} 195.45n 0 209.45n 0 209.55n {vdd} 223.05n {vdd} 223.15n 0)
Rp2 drive2 p2 1k
Vp3 drive3 0 pwl(0 0 29.15n 0 29.25n {vdd} 56.85n {vdd} 56.95n 0 84.55n 0 84.65n {vdd} 112.25n {vdd} 112.35n 0
+ 139.95n 0 140.05n {vdd} 167.65n {vdd} 167.75n 0 195.35n 0 195.45n {vdd} 223.05n {vdd} 223.15n 0)
Rp3 drive3 p3 1k
Vp4 drive4 0 pwl(0 0 56.85n 0 56.95n {vdd} 112.25n {vdd} 112.35n 0 167.65n 0 167.75n {vdd} 223.05n {vdd}
+ 223.15n 0)
Rp4 drive4 p4 1k
Vp5 drive5 0 pwl(0 0 112.25n 0 112.35n {vdd} 223.05n {vdd} 223.15n 0)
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

.control
set num_threads=1
tran 10p 227.6n
write interpolator.raw v(vdd) v(q0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(clk) v(clk90) v(intg_a) v(intg_b)
+ v(cmp_a) i(vinterpolator) i(vwindow) i(vdivider)
.endc
.end
