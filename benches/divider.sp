clock divider with slips and the two deserialisers
.include sources.spice

* SLIP
* The shared drivers have no single pulse, so slip gets the same 40 ps edges behind 200 ohm here.
* Pulses of the 100 MHz logic, 5 and 10 ns wide, their rising edges at several phases of clk
* (0.1, 0.45, 0.8, 1.2, 0.625 and 0.02 ns after a clk edge), then slip held high for 30 ns
.subckt bench_slip out vss
Vsource drive vss pwl(0 0
+ 20.1n 0 20.14n {vdd} 25.1n {vdd} 25.14n 0
+ 45.45n 0 45.49n {vdd} 55.45n {vdd} 55.49n 0
+ 70.8n 0 70.84n {vdd} 75.8n {vdd} 75.84n 0
+ 96.2n 0 96.24n {vdd} 106.2n {vdd} 106.24n 0
+ 120.625n 0 120.665n {vdd} 125.625n {vdd} 125.665n 0
+ 145.02n 0 145.06n {vdd} 155.02n {vdd} 155.06n 0
+ 170.1n 0 170.14n {vdd} 200.1n {vdd} 200.14n 0)
Rsource drive out 200
.ends bench_slip

* COMPARATOR OUTPUTS
* Path A changes 312 ps plus the shortest comparator delay (150 ps) after a rising edge of clk,
* path B 625 ps plus the longest (300 ps) later, which sets the hold of path A and the set-up of
* path B at the enable edge. The patterns repeat every 6 and 10 bits, so every slot and both paths
* see both levels.
.subckt bench_comparators dina dinb vss
xa dina vss bench_clock delay={t0+462p} period=7.5n
xb dinb vss bench_clock delay={t0+1237p} period=12.5n
.ends bench_comparators

* SUPPLIES
Vdd vdd 0 {vdd}
Vdivider vdd vdd_divider 0
Vdeserialisers vdd vdd_deserialisers 0

* CLOCK, SLIP AND DATA
xclock clk 0 bench_clock delay={t0} period=1.25n
Croute_clk clk 0 8f
xslip slip 0 bench_slip
xcomparators dina dinb 0 bench_comparators

* DIVIDER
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

.control
set num_threads=1
tran 10p 215n
write divider.raw v(vdd) v(clk) v(slip) v(en0) v(en1) v(en2) v(en3) v(wclk) v(dina) v(dinb)
+ v(qa0) v(qa1) v(qa2) v(qa3) v(qb0) v(qb1) v(qb2) v(qb3) i(vdivider) i(vdeserialisers)
.endc
.end
