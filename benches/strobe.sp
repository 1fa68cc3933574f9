strobe bench: strobe transmitter, coil pair and strobe receiver path into the receive clock buffer
.param coupling=0.3
.include sources.spice
.include ../cells/serialiser.spice
.include ../cells/pulse_generator.spice
.include ../cells/coil_driver.spice
.include ../cells/bias.spice
.include ../cells/preamp.spice
.include ../cells/strobe_receiver.spice
.include ../cells/levels/transmitter.spice
.include ../cells/levels/strobe.spice
.include ../channel/coil_pair.spice

* CLOCKS AND ENABLE
xphases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 bench_phases
xtxclock clk clk90 0 bench_txclock
xenable enable 0 bench_level level={vdd}

* SUPPLIES
* One source for each half of the path, so that their energy is read apart, and one for the load
Vtransmit vdd_stx 0 {vdd}
Vreceive vdd_srx 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}

* STROBE PATH
xtransmitter ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk clk90 enable coilp coiln vdd_stx 0 strobe_transmitter
xpair coilp coiln rxp rxn 0 coil_pair k={coupling}
xreceiver rxp rxn strobe vdd_srx 0 strobe_receiver_path

* RECEIVE CLOCK BUFFER
* The first inverter of the receive clock generator, about 20 fF of gate, 50 um away, driving a
* second inverter of four times its size.
Cw_strobe strobe 0 5f
Xbuffer_p buffered strobe vdd_buffer vdd_buffer sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
Xbuffer_n buffered strobe 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
Cw_buffered buffered 0 2f
Xnext_p next buffered vdd_buffer vdd_buffer sky130_fd_pr__pfet_01v8 L=0.15 W=28 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
Xnext_n next buffered 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
Cw_next next 0 10f

* Device bypass skips models whose terminals have not moved, which saves CPU on a clocked deck
* and moved the driver bench's pulse widths by 0.13 ps at most.
.option bypass=1

.control
set num_threads=1
save strobe l.xpair.ltx#branch xreceiver.ampp xreceiver.ampn vdd_stx vdd_srx vtransmit#branch vreceive#branch
* The first word is zeros, then 4 pulses settle the receiver and about 27 are measured
tran 1p 25n 0 5p
let coil_current = l.xpair.ltx#branch
let preamp_difference = v(xreceiver.ampp) - v(xreceiver.ampn)
let supply = v(vdd_srx)
let transmit_volts = v(vdd_stx)
let transmit_current = vtransmit#branch
let receive_volts = v(vdd_srx)
let receive_current = vreceive#branch
write strobe.raw strobe coil_current preamp_difference supply transmit_volts transmit_current
+ receive_volts receive_current
* CPU of the run, read by CI
rusage time
.endc
.end
