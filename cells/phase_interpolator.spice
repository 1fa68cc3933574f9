* PHASE SELECTION AND BUSES
.subckt phase_interpolator_select a y on onb vdd vss
Xn y on a vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ passes one receive phase to a bus inverter
Xp y onb a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as wide as the nfet, so the phase keeps edges of about 20 ps
.ends

.subckt phase_interpolator_bus a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ eight unit inputs, the dummy pair and their wiring, about 80 fF
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10.08 nf=1 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ twice the nfet
.ends

* MIXING UNITS
* A unit is an input pair on a bus and a long enable pair to the mixing node. The enables of weight 2
* and 4 are single devices widened until their current is 2 and 4 times the unit's at typical.
.subckt phase_interpolator_unit1 bus mix on onb vdd vss
Xni sn bus vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ input switch, several times stronger than the enable behind it
Xpi sp bus vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ input switch, several times stronger than the enable behind it
Xne mix on sn vss sky130_fd_pr__nfet_01v8 L=1 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ long enable device sets the unit current and the slope of the mixing node; twice the first size, because the node's wiring held its swing to 0.1 to 1.5 V at slow
Xpe mix onb sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about the current of the nfet enable at typical
Cw1 sn vss 2.2f
Cw2 sp vss 3.3f
.ends

.subckt phase_interpolator_unit2 bus mix on onb vdd vss
Xni sn bus vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ input switch, several times stronger than the enable behind it
Xpi sp bus vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ input switch, several times stronger than the enable behind it
Xne mix on sn vss sky130_fd_pr__nfet_01v8 L=1 W=4.018 nf=1 ad=1.165 as=1.165 pd=8.616 ps=8.616 $ twice the unit current at typical, 2.04 times at slow and 1.94 at fast
Xpe mix onb sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12.155 nf=1 ad=3.525 as=3.525 pd=24.89 ps=24.89 $ twice the unit current at typical, 2.03 times at slow and 1.98 at fast
Cw1 sn vss 4.4f
Cw2 sp vss 6.6f
.ends

.subckt phase_interpolator_unit4 bus mix on onb vdd vss
Xni sn bus vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.4 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ input switch, several times stronger than the enable behind it
Xpi sp bus vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ input switch, several times stronger than the enable behind it
Xne mix on sn vss sky130_fd_pr__nfet_01v8 L=1 W=7.772 nf=1 ad=2.254 as=2.254 pd=16.12 ps=16.12 $ four times the unit current at typical, 4.13 at slow and 3.83 at fast
Xpe mix onb sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24.432 nf=1 ad=7.085 as=7.085 pd=49.44 ps=49.44 $ four times the unit current at typical, 4.04 at slow and 3.96 at fast
Cw1 sn vss 6.6f
Cw2 sp vss 12.1f
.ends

* One mixing core. lead is q(k) and lag is q(k + 1) for octant k of the core; the units of weight 1,
* 2 and 4 take lag when p0, p1 and p2 are high, and a fourth unit of weight 1 always takes lead.
.subckt phase_interpolator_core qa qb qc p0 p0b p1 p1b p2 p2b p3 p3b mix vdd vss
xleada qa leadin p3b p3 vdd vss phase_interpolator_select
xleadb qb leadin p3 p3b vdd vss phase_interpolator_select
xlaga qb lagin p3b p3 vdd vss phase_interpolator_select
xlagb qc lagin p3 p3b vdd vss phase_interpolator_select
xlead leadin lead vdd vss phase_interpolator_bus
xlag lagin lag vdd vss phase_interpolator_bus
xlead0 lead mix p0b p0 vdd vss phase_interpolator_unit1
xlead1 lead mix p1b p1 vdd vss phase_interpolator_unit2
xlead2 lead mix p2b p2 vdd vss phase_interpolator_unit4
xlead3 lead mix vdd vss vdd vss phase_interpolator_unit1
xlag0 lag mix p0 p0b vdd vss phase_interpolator_unit1
xlag1 lag mix p1 p1b vdd vss phase_interpolator_unit2
xlag2 lag mix p2 p2b vdd vss phase_interpolator_unit4
* The lag bus carries a copy of the fixed unit's input pair, because a lighter lag bus made the octant
* boundary steps 6 ps long at slow.
Xnd vss lag vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same gate as the fixed unit's input nfet
Xpd vdd lag vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same gate as the fixed unit's input pfet
Cwleadin leadin vss 11.2f
Cwlagin lagin vss 11.2f
Cwlead lead vss 23.3f
Cwlag lag vss 23.3f
.ends phase_interpolator_core

