* PHASE SELECTION AND BUFFERS
.subckt phase_interpolator_select a en enb y vdd vss
Xn1 sn a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the bus inverter and three idle drains in about 40 ps
Xn2 y en sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the input device
Xp1 sp a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about twice the nfet for similar rise and fall
Xp2 y enb sp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the input device
Cw1 sn vss 0.5f
Cw2 sp vss 0.5f
.ends

* MIXING UNITS
* Weight w is w equal enable devices in parallel behind one input pair. A single wide device does
* not scale the current exactly, and several multi-finger sizes have no valid model at some corners.
.subckt phase_interpolator_unit1 a en enb y vdd vss
Xn sn a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ input switch, several times stronger than the enable devices behind it
Xp sp a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input switch, several times stronger than the enable devices behind it
Xne y en sn vss sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long enable device sets the unit current and the slope of the mixing node
Xpe y enb sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about the current of the nfet unit at typical
Cw1 sn vss 0.5f
Cw2 sp vss 0.5f
.ends

.subckt phase_interpolator_unit2 a en enb y vdd vss
Xn sn a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ input switch, several times stronger than the enable devices behind it
Xp sp a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input switch, several times stronger than the enable devices behind it
Xnae y en sn vss sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long enable device sets the unit current and the slope of the mixing node
Xnbe y en sn vss sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long enable device sets the unit current and the slope of the mixing node
Xpae y enb sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about the current of the nfet unit at typical
Xpbe y enb sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about the current of the nfet unit at typical
Cw1 sn vss 0.5f
Cw2 sp vss 0.5f
.ends

.subckt phase_interpolator_unit4 a en enb y vdd vss
Xn sn a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.56 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ input switch, several times stronger than the enable devices behind it
Xp sp a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input switch, several times stronger than the enable devices behind it
Xnae y en sn vss sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long enable device sets the unit current and the slope of the mixing node
Xnbe y en sn vss sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long enable device sets the unit current and the slope of the mixing node
Xnce y en sn vss sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long enable device sets the unit current and the slope of the mixing node
Xnde y en sn vss sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long enable device sets the unit current and the slope of the mixing node
Xpae y enb sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about the current of the nfet unit at typical
Xpbe y enb sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about the current of the nfet unit at typical
Xpce y enb sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about the current of the nfet unit at typical
Xpde y enb sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about the current of the nfet unit at typical
Cw1 sn vss 0.5f
Cw2 sp vss 0.5f
.ends

.subckt phase_interpolator_bus a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ eight unit inputs and wiring, about 30 fF, in some 40 ps
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet for similar edges
.ends

.subckt phase_interpolator_restore a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small load on the mixing node, wide enough to avoid the narrow-device corner shift
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet, trip point near mid-rail
.ends

.subckt phase_interpolator_keeper a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stronger than the restoring inverter, so neither core can flip the pair alone
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet so both halves of the pair are alike
.ends

.subckt phase_interpolator_drive a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output inverter at a fan-out of about five
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for similar edges
.ends

.subckt phase_interpolator_output a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ window generator, divider and route, about 30 fF, in 25 ps
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for similar edges
.ends

.subckt phase_interpolator_logic a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ code logic, sized to settle the selects within about 300 ps of a code change
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
.ends

.subckt phase_interpolator_hold a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds a select line against the charge the switching units couple into it
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet, so both polarities of a select are held alike
.ends

.subckt phase_interpolator_weight a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 280 fF of enable gates, settled within a nanosecond of a code change
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet, so both polarities of a weight settle alike
.ends

.subckt phase_interpolator_predrive a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one weight driver, fan-out of six
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
.ends

* CODE LOGIC
.subckt phase_interpolator_nor2 a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ code logic, sized to settle the selects within about 300 ps of a code change
Xnb y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ code logic, sized to settle the selects within about 300 ps of a code change
Xpa s a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stacked pull-up at four times the nfet
Xpb y b s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stacked pull-up at four times the nfet
Cw1 s vss 0.5f
.ends

