Strobe receiver
===============

The strobe receiver turns the preamp output of the strobe path into the 800 MHz receive clock.
The strobe transmitter sends one pulse per UI with alternating sign, so the lobes at the preamp
output run + - - + + - - + and so on. The receiver has a hysteresis below every lobe and above
the ringing at both couplings. After the first pulse, the leading lobe of each pulse has the sign
that the output already holds and the trailing lobe flips it, so the output toggles once per
pulse at a fixed delay from it. The cell is a first-cut schematic with estimated wire loads in
``cells/strobe_receiver.spice``. Nothing of it is drawn.

=====  ======  ====================================================================
Port   Dir     Function
=====  ======  ====================================================================
inp    in      preamp ``outp``, any common mode (AC coupled)
inn    in      preamp ``outn``
out    out     recovered clock, full swing, high after a positive trailing lobe
vdd    supply
vss    supply
=====  ======  ====================================================================

Design
------

The cell has five parts, all biased from its own 20 uA reference (a 50 kohm ``res_xhigh_po``
into a diode of the slice's 10 uA/um density), because the strobe receiver has no ``nbias`` port.

- Input coupling. Each input reaches the latch through a 206 fF ``cap_mim_m3_1`` and returns to
  a common node at 0.72 vdd through 50 kohm, a 10 ns time constant. The two lobes of a pulse have
  equal areas, so the coupling adds no droop, and the preamp's output offset never reaches the
  latch.
- Hysteresis latch. An input pair (16/0.3 um, 250 uA) and a cross-coupled pair (8/0.2 um, 80 uA)
  share two 1.9 kohm ``res_high_po`` loads. The cross-coupled pair holds the state between lobes
  with about 150 mV of swing, and a lobe flips it once the input pair steers more than the hold
  current. The hold tail sets the trip point.
- Limiting gain. A resistively loaded pair (200 uA, 2.3 kohm) lifts the latched swing to 0.45 V,
  which switches the converter pair fully.
- Conversion to CMOS. A pair with two PMOS mirrors and an NMOS mirror drives the single-ended
  node, so that both output edges pass through mirrors and see about the same delay.
- Output. Two inverters drive about 20 fF of clock buffer and its route.

The cell draws about 0.83 mA at typical (0.93 pJ per UI).

Hysteresis and its margins
--------------------------

The trip points come from scratch runs of a copy of the cell with its coupling capacitors
shorted, driven by a slow differential ramp at a common mode of 1.0, 1.3 and 1.6 V. The dynamic
threshold is the smallest alternating lobe (a Gaussian of 100 ps at half height, as the preamp
gives) that toggles the output once per pulse. Both are schematic figures.

=================================  =========  =========  =========
Figure (mV)                        typical    slow       fast
=================================  =========  =========  =========
trip points, DC                    -22, +22   -24, +23   -21, +21
smallest lobe that toggles         31         36         29
opposite bump 150 ps after a       52         76         42
130 mV lobe that leaves it alone
=================================  =========  =========  =========

The common mode moves the trip points by less than 1.5 mV between 1.0 and 1.6 V. In 24
mismatch samples at typical the offset of the latch has a sigma of 3.4 mV (at most 8.9 mV), and
the smallest trip point on either side is 13 mV.

The lobes and ringing at the preamp output come from the strobe bench in the ``signoff run`` of
the last CI run on a clean clone (below), measured from the mean of the preamp difference because
the receiver is AC coupled. The ringing is the largest excursion against the held state, with
its sign.

==========================  ======  ======  ======  ======  ======  ======
Preamp output (mV)          typical         slow            fast
--------------------------  --------------  --------------  --------------
coupling                    0.3     0.85    0.3     0.85    0.3     0.85
==========================  ======  ======  ======  ======  ======  ======
smallest lobe peak          120     280     103     244     144     341
ringing                     -0.2    -1.7    -1.9    -1.6    -0.5    -3.1
==========================  ======  ======  ======  ======  ======  ======
 The preamp and
the input coupling filter the 10 % current ringing of the driver away, so ringing is no concern
here and the lower margin is the far die at slow. With the transmitter replaced by a scaled
source in scratch runs (115 mV lobes at slow), the delay at slow rises from 670 ps with full
lobes to 710, 760 and 820 ps with lobes of 81, 63 and 52 mV, and with 40 mV lobes the output
toggles on the next leading lobe instead, half a UI late. The 99 mV lobe that the far die gave at slow
in those runs (103 mV with the driver's present resistors) is therefore about twice the smallest lobe that still toggles on the trailing lobe, and its delay
moves by 40 ps for a lobe 30 % smaller. The latch regenerates slowly at slow because its loop gain at the
balance point is only about 1.15 there (1.35 at typical). A cross-coupled pair of twice the
width raised the trip points to 29 mV and slowed the latch further, so it was not kept.

Strobe bench
------------

``benches/strobe.sp`` runs the strobe transmitter of ``cells/levels/strobe.spice`` from the bench
phases and transmit clock of ``benches/sources.spice``, the coil pair at k = ``{coupling}``
(0.3 by default, 0.3 and 0.85 from the rows) and the strobe receiver path. The output drives the
first inverter of a receive clock buffer (about 20 fF of gate, 5 fF of route) from its own
supply. The transmit and receive halves have their own sources, so their energy is read apart.
The run is 25 ns: the serialiser sends zeros for its first word, and ``measure/strobe.py`` leaves
out four more pulses after the signs start to alternate, then measures about 27 pulses. A run
takes under three minutes a corner.

The post script finds each transmit pulse where the current of the transmit winding passes half
its peak. An output edge belongs to the pulse whose trailing lobe it follows: the window of a
pulse runs for one UI from half a UI after its start. A toggle on the next leading lobe lands in
the same window, half a UI late.

====================  ======================================================================
Figure                Definition
====================  ======================================================================
duty_pct              duty cycle of each clock cycle (rising to rising edge) in the measured
                      span, the one furthest from 50 %; the share of time high if there is no
                      full cycle
missed_edges          sum over the measured pulses of the edges in its window minus one, as
                      a magnitude
delay_ps              mean delay from pulse start to its edges
delay_spread_ps       largest minus smallest of those delays
lobe_mv               smallest lobe peak at the preamp output
ring_mv               largest excursion against the held state, from a trailing lobe to a
                      quarter UI before the next trailing lobe
energy_pj_per_ui      energy of both supplies of the strobe path over the span, per pulse
====================  ======================================================================

The script fails with a message when the raw file is missing or garbled, when a pulse is missing
or the signs do not settle into alternation within a word, when the lobes have the opposite sign
of the current, and when the output has no edge in the span (after printing what it could
measure).

Results
-------

Schematic, strobe bench, the ``signoff run`` of the last CI run on a clean clone (both couplings
at every corner, with the coil driver's 4 kohm bias resistors and 220 ohm shunt and the
transmitter's pulses on the half-UI grid).

==================  ======  ======  ======  ======  ======  ======
Figure              typical         slow            fast
------------------  --------------  --------------  --------------
coupling            0.3     0.85    0.3     0.85    0.3     0.85
==================  ======  ======  ======  ======  ======  ======
duty_pct            51.1    51.0    51.0    51.0    50.5    50.6
missed_edges        0       0       0       0       0       0
delay_ps            585     569     675     644     536     525
delay_spread_ps     14.4    12.9    13.4    13.5    7.0     8.5
energy_pj_per_ui    6.26    6.25    5.38    5.37    7.61    7.60
==================  ======  ======  ======  ======  ======  ======

The pulses now start on the half-UI grid (driver bench, pulse_spacing under 1 ps at the locked
corners), so the duty cycle is within 0.5 to 1.1 points of 50 %. The figures of earlier runs,
with pulses alternately 683 and 567 ps apart and 55 % duty, came before the pulse generator
was changed and are not repeated here.

At typical the strobe path takes 6.26 pJ per UI, so a sixteenth of it is 0.39 pJ per bit of the
slice.

Mismatch, scratch runs
----------------------

Twelve mismatch samples of the whole scratch path (stand-ins for the transmitter and the preamp
draft, mismatch in every device) gave no missed edge. The duty cycle stayed within 48.4 to
55.4 % at slow and k = 0.3 and within 49.5 to 51.9 % at fast and k = 0.85. The delay spread,
which is the skew between rising and falling edges, reached 67 ps at slow and k = 0.3 (mean
28 ps) and 24 ps at fast and k = 0.85. Most of it comes from the mirrors of the converter, whose
slew depends on their match. The committed bench has no mismatch run.

What was not run
----------------

- No mismatch run of the committed bench, and no row holds mismatch. The mismatch figures above
  are scratch runs with stand-ins.
- The trip points and dynamic thresholds are scratch runs of the cell alone, not a committed
  bench.
- The lobe margin at slow was measured with a scaled stand-in source, not the coil driver.
- Supply noise and a disabled transmitter (the output then holds its state) were not simulated.