* OUTPUT STAGE
* Two inverters with shared tails compare the mixing node of a core with that of the core half a
* period away, and a latch holds the result. The outputs switch where the two nodes cross, and the
* next edge is the same crossing mirrored, so the duty cycle does not depend on rise against fall.
* The latch is weak, so that inputs of 0 to 1.1 V overturn it, which is all that two route gates
* pass at ss, 1.71 V and 0 C. A second latch on the full-swing drive inverters sharpens the edges.
.subckt phase_interpolator_route a y on onb vdd vss
Xn y on a vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ passes a mixing node to a comparison input; at 0.84 um two in series with their wiring cut the swing to 0.2 to 1.1 V at slow
Xp y onb a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as wide as the nfet
.ends

.subckt phase_interpolator_sense mixt mixc out vdd vss
Xnt at mixt tailn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ small gate on the mixing node
Xpt at mixt tailp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ twice the nfet
Xnc ac mixc tailn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ equal to the true side
Xpc ac mixc tailp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ equal to the true side
Xntail tailn vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ shared tail, makes the pair respond to the difference of the nodes
Xptail tailp vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ shared tail, twice the nfet tail
xholdt at ac vdd vss phase_interpolator_keeper
xholdc ac at vdd vss phase_interpolator_keeper
xdrive ac drive vdd vss phase_interpolator_drive
xmatch at match vdd vss phase_interpolator_drive
xrelatchdrive match drive vdd vss phase_interpolator_relatch
xrelatchmatch drive match vdd vss phase_interpolator_relatch
xout drive out vdd vss phase_interpolator_output
Cwat at vss 12.3f
Cwac ac vss 12.3f
Cwtailn tailn vss 3.3f
Cwtailp tailp vss 6.6f
Cwdrive drive vss 14.5f
Cwmatch match vss 9.0f
.ends phase_interpolator_sense

.subckt phase_interpolator_keeper a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.567 nf=1 ad=0.1644 as=0.1644 pd=1.714 ps=1.714 $ weak, so that the inputs overturn it down to 1.55 V at ss and 0 C
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.134 nf=1 ad=0.3289 as=0.3289 pd=2.848 ps=2.848 $ twice the nfet
.ends

.subckt phase_interpolator_relatch a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.8 of the drive inverter, so either side overturns it at any process skew
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet
.ends

.subckt phase_interpolator_drive a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ drives the output inverter; its copy on the other side keeps the latch balanced
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ twice the nfet
.ends

.subckt phase_interpolator_output a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ window generator, divider and route, about 30 fF, in 25 ps
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice the nfet
.ends

.subckt phase_interpolator_load a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same gate as the divider's clock input, so clk and clk90 carry equal loads
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet
.ends

* CODE LINES
.subckt phase_interpolator_weight a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=19.6 nf=1 ad=5.684 as=5.684 pd=39.78 ps=39.78 $ about 1 pF of enable gates and wiring, settled within a nanosecond of a code change
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=39.2 nf=1 ad=11.37 as=11.37 pd=78.98 ps=78.98 $ twice the nfet
.ends

