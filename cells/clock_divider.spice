.subckt clock_divider_input a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate on the interpolator output
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
.ends

.subckt clock_divider_clock a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight flip-flops, about 30 fF of pass gates and route, in 40 ps
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for similar edges
.ends

.subckt clock_divider_logic a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ local logic, one or two gates of load
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet
.ends

* Positive-edge master-slave flip-flop, qb from the slave feedback
.subckt clock_divider_flop d ck ckb q qb vdd vss
Xn1 m ckb d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master pass gate, open while the clock is low
Xp1 m ck d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with the nfet, passes both levels
Xn2 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master inverter
Xp2 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet
Xn3 mf mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only, minimum
Xp3 mf mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only, minimum
Xn4 m ck mf vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the master loop while the clock is high
Xp4 m ckb mf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the master loop while the clock is high
Xn5 s ck mb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ slave pass gate, open while the clock is high
Xp5 s ckb mb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with the nfet, passes both levels
Xn6 q s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next stage and about 5 um of route
Xp6 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
Xn7 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, also the complement output
Xp7 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xn8 s ckb qb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the slave loop while the clock is low
Xp8 s ck qb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the slave loop while the clock is low
Cw1 m vss 0.5f
Cw2 mb vss 0.7f
Cw3 mf vss 0.5f
Cw4 s vss 0.5f
.ends

* Flip-flop with a strong output, for the enables and the word clock
.subckt clock_divider_outflop d ck ckb q qb vdd vss
Xn1 m ckb d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ master pass gate, open while the clock is low
Xp1 m ck d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with the nfet, passes both levels
Xn2 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ master inverter, drives the wide slave pass gate
Xp2 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet
Xn3 mf mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only, minimum
Xp3 mf mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only, minimum
Xn4 m ck mf vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the master loop while the clock is high
Xp4 m ckb mf vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the master loop while the clock is high
Xn5 s ck mb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slave pass gate, wide so that it lifts s past the trip point before ckb falls
Xp5 s ckb mb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ with the nfet, passes both levels
Xn6 q s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two deserialisers, the ring logic and route, about 12 fF
Xp6 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet for similar edges
Xn7 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, also the complement output
Xp7 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
Xn8 s ckb qb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the slave loop while the clock is low
Xp8 s ck qb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the slave loop while the clock is low
Cw1 m vss 0.5f
Cw2 mb vss 0.7f
Cw3 mf vss 0.5f
Cw4 s vss 0.7f
.ends

.subckt clock_divider_nor2 a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring feedback gate, single pull-down
Xnb y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring feedback gate, single pull-down
Xpa s a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stacked pull-up at three times the nfet
Xpb y b s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stacked pull-up at three times the nfet
Cw1 s vss 0.5f
.ends

.subckt clock_divider_nor3 a b c y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring feedback gate, single pull-down
Xnb y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring feedback gate, single pull-down
Xnc y c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ring feedback gate, single pull-down
Xpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stacked pull-up at three times the nfet
Xpb s2 b s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stacked pull-up at three times the nfet
Xpc y c s2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stacked pull-up at three times the nfet
Cw1 s1 vss 0.5f
Cw2 s2 vss 0.5f
.ends

* y = !((a1 & a2) | (b1 & b2))
.subckt clock_divider_aoi22 a1 a2 b1 b2 y vdd vss
Xna1 sa a1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hold multiplexer, one flip-flop input of load
Xna2 y a2 sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hold multiplexer, one flip-flop input of load
Xnb1 sb b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hold multiplexer, one flip-flop input of load
Xnb2 y b2 sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hold multiplexer, one flip-flop input of load
Xpa1 t a1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pull-up at twice the nfet
Xpa2 t a2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pull-up at twice the nfet
Xpb1 y b1 t vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pull-up at twice the nfet
Xpb2 y b2 t vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stacked pull-up at twice the nfet
Cw1 sa vss 0.5f
Cw2 sb vss 0.5f
Cw3 t vss 0.5f
.ends

.subckt clock_divider clk slip en0 en1 en2 en3 wclk vdd vss