* y = !((a1 & a2) | (b1 & b2))
.subckt phase_interpolator_aoi22 a1 a2 b1 b2 y vdd vss
Xna1 sa a1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ code logic, sized to settle the selects within about 300 ps of a code change
Xna2 y a2 sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ code logic, sized to settle the selects within about 300 ps of a code change
Xnb1 sb b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ code logic, sized to settle the selects within about 300 ps of a code change
Xnb2 y b2 sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ code logic, sized to settle the selects within about 300 ps of a code change
Xpa1 t a1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stacked pull-up at twice the nfet
Xpa2 t a2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stacked pull-up at twice the nfet
Xpb1 y b1 t vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stacked pull-up at twice the nfet
Xpb2 y b2 t vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ stacked pull-up at twice the nfet
Cw1 sa vss 0.5f
Cw2 sb vss 0.5f
Cw3 t vss 0.5f
.ends

* INTERPOLATOR CORE
.subckt phase_interpolator_core e0 e1 e2 e3 o0 o1 o2 o3 se0 se1 se2 se3 se0b se1b se2b se3b
+ so0 so1 so2 so3 so0b so1b so2b so3b s0 s1 s2 s3 s0b s1b s2b s3b r vdd vss

* PHASE SELECTION
xeven0 e0 se0 se0b evenb vdd vss phase_interpolator_select
xeven1 e1 se1 se1b evenb vdd vss phase_interpolator_select
xeven2 e2 se2 se2b evenb vdd vss phase_interpolator_select
xeven3 e3 se3 se3b evenb vdd vss phase_interpolator_select
xodd0 o0 so0 so0b oddb vdd vss phase_interpolator_select
xodd1 o1 so1 so1b oddb vdd vss phase_interpolator_select
xodd2 o2 so2 so2b oddb vdd vss phase_interpolator_select
xodd3 o3 so3 so3b oddb vdd vss phase_interpolator_select
xevenbus evenb even vdd vss phase_interpolator_bus
xoddbus oddb odd vdd vss phase_interpolator_bus

* MIXING
* Weights 1, 2, 4 and 1; group k takes the odd bus when sk is high
xodd0unit odd s0 s0b mix vdd vss phase_interpolator_unit1
xeven0unit even s0b s0 mix vdd vss phase_interpolator_unit1
xodd1unit odd s1 s1b mix vdd vss phase_interpolator_unit2
xeven1unit even s1b s1 mix vdd vss phase_interpolator_unit2
xodd2unit odd s2 s2b mix vdd vss phase_interpolator_unit4
xeven2unit even s2b s2 mix vdd vss phase_interpolator_unit4
xodd3unit odd s3 s3b mix vdd vss phase_interpolator_unit1
xeven3unit even s3b s3 mix vdd vss phase_interpolator_unit1
xrestore mix r vdd vss phase_interpolator_restore

Cwevenb evenb vss 1.5f
Cwoddb oddb vss 1.5f
Cweven even vss 2.5f
Cwodd odd vss 2.5f
Cwmix mix vss 2.5f
.ends phase_interpolator_core

.subckt phase_interpolator q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 clk clk90 vdd vss

* CODE INPUTS
xp0b p0 p0b vdd vss phase_interpolator_logic
xp0t p0b p0t vdd vss phase_interpolator_logic
xp1b p1 p1b vdd vss phase_interpolator_logic
xp1t p1b p1t vdd vss phase_interpolator_logic
xp2b p2 p2b vdd vss phase_interpolator_logic
xp2t p2b p2t vdd vss phase_interpolator_logic
xp3b p3 p3b vdd vss phase_interpolator_logic
xp3t p3b p3t vdd vss phase_interpolator_logic
xp4b p4 p4b vdd vss phase_interpolator_logic
xp4t p4b p4t vdd vss phase_interpolator_logic
xp5b p5 p5b vdd vss phase_interpolator_logic
xp5t p5b p5t vdd vss phase_interpolator_logic

