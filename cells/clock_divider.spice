.subckt clock_divider_input a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sampling clock in; copied as a dummy load on clk90 in the interpolator
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet
.ends

* CLOCK DELAY
* Copies of the window generator's gates from its clock input to cmp
.subckt clock_divider_pass a y vdd vss
Xn y vdd a vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always on, as the window generator's pass gate
Xp y vss a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ always on, as the window generator's pass gate
.ends

.subckt clock_divider_split a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as the window generator's split inverter
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ as the window generator's split inverter
.ends

.subckt clock_divider_nand2 a b y vdd vss
Xna s a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as the window generator's nand2, stacked pair
Xnb y b s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as the window generator's nand2, stacked pair
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as the window generator's nand2
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as the window generator's nand2
Cw1 s vss 0.5f
.ends

.subckt clock_divider_follow a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as the window generator's output inverter
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the window generator's output inverter
.ends

* Gate loads of the window generator's other gates: its complement inverter on the input clock, and
* a nand2, two nor2 and a keeper on the split clock
.subckt clock_divider_complement a vdd vss
Xn vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ nfet gate of the complement inverter
Xp vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ pfet gate of the complement inverter
.ends

.subckt clock_divider_fanout a vdd vss
Xn vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.78 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ their nfet gates, 1.26 + 3 x 0.84 um
Xp vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.62 nf=1 ad=3.3698 as=3.3698 pd=23.82 ps=23.82 $ their pfet gates, 2.6 + 2 x 3.36 + 2.3 um
.ends

.subckt clock_divider_phase a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clkn: five flops and the clkp inverter
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet
.ends

.subckt clock_divider_clock a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the other clock phase for eight pass gates, about 8 fF
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
.ends

.subckt clock_divider_logic a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ one or two gates of load
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet
.ends

.subckt clock_divider_output a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two deserialiser inputs and 40 um of route, about 12 fF
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet
.ends

.subckt clock_divider_nor2 a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down, one gate of load
Xnb y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down, one gate of load
Xpa s a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stacked pull-up at four times the nfet
Xpb y b s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stacked pull-up at four times the nfet
Cw1 s vss 0.5f
.ends

* Enable decode: the closing edge is the single pull-down, the opening edge the stacked pull-up
.subckt clock_divider_enable a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ closes the enable, two deserialiser inputs and route, about 12 fF
Xnb y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ closes the enable, two deserialiser inputs and route, about 12 fF
Xpa s a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pull-up opens the enable within about 100 ps
Xpb y b s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pull-up opens the enable within about 100 ps
Cw1 s vss 0.7f
.ends

* Positive-edge master-slave flip-flop of transmission gates; nodes held dynamically for half a period
.subckt clock_divider_flop d ck ckb q vdd vss
Xn1 m ckb d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master pass gate, open while ck is low
Xp1 m ck d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with the nfet, passes both levels
Xn2 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master inverter, one pass gate of load
Xp2 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet
Xn3 s ck mb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave pass gate, open while ck is high
Xp3 s ckb mb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with the nfet, passes both levels
Xn4 q s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ one flop input and route
Xp4 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet
Cw1 m vss 0.5f
Cw2 mb vss 0.5f
Cw3 s vss 0.5f
.ends

* Counter flip-flop with both outputs one pass gate and one inverter after the clock, so the
* enables decoded from them close together. Each slave takes a driven node of the master.
.subckt clock_divider_count d ck ckb q qb vdd vss
Xn1 m ckb d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master pass gate, open while ck is low
Xp1 m ck d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with the nfet, passes both levels
Xn2 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master inverter, one pass gate of load
Xp2 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
Xn3 s ck mb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave pass gate on the enable path, open while ck is high
Xp3 s ckb mb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the nfet, passes both levels
Xn7 mbb mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ driven copy of the master node for the complement slave
Xp7 mbb mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
Xn4 sb ck mbb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave pass gate of the complement, equal to the true one
Xp4 sb ckb mbb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the nfet, passes both levels
Xn5 q s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two enable gates, a hold pass gate and the next flop, about 8 fF
Xp5 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet
Xn6 qb sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ equal to the true output
Xp6 qb sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet
Cw1 m vss 0.5f
Cw2 mb vss 0.7f
Cw3 mbb vss 0.5f
Cw4 s vss 0.5f
Cw5 sb vss 0.5f
.ends

