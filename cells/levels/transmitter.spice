* Transmitter of one bit: serialiser, pulse generator and coil driver

.subckt transmitter d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk clk90 enable code0 code1
+ coilp coiln vdd vss

xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 data vdd vss serialiser
xpulse_generator clk clk90 enable pulse pulseb vdd vss pulse_generator
xcoil_driver data pulse pulseb code0 code1 coilp coiln vdd vss coil_driver

* ROUTES BETWEEN CELLS
* serialiser to driver about 50 um, pulse pair about 30 um side by side, coil taps about 20 um of
* wide metal
Cw_data data vss 5.5f
Cw_pulse pulse vss 3.5f
Cw_pulseb pulseb vss 3.5f
Cw_coilp coilp vss 4f
Cw_coiln coiln vss 4f
.ends transmitter
