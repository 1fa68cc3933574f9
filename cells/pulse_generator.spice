* PHASE SPLITTER
* true and comp leave through one inverter each from a cross-coupled pair, so both edges of the
* clock reach the XOR gates at the same time. enable low holds true low.
.subckt pulse_generator_splitter clock enable true comp vdd vss

* gated input
Xgate_p1 clock_n clock vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise as fast as the fall
Xgate_p2 clock_n enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the clock pfet
Xgate_n1 clock_n clock gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, fall close to the rise
Xgate_n2 gate_mid enable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, fall close to the rise
Cwclock_n clock_n vss 1f
Cwgate_mid gate_mid vss 0.5f

* split into two phases
Xsplit_p split_true clock_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tuned with the pass gate, both phases cross together
Xsplit_n split_true clock_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.85 nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ tuned with the pass gate, both phases cross together
Xpass_n split_comp vdd clock_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ always on, tuned to one inverter delay
Xpass_p split_comp vss clock_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ always on, tuned to one inverter delay
Xcross_p1 split_comp split_true vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, a quarter of the drive
Xcross_n1 split_comp split_true vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, a quarter of the drive
Xcross_p2 split_true split_comp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, a quarter of the drive
Xcross_n2 split_true split_comp vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, a quarter of the drive
Cwsplit_true split_true vss 1f
Cwsplit_comp split_comp vss 1f

* outputs
Xtrue_p true split_comp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ four gates of the xor and xnor, and their wire
Xtrue_n true split_comp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four gates of the xor and xnor, and their wire
Xcomp_p comp split_true vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ four gates of the xor and xnor, and their wire
Xcomp_n comp split_true vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four gates of the xor and xnor, and their wire
Cwtrue true vss 2f
Cwcomp comp vss 2f
.ends pulse_generator_splitter

.subckt pulse_generator clk clk90 enable pulse pulseb vdd vss

* SPLITTERS
Xsplit_clk clk enable clk_true clk_comp vdd vss pulse_generator_splitter
Xsplit_clk90 clk90 enable clk90_true clk90_comp vdd vss pulse_generator_splitter
Cwenable enable vss 2f

* XOR, PULSE HIGH WHEN THE PHASES DIFFER
* Every output edge is set by the device next to the output while its partner in the stack is
* already on, so the pulses of both clk edges take the same path.
Xxor_p1 xor_up1 clk90_true vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two in series, rise matched to the fall
Xxor_p2 xor_n clk_comp xor_up1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two in series, rise matched to the fall
Xxor_p3 xor_up2 clk90_comp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two in series, rise matched to the fall
Xxor_p4 xor_n clk_true xor_up2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two in series, rise matched to the fall
Xxor_n1 xor_n clk90_true xor_down1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, fall matched to the rise
Xxor_n2 xor_down1 clk_true vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, fall matched to the rise
Xxor_n3 xor_n clk90_comp xor_down2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, fall matched to the rise
Xxor_n4 xor_down2 clk_comp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series, fall matched to the rise
Cwxor_up1 xor_up1 vss 0.5f
Cwxor_up2 xor_up2 vss 0.5f
Cwxor_down1 xor_down1 vss 0.5f
Cwxor_down2 xor_down2 vss 0.5f
Cwxor_n xor_n vss 1f

* XNOR, THE COMPLEMENT WITH THE SAME STACK ORDER
Xxnor_p1 xnor_up1 clk_comp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the XOR
Xxnor_p2 xnor_n clk90_comp xnor_up1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the XOR
Xxnor_p3 xnor_up2 clk_true vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the XOR
Xxnor_p4 xnor_n clk90_true xnor_up2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as the XOR
Xxnor_n1 xnor_n clk_true xnor_down1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the XOR
Xxnor_n2 xnor_down1 clk90_comp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the XOR
Xxnor_n3 xnor_n clk_comp xnor_down2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the XOR
Xxnor_n4 xnor_down2 clk90_true vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the XOR
Cwxnor_up1 xnor_up1 vss 0.5f
Cwxnor_up2 xnor_up2 vss 0.5f
Cwxnor_down1 xnor_down1 vss 0.5f
Cwxnor_down2 xnor_down2 vss 0.5f
Cwxnor_n xnor_n vss 1f
Cwclk_true clk_true vss 1.5f
Cwclk_comp clk_comp vss 1.5f
Cwclk90_true clk90_true vss 1.5f
Cwclk90_comp clk90_comp vss 1.5f

* OUTPUT BUFFERS
Xpulse_p1 pulse_mid xor_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.17 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92 $ ratio sets the width, 312.5 ps within 5 ps at all corners
Xpulse_n1 pulse_mid xor_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the gate
Xpulse_p2 pulse pulse_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ route and driver input
Xpulse_n2 pulse pulse_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ route and driver input
Xpulseb_p1 pulseb_mid xnor_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.17 nf=1 ad=0.3393 as=0.3393 pd=2.92 ps=2.92 $ as the pulse buffer
Xpulseb_n1 pulseb_mid xnor_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the pulse buffer
Xpulseb_p2 pulseb pulseb_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ as the pulse buffer
Xpulseb_n2 pulseb pulseb_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pulse buffer
Cwpulse_mid pulse_mid vss 0.7f
Cwpulseb_mid pulseb_mid vss 0.7f
Cwpulse pulse vss 1f
Cwpulseb pulseb vss 1f
.ends pulse_generator