.subckt phase_interpolator_logic a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.67 nf=1 ad=1.644 as=1.644 pd=11.92 ps=11.92 $ the first weight or select driver, small, so that the code input stays a light load
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.34 nf=1 ad=3.289 as=3.289 pd=23.26 ps=23.26 $ twice the nfet
.ends

.subckt phase_interpolator_select_driver a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15.12 nf=1 ad=4.385 as=4.385 pd=30.82 ps=30.82 $ sixteen pass-gate gates and their wiring, about 200 fF
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30.24 nf=1 ad=8.77 as=8.77 pd=61.06 ps=61.06 $ twice the nfet
.ends

.subckt phase_interpolator q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 clk clk90 vdd vss

* CODE
* Both polarities of each weight line come from equal inverters, because the units couple charge
* into them on every edge. A small inverter takes each code input, so that the code lines present
* one light gate to the logic; at the select and weight loads the inputs edges ran 60 ps late.
xp0n p0 p0n vdd vss phase_interpolator_logic
xp0t p0n p0t vdd vss phase_interpolator_weight
xp0b p0t p0b vdd vss phase_interpolator_weight
xp1n p1 p1n vdd vss phase_interpolator_logic
xp1t p1n p1t vdd vss phase_interpolator_weight
xp1b p1t p1b vdd vss phase_interpolator_weight
xp2n p2 p2n vdd vss phase_interpolator_logic
xp2t p2n p2t vdd vss phase_interpolator_weight
xp2b p2t p2b vdd vss phase_interpolator_weight
xp3n p3 p3n vdd vss phase_interpolator_logic
xp3t p3n p3t vdd vss phase_interpolator_select_driver
xp3b p3t p3b vdd vss phase_interpolator_select_driver
xp4n p4 p4n vdd vss phase_interpolator_logic
xp4t p4n p4t vdd vss phase_interpolator_select_driver
xp4b p4t p4b vdd vss phase_interpolator_select_driver
xp5n p5 p5n vdd vss phase_interpolator_logic
xp5t p5n p5t vdd vss phase_interpolator_select_driver
xp5b p5t p5b vdd vss phase_interpolator_select_driver

* CORES
* Core j mixes q(2j + p3) and q(2j + p3 + 1), so it sits at code 16j + (code mod 16). Cores j and
* j + 2 are complements.
xcore0 q0 q1 q2 p0t p0b p1t p1b p2t p2b p3t p3b mix0 vdd vss phase_interpolator_core
xcore1 q2 q3 q4 p0t p0b p1t p1b p2t p2b p3t p3b mix1 vdd vss phase_interpolator_core
xcore2 q4 q5 q6 p0t p0b p1t p1b p2t p2b p3t p3b mix2 vdd vss phase_interpolator_core
xcore3 q6 q7 q0 p0t p0b p1t p1b p2t p2b p3t p3b mix3 vdd vss phase_interpolator_core

* QUADRANT SELECTION
* clk compares core m with core m + 2 and clk90 core m + 1 with core m + 3, where m = 2*p5 + p4. The
* first level is shared by the true and complement inputs, and every mixing node carries exactly one
* selected path.
xclklow0 mix0 clklow p4b p4t vdd vss phase_interpolator_route
xclklow1 mix1 clklow p4t p4b vdd vss phase_interpolator_route
xclkhigh2 mix2 clkhigh p4b p4t vdd vss phase_interpolator_route
xclkhigh3 mix3 clkhigh p4t p4b vdd vss phase_interpolator_route
xclktruelow clklow clktrue p5b p5t vdd vss phase_interpolator_route
xclktruehigh clkhigh clktrue p5t p5b vdd vss phase_interpolator_route
xclkcomplow clklow clkcomp p5t p5b vdd vss phase_interpolator_route
xclkcomphigh clkhigh clkcomp p5b p5t vdd vss phase_interpolator_route
xquadlow1 mix1 quadlow p4b p4t vdd vss phase_interpolator_route
xquadlow2 mix2 quadlow p4t p4b vdd vss phase_interpolator_route
xquadhigh3 mix3 quadhigh p4b p4t vdd vss phase_interpolator_route
xquadhigh0 mix0 quadhigh p4t p4b vdd vss phase_interpolator_route
xquadtruelow quadlow quadtrue p5b p5t vdd vss phase_interpolator_route
xquadtruehigh quadhigh quadtrue p5t p5b vdd vss phase_interpolator_route
xquadcomplow quadlow quadcomp p5t p5b vdd vss phase_interpolator_route
xquadcomphigh quadhigh quadcomp p5b p5t vdd vss phase_interpolator_route