* WEIGHTS
* In odd octants the odd phase leads and takes 8 - fine units, so the fine bits are inverted and the
* fourth group (weight 1, select p3) joins the odd side. Every select and its complement come from
* equal inverters, because the units couple charge into them on each edge.
xx0 p0t p3t p0b p3b x0 vdd vss phase_interpolator_aoi22
xy0 x0 y0 vdd vss phase_interpolator_predrive
xz0 y0 z0 vdd vss phase_interpolator_predrive
xs0 y0 s0 vdd vss phase_interpolator_weight
xs0b z0 s0b vdd vss phase_interpolator_weight
xx1 p1t p3t p1b p3b x1 vdd vss phase_interpolator_aoi22
xy1 x1 y1 vdd vss phase_interpolator_predrive
xz1 y1 z1 vdd vss phase_interpolator_predrive
xs1 y1 s1 vdd vss phase_interpolator_weight
xs1b z1 s1b vdd vss phase_interpolator_weight
xx2 p2t p3t p2b p3b x2 vdd vss phase_interpolator_aoi22
xy2 x2 y2 vdd vss phase_interpolator_predrive
xz2 y2 z2 vdd vss phase_interpolator_predrive
xs2 y2 s2 vdd vss phase_interpolator_weight
xs2b z2 s2b vdd vss phase_interpolator_weight
xy3 p3t y3 vdd vss phase_interpolator_predrive
xz3 y3 z3 vdd vss phase_interpolator_predrive
xs3 y3 s3 vdd vss phase_interpolator_weight
xs3b z3 s3b vdd vss phase_interpolator_weight

* PHASE SELECTS
* Octant k mixes q(2*(k/2)+1) with q(2*((k+1)/2)), so the odd select is p5p4 and the even one p5p4 + p3
xodd0 p5t p4t odd0 vdd vss phase_interpolator_nor2
xodd1 p5t p4b odd1 vdd vss phase_interpolator_nor2
xodd2 p5b p4t odd2 vdd vss phase_interpolator_nor2
xodd3 p5b p4b odd3 vdd vss phase_interpolator_nor2
xeven0 odd0 p3b odd3 p3t even0 vdd vss phase_interpolator_aoi22
xeven1 odd1 p3b odd0 p3t even1 vdd vss phase_interpolator_aoi22
xeven2 odd2 p3b odd1 p3t even2 vdd vss phase_interpolator_aoi22
xeven3 odd3 p3b odd2 p3t even3 vdd vss phase_interpolator_aoi22
xso0b odd0 so0b vdd vss phase_interpolator_hold
xso0 so0b so0 vdd vss phase_interpolator_hold
xso1b odd1 so1b vdd vss phase_interpolator_hold
xso1 so1b so1 vdd vss phase_interpolator_hold
xso2b odd2 so2b vdd vss phase_interpolator_hold
xso2 so2b so2 vdd vss phase_interpolator_hold
xso3b odd3 so3b vdd vss phase_interpolator_hold
xso3 so3b so3 vdd vss phase_interpolator_hold
xse0 even0 se0 vdd vss phase_interpolator_hold
xse0b se0 se0b vdd vss phase_interpolator_hold
xse1 even1 se1 vdd vss phase_interpolator_hold
xse1b se1 se1b vdd vss phase_interpolator_hold
xse2 even2 se2 vdd vss phase_interpolator_hold
xse2b se2 se2b vdd vss phase_interpolator_hold
xse3 even3 se3 vdd vss phase_interpolator_hold
xse3b se3 se3b vdd vss phase_interpolator_hold

* INTERPOLATORS
* Codes c, c + 16, c + 32 and c + 48 are one core with its phase inputs rotated by a pair each
xcore0 q0 q2 q4 q6 q1 q3 q5 q7
+ se0 se1 se2 se3 se0b se1b se2b se3b so0 so1 so2 so3 so0b so1b so2b so3b s0 s1 s2 s3 s0b s1b s2b s3b r0 vdd vss phase_interpolator_core
xcore16 q2 q4 q6 q0 q3 q5 q7 q1
+ se0 se1 se2 se3 se0b se1b se2b se3b so0 so1 so2 so3 so0b so1b so2b so3b s0 s1 s2 s3 s0b s1b s2b s3b r16 vdd vss phase_interpolator_core
xcore32 q4 q6 q0 q2 q5 q7 q1 q3
+ se0 se1 se2 se3 se0b se1b se2b se3b so0 so1 so2 so3 so0b so1b so2b so3b s0 s1 s2 s3 s0b s1b s2b s3b r32 vdd vss phase_interpolator_core
xcore48 q6 q0 q2 q4 q7 q1 q3 q5
+ se0 se1 se2 se3 se0b se1b se2b se3b so0 so1 so2 so3 so0b so1b so2b so3b s0 s1 s2 s3 s0b s1b s2b s3b r48 vdd vss phase_interpolator_core

