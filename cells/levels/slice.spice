* One data bit and the strobe across their coil pairs, logic die to DRAM die

.subckt slice d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 txclk txclk90 enable strobe_enable code0 code1
+ q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 mute slip
+ wclk da0 da1 da2 da3 db0 db1 db2 db3 strobe vdd_tx vdd_rx vdd_stx vdd_srx vss k=0.3

* DATA BIT
xtransmitter d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 txclk txclk90 enable code0 code1
+ coilp coiln vdd_tx vss transmitter
xpair coilp coiln rxp rxn vss coil_pair k={k}
xreceiver rxp rxn q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4
+ mute slip wclk da0 da1 da2 da3 db0 db1 db2 db3 vdd_rx vss receiver

* STROBE
* The strobe has its own enable, because the receive clock locks to it through every training step
xstrobe_tx ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 txclk txclk90 strobe_enable strobe_coilp strobe_coiln vdd_stx vss
+ strobe_transmitter
xstrobe_pair strobe_coilp strobe_coiln strobe_rxp strobe_rxn vss coil_pair k={k}
xstrobe_rx strobe_rxp strobe_rxn strobe vdd_srx vss strobe_receiver_path
.ends slice
