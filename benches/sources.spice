* Bench drivers and the clock plan shared by the decks

.param t0=1n
.param ui=625p
.param txclk_delay=91p

* CLOCK SOURCE
* A source with 32 ps edges (10 to 90 %) behind the 200 ohm output of a small driver, rising
* through vdd/2 at delay + 20 ps. The edges are the tanh of a sine, because a pulse source sets
* four breakpoints a period and each one cuts the time step, which doubled the slice's time
* points. The clock stays low until a quarter period before its first edge, where the sine is at
* its low peak. Parameters in the expressions stand in parentheses, because ngspice inserts them
* as bare text, so that time - {delay+20p} reads as time - delay + 20p.
.subckt bench_clock out vss delay=0 period=1.25n
Bsource drive vss V = ({vdd/2})*(1 + tanh(({period/(2.86*32p)})*sin(2*pi*(time - ({delay+20p}))/({period}))))
+ * u(time - ({delay+20p-period/4}))
Rsource drive out 200
.ends bench_clock

* CLOCK SOURCE MOVED IN .CONTROL
* The same clock with its delay in ns read from the node delay_ns, which a DC source drives, so
* that alter moves it without expanding the netlist again
.subckt bench_clock_moved out delay_ns vss offset=0 period=1.25n
Bsource drive vss V = ({vdd/2})*(1 + tanh(({period/(2.86*32p)})*sin(2*pi*(time - v(delay_ns)*1e-9 - ({offset+20p}))/({period}))))
+ * u(time - v(delay_ns)*1e-9 - ({offset+20p-period/4}))
Rsource drive out 200
.ends bench_clock_moved

* STATIC LEVEL
* Codes and enables, tied through 1 kohm
.subckt bench_level out vss level=0
Vsource drive vss {level}
Rsource drive out 1k
.ends bench_level

* SERIALISER PHASES
.subckt bench_phases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss
xph0 ph0 vss bench_clock delay={t0} period=5n
xph1 ph1 vss bench_clock delay={t0+1*ui} period=5n
xph2 ph2 vss bench_clock delay={t0+2*ui} period=5n
xph3 ph3 vss bench_clock delay={t0+3*ui} period=5n
xph4 ph4 vss bench_clock delay={t0+4*ui} period=5n
xph5 ph5 vss bench_clock delay={t0+5*ui} period=5n
xph6 ph6 vss bench_clock delay={t0+6*ui} period=5n
xph7 ph7 vss bench_clock delay={t0+7*ui} period=5n
.ends bench_phases

* TRANSMIT CLOCK IN QUADRATURE
.subckt bench_txclock clk clk90 vss
xclk clk vss bench_clock delay={t0+txclk_delay} period=1.25n
xclk90 clk90 vss bench_clock delay={t0+txclk_delay+ui/2} period=1.25n
.ends bench_txclock

* RECEIVE PHASES FOR THE INTERPOLATOR
.subckt bench_rxphases q0 q1 q2 q3 q4 q5 q6 q7 vss
xq0 q0 vss bench_clock delay={t0+0*ui/4} period=1.25n
xq1 q1 vss bench_clock delay={t0+1*ui/4} period=1.25n
xq2 q2 vss bench_clock delay={t0+2*ui/4} period=1.25n
xq3 q3 vss bench_clock delay={t0+3*ui/4} period=1.25n
xq4 q4 vss bench_clock delay={t0+4*ui/4} period=1.25n
xq5 q5 vss bench_clock delay={t0+5*ui/4} period=1.25n
xq6 q6 vss bench_clock delay={t0+6*ui/4} period=1.25n
xq7 q7 vss bench_clock delay={t0+7*ui/4} period=1.25n
.ends bench_rxphases

* SAMPLING CLOCK LOADS
* The window generator and the clock divider as the receiver places them behind the interpolator.
* Each window output carries the clock input of an integrator or comparator and its route
* (10 fF), each divider output the enable inputs of two deserialisers and 40 um of route (11 fF).
.subckt bench_sampling_loads clk clk90 intg_a cmp_a intg_b cmp_b vdd_window vdd_divider vss
xwindow clk clk90 intg_a pchgb_a track_a cmp_a intg_b pchgb_b track_b cmp_b vdd_window vss window_generator
Cintg_a intg_a vss 10f
Cpchgb_a pchgb_a vss 10f
Ctrack_a track_a vss 10f
Ccmp_a cmp_a vss 10f
Cintg_b intg_b vss 10f
Cpchgb_b pchgb_b vss 10f
Ctrack_b track_b vss 10f
Ccmp_b cmp_b vss 10f
Rslip slip vss 1k
xdivider clk slip en0 en1 en2 en3 wclk vdd_divider vss clock_divider
Cen0 en0 vss 11f
Cen1 en1 vss 11f
Cen2 en2 vss 11f
Cen3 en3 vss 11f
Cwclk wclk vss 11f
.ends bench_sampling_loads