* OUTPUTS
* Cores half a period apart are cross-coupled, so a pair flips where its two mixing nodes cross.
* That point lies alike for both edges whatever the rise and fall delays, which sets the duty cycle.
xkeep0 r0 r32 vdd vss phase_interpolator_keeper
xkeep32 r32 r0 vdd vss phase_interpolator_keeper
xkeep16 r16 r48 vdd vss phase_interpolator_keeper
xkeep48 r48 r16 vdd vss phase_interpolator_keeper
xclk1 r0 clkb vdd vss phase_interpolator_drive
xclk2 clkb clk vdd vss phase_interpolator_output
xmatch32 r32 match32 vdd vss phase_interpolator_drive
xclk901 r16 clk90b vdd vss phase_interpolator_drive
xclk902 clk90b clk90 vdd vss phase_interpolator_output
xmatch48 r48 match48 vdd vss phase_interpolator_drive

* WIRING
Cwq0 q0 vss 4.5f
Cwq1 q1 vss 4.5f
Cwq2 q2 vss 4.5f
Cwq3 q3 vss 4.5f
Cwq4 q4 vss 4.5f
Cwq5 q5 vss 4.5f
Cwq6 q6 vss 4.5f
Cwq7 q7 vss 4.5f
Cwp0b p0b vss 0.7f
Cwp0t p0t vss 2f
Cwp1b p1b vss 0.7f
Cwp1t p1t vss 2f
Cwp2b p2b vss 0.7f
Cwp2t p2t vss 2f
Cwp3b p3b vss 0.7f
Cwp3t p3t vss 2f
Cwp4b p4b vss 0.7f
Cwp4t p4t vss 2f
Cwp5b p5b vss 0.7f
Cwp5t p5t vss 2f
Cwx0 x0 vss 0.7f
Cwx1 x1 vss 0.7f
Cwx2 x2 vss 0.7f
Cwy0 y0 vss 0.7f
Cwz0 z0 vss 0.7f
Cwy1 y1 vss 0.7f
Cwz1 z1 vss 0.7f
Cwy2 y2 vss 0.7f
Cwz2 z2 vss 0.7f
Cwy3 y3 vss 0.7f
Cwz3 z3 vss 0.7f
Cws0 s0 vss 4.5f
Cws0b s0b vss 4.5f
Cws1 s1 vss 4.5f
Cws1b s1b vss 4.5f
Cws2 s2 vss 4.5f
Cws2b s2b vss 4.5f
Cws3 s3 vss 4.5f
Cws3b s3b vss 4.5f
Cwodd0 odd0 vss 0.7f
Cweven0 even0 vss 0.7f
Cwodd1 odd1 vss 0.7f
Cweven1 even1 vss 0.7f
Cwodd2 odd2 vss 0.7f
Cweven2 even2 vss 0.7f
Cwodd3 odd3 vss 0.7f
Cweven3 even3 vss 0.7f
Cwso0 so0 vss 2.5f
Cwso0b so0b vss 2.5f
Cwse0 se0 vss 2.5f
Cwse0b se0b vss 2.5f
Cwso1 so1 vss 2.5f
Cwso1b so1b vss 2.5f
Cwse1 se1 vss 2.5f
Cwse1b se1b vss 2.5f
Cwso2 so2 vss 2.5f
Cwso2b so2b vss 2.5f
Cwse2 se2 vss 2.5f
Cwse2b se2b vss 2.5f
Cwso3 so3 vss 2.5f
Cwso3b so3b vss 2.5f
Cwse3 se3 vss 2.5f
Cwse3b se3b vss 2.5f
Cwr0 r0 vss 1.5f
Cwr16 r16 vss 1.5f
Cwr32 r32 vss 1.5f
Cwr48 r48 vss 1.5f
Cwclkb clkb vss 1f
Cwclk90b clk90b vss 1f
Cwmatch32 match32 vss 1f
Cwmatch48 match48 vss 1f
Cwclk clk vss 1.5f
Cwclk90 clk90 vss 1.5f
.ends phase_interpolator