* OUTPUTS
xclk clktrue clkcomp clk vdd vss phase_interpolator_sense
xclk90 quadtrue quadcomp clk90 vdd vss phase_interpolator_sense
* clk also drives the divider's clock input; clk90 gets the same gate here
xload clk90 load vdd vss phase_interpolator_load

* WIRING
Cwq0 q0 vss 9.7f $ 40 um of metal3 between two cores
Cwq1 q1 vss 9.7f $ 40 um of metal3 between two cores
Cwq2 q2 vss 9.7f $ 40 um of metal3 between two cores
Cwq3 q3 vss 9.7f $ 40 um of metal3 between two cores
Cwq4 q4 vss 9.7f $ 40 um of metal3 between two cores
Cwq5 q5 vss 9.7f $ 40 um of metal3 between two cores
Cwq6 q6 vss 9.7f $ 40 um of metal3 between two cores
Cwq7 q7 vss 9.7f $ 40 um of metal3 between two cores
Cwp0b p0b vss 41.2f $ 80 um of metal3 past the four cores
Cwp0t p0t vss 59.9f $ 80 um of metal3 past the four cores
Cwp1b p1b vss 54.4f $ 80 um of metal3 past the four cores
Cwp1t p1t vss 73.1f $ 80 um of metal3 past the four cores
Cwp2b p2b vss 72.0f $ 80 um of metal3 past the four cores
Cwp2t p2t vss 90.7f $ 80 um of metal3 past the four cores
Cwp3b p3b vss 42.3f $ 80 um of metal3 past the four cores
Cwp4b p4b vss 25.5f
Cwp5b p5b vss 25.5f
Cwmix0 mix0 vss 52.8f $ 20 um of metal3 from the core to the quadrant selection
Cwmix1 mix1 vss 52.8f $ 20 um of metal3 from the core to the quadrant selection
Cwmix2 mix2 vss 52.8f $ 20 um of metal3 from the core to the quadrant selection
Cwmix3 mix3 vss 52.8f $ 20 um of metal3 from the core to the quadrant selection
Cwclklow clklow vss 10.1f
Cwclkhigh clkhigh vss 10.1f
Cwclktrue clktrue vss 9.0f
Cwclkcomp clkcomp vss 9.0f
Cwquadlow quadlow vss 10.1f
Cwquadhigh quadhigh vss 10.1f
Cwquadtrue quadtrue vss 9.0f
Cwquadcomp quadcomp vss 9.0f
Cwload load vss 3.5f
Cwclk clk vss 6.8f
Cwclk90 clk90 vss 9.0f
Cwp0 p0 vss 6.8f
Cwp1 p1 vss 6.8f
Cwp2 p2 vss 6.8f
Cwp3 p3 vss 6.8f
Cwp4 p4 vss 6.8f
Cwp5 p5 vss 6.8f
Cwp0n p0n vss 25.5f
Cwp1n p1n vss 25.5f
Cwp2n p2n vss 25.5f
Cwp3n p3n vss 22.2f
Cwp3t p3t vss 57.7f $ 80 um of metal3 past the four cores
Cwp4n p4n vss 22.2f
Cwp4t p4t vss 40.9f
Cwp5n p5n vss 22.2f
Cwp5t p5t vss 40.9f
.ends phase_interpolator
