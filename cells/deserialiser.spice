.subckt deserialiser_input a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one gate on each input, fast so the latches close soon after the enables
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
.ends

.subckt deserialiser_enable a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ one or two latch pass gates and route, in about 20 ps
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet
.ends

.subckt deserialiser_clock a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four flip-flops and route, about 12 fF
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the nfet
.ends

* Latch open while en is high, out follows d
.subckt deserialiser_latch d en enb out vdd vss
Xn1 x en d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pass gate, open while en is high
Xp1 x enb d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with the nfet, passes both levels
Xn2 xb x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ latch inverter
Xp2 xb x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet
Xn3 out xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the next latch or flip-flop and the feedback
Xp3 out xb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice the nfet
Xn4 x enb out vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the loop while en is low
Xp4 x en out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the loop while en is low
Cw1 x vss 0.5f
Cw2 xb vss 0.5f
.ends

* Positive-edge master-slave flip-flop, qb from the slave feedback
.subckt deserialiser_flop d ck ckb q qb vdd vss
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

.subckt deserialiser din en0 en1 en2 en3 wclk q0 q1 q2 q3 vdd vss

* INPUTS
xdinb din dinb vdd vss deserialiser_input
xdint dinb d vdd vss deserialiser_input
xen0b en0 en0b vdd vss deserialiser_input
xen0t en0b en0t vdd vss deserialiser_enable
xen1b en1 en1b vdd vss deserialiser_input
xen1t en1b en1t vdd vss deserialiser_enable
xen2b en2 en2b vdd vss deserialiser_input
xen2t en2b en2t vdd vss deserialiser_enable
xen3b en3 en3b vdd vss deserialiser_input
xen3t en3b en3t vdd vss deserialiser_enable
xwclkb wclk wckb vdd vss deserialiser_input
xwclkt wckb wck vdd vss deserialiser_clock
xwclkbb wck wckbb vdd vss deserialiser_clock

* LATCHES
* Slot 0 is copied once more during en2, because latch 0 opens on the same edge that retimes the word
xslot0 d en0t en0b slot0 vdd vss deserialiser_latch
xslot1 d en1t en1b slot1 vdd vss deserialiser_latch
xslot2 d en2t en2b slot2 vdd vss deserialiser_latch
xslot3 d en3t en3b slot3 vdd vss deserialiser_latch
xcopy0 slot0 en2t en2b copy0 vdd vss deserialiser_latch

* RETIMING TO THE WORD CLOCK
xq0 copy0 wck wckbb q0 q0b vdd vss deserialiser_flop
xq1 slot1 wck wckbb q1 q1b vdd vss deserialiser_flop
xq2 slot2 wck wckbb q2 q2b vdd vss deserialiser_flop
xq3 slot3 wck wckbb q3 q3b vdd vss deserialiser_flop

* WIRING
Cwdinb dinb vss 0.7f
Cwd d vss 3f
Cwen0b en0b vss 0.7f
Cwen0t en0t vss 1f
Cwslot0 slot0 vss 1f
Cwq0b q0b vss 0.5f
Cwq0 q0 vss 1f
Cwen1b en1b vss 0.7f
Cwen1t en1t vss 1f
Cwslot1 slot1 vss 1f
Cwq1b q1b vss 0.5f
Cwq1 q1 vss 1f
Cwen2b en2b vss 1.5f
Cwen2t en2t vss 2f
Cwslot2 slot2 vss 1f
Cwq2b q2b vss 0.5f
Cwq2 q2 vss 1f
Cwen3b en3b vss 0.7f
Cwen3t en3t vss 1f
Cwslot3 slot3 vss 1f
Cwq3b q3b vss 0.5f
Cwq3 q3 vss 1f
Cwcopy0 copy0 vss 1f
Cwwckb wckb vss 0.7f
Cwwck wck vss 3f
Cwwckbb wckbb vss 3f
.ends deserialiser