* Two-way selector of transmission gates: y = sel ? a : b
.subckt clock_divider_select a b sel selb y vdd vss
Xna y sel a vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds the count for the slipped cycle
Xpa y selb a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with the nfet, passes both levels
Xnb y selb b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ next count
Xpb y sel b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with the nfet, passes both levels
.ends

.subckt clock_divider clk slip en0 en1 en2 en3 wclk vdd vss

* CLOCKS
* The divider's clock follows the comparator clocks through the gates of the window generator, so
* the enables close after the latest decision of path B and before the next of path A at every corner.
xclkin clk clkin vdd vss clock_divider_input
xclkcomplement clkin vdd vss clock_divider_complement
xclkpass clkin clkpass vdd vss clock_divider_pass
xclksplit clkpass clksplit vdd vss clock_divider_split
xclkfanout clksplit vdd vss clock_divider_fanout
xclknand vdd clksplit clkgate vdd vss clock_divider_nand2
xclkfollow clkgate clkfollow vdd vss clock_divider_follow
xclkn clkfollow clkn vdd vss clock_divider_phase
xclkp clkn clkp vdd vss clock_divider_clock

* SLIP SYNCHRONISER AND EDGE DETECT
* Three flops on the falling edge of clk. A rising edge of slip gives one hold pulse of one period,
* however long slip stays high, and hold is steady around every rising edge of clk.
xslipb slip slipb vdd vss clock_divider_logic
xsync1 slipb clkn clkp sync1 vdd vss clock_divider_flop
xsync2 sync1 clkn clkp sync2 vdd vss clock_divider_flop
xsync3 sync2 clkn clkp sync3 vdd vss clock_divider_flop
xsync3b sync3 sync3b vdd vss clock_divider_logic
xhold sync2 sync3b hold vdd vss clock_divider_nor2
xholdb hold holdb vdd vss clock_divider_logic

* JOHNSON COUNTER
* Two flops count 00, 10, 11, 01. All four states are legal, so the divider needs no reset.
* hold keeps both flops in their state for one more cycle.
xnexta a bb hold holdb nexta vdd vss clock_divider_select
xnextb b a hold holdb nextb vdd vss clock_divider_select
xcounta nexta clkp clkn a ab vdd vss clock_divider_count
xcountb nextb clkp clkn b bb vdd vss clock_divider_count

* ENABLES AND WORD CLOCK
* Only one counter bit changes a cycle, so the decoded enables cannot glitch. wclk = en0 | en1 = !b.
xen0 a b en0 vdd vss clock_divider_enable
xen1 ab b en1 vdd vss clock_divider_enable
xen2 ab bb en2 vdd vss clock_divider_enable
xen3 a bb en3 vdd vss clock_divider_enable
xwclk b wclk vdd vss clock_divider_output

* WIRING
Cwclkin clkin vss 1f
Cwclkpass clkpass vss 0.5f
Cwclksplit clksplit vss 2.5f
Cwclkgate clkgate vss 0.7f
Cwclkfollow clkfollow vss 1f
Cwclkn clkn vss 2.5f
Cwclkp clkp vss 2.5f
Cwslipb slipb vss 0.7f
Cwsync1 sync1 vss 0.7f
Cwsync2 sync2 vss 1f
Cwsync3 sync3 vss 0.7f
Cwsync3b sync3b vss 0.7f
Cwhold hold vss 1.5f
Cwholdb holdb vss 1.5f
Cwnexta nexta vss 0.7f
Cwnextb nextb vss 0.7f
Cwa a vss 2f
Cwb b vss 2.5f
Cwab ab vss 2f
Cwbb bb vss 2f
Cwen0 en0 vss 1.5f
Cwen1 en1 vss 1.5f
Cwen2 en2 vss 1.5f
Cwen3 en3 vss 1.5f
Cwwclk wclk vss 1.5f
.ends clock_divider
