phase interpolator after single-code steps of the phase search, loaded by the window generator and the clock divider
.include sources.spice

* CODES
* Code 0 from power-up, then the steps 0 to 1, 7 to 8, 15 to 16 and 31 to 32, which cross no boundary,
* an octant, a quadrant and p5. Each new code is held 56 ns, longer than the 50 ns that the logic
* discards after a code write, and 7, 15 and 31 are set 6 ns ahead of their step. Each bit changes in
* 40 ps behind 200 ohm, as from a flop of the slice logic.
Vp0 drive0 0 pwl(0 0 13.98n 0 14.02n {vdd} 75.98n {vdd} 76.02n 0 131.98n 0 132.02n {vdd} 137.98n {vdd}
+ 138.02n 0 193.98n 0 194.02n {vdd} 199.98n {vdd} 200.02n 0)
Rp0 drive0 p0 200
Vp1 drive1 0 pwl(0 0 69.98n 0 70.02n {vdd} 75.98n {vdd} 76.02n 0 131.98n 0 132.02n {vdd} 137.98n {vdd}
+ 138.02n 0 193.98n 0 194.02n {vdd} 199.98n {vdd} 200.02n 0)
Rp1 drive1 p1 200
Vp2 drive2 0 pwl(0 0 69.98n 0 70.02n {vdd} 75.98n {vdd} 76.02n 0 131.98n 0 132.02n {vdd} 137.98n {vdd}
+ 138.02n 0 193.98n 0 194.02n {vdd} 199.98n {vdd} 200.02n 0)
Rp2 drive2 p2 200
Vp3 drive3 0 pwl(0 0 75.98n 0 76.02n {vdd} 137.98n {vdd} 138.02n 0 193.98n 0 194.02n {vdd} 199.98n {vdd}
+ 200.02n 0)
Rp3 drive3 p3 200
Vp4 drive4 0 pwl(0 0 137.98n 0 138.02n {vdd} 199.98n {vdd} 200.02n 0)
Rp4 drive4 p4 200
Vp5 drive5 0 pwl(0 0 199.98n 0 200.02n {vdd})
Rp5 drive5 p5 200

* SUPPLIES
Vdd vdd 0 {vdd}

* PHASES
xphases q0 q1 q2 q3 q4 q5 q6 q7 0 bench_rxphases

* INTERPOLATOR
xinterpolator q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 clk clk90 vdd 0 phase_interpolator
Croute_clk clk 0 6f
Croute_clk90 clk90 0 6f

* LOADS
xloads clk clk90 intg_a cmp_a intg_b cmp_b vdd vdd 0 bench_sampling_loads

.option bypass=1

.control
set num_threads=1
tran 10p 256n
write interpolator_steps.raw v(vdd) v(q0) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(clk) v(clk90)
rusage time
.endc
.end