* CLOCK
xclkin clk clkn vdd vss clock_divider_input
xck clkn ck vdd vss clock_divider_clock
xckn ck ckn vdd vss clock_divider_clock

* SLIP SYNCHRONISER AND EDGE DETECT
* Three flip-flops, so one rising edge of slip gives one hold pulse of one clock period, however long
* slip stays high
xslipb slip slipb vdd vss clock_divider_logic
xslipt slipb slipt vdd vss clock_divider_logic
xsync1 slipt ck ckn sync1 sync1b vdd vss clock_divider_flop
xsync2 sync1 ck ckn sync2 sync2b vdd vss clock_divider_flop
xsync3 sync2 ck ckn sync3 sync3b vdd vss clock_divider_flop
xhold sync2b sync3 hold vdd vss clock_divider_nor2
xholdb hold holdb vdd vss clock_divider_logic

* RING
* The enables are flip-flop outputs, so they change right after the clock edge and never glitch.
* en0 is set only when en0..en2 are all low, so any start state becomes one-hot within four clocks
* and the divider needs no reset. A hold pulse keeps every state one clock longer, a slip of one cycle.
xfirst en0 en1 en2 first vdd vss clock_divider_nor3
xword first en0 wordn vdd vss clock_divider_nor2
xwordt wordn word vdd vss clock_divider_logic
xnext0n hold en0 holdb first next0n vdd vss clock_divider_aoi22
xnext0 next0n next0 vdd vss clock_divider_logic
xnext1n hold en1 holdb en0 next1n vdd vss clock_divider_aoi22
xnext1 next1n next1 vdd vss clock_divider_logic
xnext2n hold en2 holdb en1 next2n vdd vss clock_divider_aoi22
xnext2 next2n next2 vdd vss clock_divider_logic
xnext3n hold en3 holdb en2 next3n vdd vss clock_divider_aoi22
xnext3 next3n next3 vdd vss clock_divider_logic
xnextwn hold wclk holdb word nextwn vdd vss clock_divider_aoi22
xnextw nextwn nextw vdd vss clock_divider_logic
xen0 next0 ck ckn en0 en0n vdd vss clock_divider_outflop
xen1 next1 ck ckn en1 en1n vdd vss clock_divider_outflop
xen2 next2 ck ckn en2 en2n vdd vss clock_divider_outflop
xen3 next3 ck ckn en3 en3n vdd vss clock_divider_outflop
xwclk nextw ck ckn wclk wclkn vdd vss clock_divider_outflop

* WIRING
Cwclkn clkn vss 1f
Cwck ck vss 5f
Cwckn ckn vss 5f
Cwslipb slipb vss 0.8f
Cwslipt slipt vss 0.8f
Cwsync1 sync1 vss 0.8f
Cwsync1b sync1b vss 0.8f
Cwsync2 sync2 vss 0.8f
Cwsync2b sync2b vss 0.8f
Cwsync3 sync3 vss 0.8f
Cwsync3b sync3b vss 0.8f
Cwhold hold vss 2.5f
Cwholdb holdb vss 2.5f
Cwfirst first vss 0.8f
Cwwordn wordn vss 0.8f
Cwword word vss 0.8f
Cwnextwn nextwn vss 0.8f
Cwnextw nextw vss 0.8f
Cwnext0n next0n vss 0.7f
Cwnext0 next0 vss 0.7f
Cwen0n en0n vss 0.7f
Cwen0 en0 vss 2f
Cwnext1n next1n vss 0.7f
Cwnext1 next1 vss 0.7f
Cwen1n en1n vss 0.7f
Cwen1 en1 vss 2f
Cwnext2n next2n vss 0.7f
Cwnext2 next2 vss 0.7f
Cwen2n en2n vss 0.7f
Cwen2 en2 vss 2f
Cwnext3n next3n vss 0.7f
Cwnext3 next3 vss 0.7f
Cwen3n en3n vss 0.7f
Cwen3 en3 vss 2f
Cwwclkn wclkn vss 0.7f
Cwwclk wclk vss 2f
.ends clock_divider
