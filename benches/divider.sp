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

* COMPARATOR DELAYS
* A decision changes a quarter period after its window opens (the rising clk for path A, the falling
* clk for path B), plus the window generator's delay from clk90 to cmp and the comparator's own delay.
* The window generator delays are compare_delay_ps of the interpolator testbench at typical, slow
* and fast (290, 387 and 230 ps). The comparator delays are those of doc/notes/receiver.rst, 245 to
* 270 ps at typical and 210 ps at fast from 5 mV, and at slow 265 ps from 50 mV to 345 ps from 5 mV.
* Each range is widened by 50 ps at both ends for larger and smaller inputs. The divider and the
* comparators share a die and its corner, so each corner gets its own range, told apart by the supply.
.param cycle={2*ui}
.param slow={vdd < 1.75}
.param fast={vdd > 1.85}
.param compare={slow ? 387p : fast ? 230p : 290p}
.param quick={slow ? 215p : fast ? 160p : 195p}
.param late={slow ? 395p : fast ? 260p : 320p}

* COMPARATOR OUTPUTS
* Decisions of even cycles come at the quick end and those of odd cycles at the late end, so a late
* decision followed by a quick one is valid for the shortest time. Path A repeats 1 1 0 1 0 and path
* B 1 1 1 0 0 1 0, each twice per period of the source, so with the slips every slot sees both
* levels at both ends. The edges are those of the clock drivers, 40 ps behind 200 ohm.
Vdecision_a drive_a 0 pwl(0 0 {quick} 0 {quick+40p} {vdd} {2*cycle+quick} {vdd} {2*cycle+quick+40p} 0
+ {3*cycle+late} 0 {3*cycle+late+40p} {vdd} {4*cycle+quick} {vdd} {4*cycle+quick+40p} 0
+ {5*cycle+late} 0 {5*cycle+late+40p} {vdd} {7*cycle+late} {vdd} {7*cycle+late+40p} 0
+ {8*cycle+quick} 0 {8*cycle+quick+40p} {vdd} {9*cycle+late} {vdd} {9*cycle+late+40p} 0 {10*cycle} 0)
+ r=0 td={t0+cycle/4+compare}
Rdecision_a drive_a dina 200
Vdecision_b drive_b 0 pwl(0 0 {quick} 0 {quick+40p} {vdd} {3*cycle+late} {vdd} {3*cycle+late+40p} 0
+ {5*cycle+late} 0 {5*cycle+late+40p} {vdd} {6*cycle+quick} {vdd} {6*cycle+quick+40p} 0
+ {7*cycle+late} 0 {7*cycle+late+40p} {vdd} {10*cycle+quick} {vdd} {10*cycle+quick+40p} 0
+ {12*cycle+quick} 0 {12*cycle+quick+40p} {vdd} {13*cycle+late} {vdd} {13*cycle+late+40p} 0 {14*cycle} 0)
+ r=0 td={t0+3*cycle/4+compare}
Rdecision_b drive_b dinb 200

* SUPPLIES
Vdd vdd 0 {vdd}
Vdivider vdd vdd_divider 0
Vdeserialisers vdd vdd_deserialisers 0

* CLOCK AND SLIP
xclock clk 0 bench_clock delay={t0} period={cycle}
Croute_clk clk 0 8f
xslip slip 0 bench_slip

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
+ v(xpatha.en0t) v(xpatha.en1t) v(xpatha.en2t) v(xpatha.en3t)
+ v(xpathb.en0t) v(xpathb.en1t) v(xpathb.en2t) v(xpathb.en3t)
+ v(qa0) v(qa1) v(qa2) v(qa3) v(qb0) v(qb1) v(qb2) v(qb3) i(vdivider) i(vdeserialisers)
.endc
.end
