Transmitter
===========

The transmitter of one bit is three leaf cells joined in ``cells/levels/transmitter.spice``: the
8:1 serialiser, the pulse generator and the complementary coil driver. Every cell is a first-cut
schematic with estimated wire loads. Nothing of it is drawn.

Serialiser
----------

Each slot has a latch and a mux branch. The latch of ``d_i`` is open while ``ph_i`` is low and
closes at the start of slot i, so it holds the bit through its slot however late the 2:1 stage
changes ``d_i``. Slot i is selected while ``ph_i`` is high and ``ph_i+1`` low. Because ``ph_i+4``
is the complement of ``ph_i``, the select gates take only buffered bench phases (a nand of
``ph_i`` and ``ph_i+5`` for the pfet side, a nor of ``ph_i+4`` and ``ph_i+1`` for the nfet side),
and each branch is a two-high tristate inverter onto the shared node ``xq``. The select devices
sit next to ``xq``, so ``xq`` carries the inner node of the selected branch only.

Pulse generator
---------------

``pulse = clk xor clk90`` and ``pulseb`` is its xnor, each an AOI of the true and complement
phases of both clocks. Every output edge is set by the device next to the output while its
partner is already on, and each edge answers to one splitter output only. A pulse starts on the
fall of ``clk_comp`` (rising ``clk``) or of ``clk_true`` (falling ``clk``) and ends on the rise of
``clk90_true`` or ``clk90_comp``. The pulses sit on the half-UI grid only if the splitter gives
both clock edges the same delay.

Each clock passes the input nand and an inverter, and then splits into an inverter and an
always-on pass gate, each followed by an output inverter (``true`` behind the inverter, ``comp``
behind the pass gate). On the way to a pulse start, both clock edges meet one nfet edge and one
pfet edge before the split, the pass gate passes a rise mainly through its pfet as the inverter
pulls up through its own, and both paths end in the same output nfet. A corner that moves nfets
against pfets therefore moves both starts alike. The sizes of the splitter were set together at
all three corners, and there is no cross-coupled pair. Every device of the cell has a single
finger.

The first output buffer has a weak nfet on purpose. The xor output is about 35 ps wider than half
a UI at typical, and the buffer delays the start of the pulse against its end to bring the width
to 309 to 316 ps over the corners. ``enable`` gates both clocks at the input nand, which holds
``pulse`` low and ``pulseb`` high.

Coil driver
-----------

The driver follows the complementary switching transmitter of "High-Speed Inductive Link Using
a Complementary Switching Transmitter and an Integrating Receiver" (section III.1). The pull-ups
are pfet current sources gated by the pulse and the data together, and the pull-downs are nfet
sinks gated the same way, so between pulses every switch is off and a data transition moves no
current. The legs are enabled by the code as below, which gives peak currents of 1, 2, 3 and
6 mA.

=====  =======  ==================
Leg    Current  Enabled by
=====  =======  ==================
a      1 mA     always
b      1 mA     code0
c      2 mA     code1
d      2 mA     code0 and code1
=====  =======  ==================

- The buffered pulse and the latched data meet in one nor per direction (``go_one``,
  ``go_zero``), and a two-input nand per leg adds the enable and drives the source gate. A source
  turns on and off five gate delays after the pulse edge.
- The sinks take ``pulseb`` after two and after four gate delays. Each sink turns on two gate
  delays before its sources and off with them.
- The data latch has two rails, each written by its own clocked inverter, so ``held`` and
  ``stored`` change one gate after the latch opens. The latch closes two gate delays after the
  buffered pulse rises and opens one gate delay after the sources turn off.
- Two 2 kohm ``res_high_po`` bias resistors return both terminals to vss between pulses. A 150 ohm
  ``res_high_po`` shunt across the winding sets its damping. Bias resistors low enough to damp
  the winding would take about 40 % of the current of every pulse to vss, so they only set the DC
  level.

The pre-distortion of the paper is set here by the shunt. At 150 ohm the current settles with a
small overshoot, and its ringing a quarter UI after an edge is at most 4.5 % of the peak (slow).
The value that gives the widest model window is not known yet, because the receiver cells and
the model do not exist.

Timing and loads at the boundaries
----------------------------------

====================  ====================================================================
Boundary              Assumed
====================  ====================================================================
d0..d7, ph0..ph7      bench sources, 40 ps edges behind 200 ohm, nibble timing of
                      ``doc/blocks.rst``
serialiser to driver  ``data`` route 5.5 fF, driver latch input about 15 fF
clk, clk90, enable    bench sources, ``txclk_delay`` = 91 ps
pulse, pulseb         route 3.5 fF each, driver input about 9 fF each
code0, code1          static, 1 kohm bench level
coilp, coiln          coil pair of ``channel/coil_pair.spice`` plus 4 fF of route each
receive winding       101 ohm of ``res_high_po`` (two 50 ohm halves to vss) in place of the
                      preamp's input damping
====================  ====================================================================

``txclk_delay`` is set at typical so that the pulse rises 156 ps after the serialiser edge. With
it kept, the serialiser edge leads the pulse by 192 ps at slow and 136 ps at fast. The pulse
generator slows more than the serialiser at slow (478 against 356 ps from ``clk``, where the
serialiser goes from 292 to 378 ps). About half of the difference is in the weak nfet of its first
output buffer.

Driver bench
------------

``benches/driver.sp`` runs three transmitters at code 1 into their own coil pairs at k = 0.3.
Their phases and data are the same. The transmit clock of the late copy is moved 81 ps early and
that of the early copy 81 ps late, so at typical the data edge comes 75 ps before the pulse
(set-up) or 75 ps after the end of the previous pulse (hold). The words are 11010001 and
01110110, and ``measure/glitch.py`` judges every pulse that starts after 2 ns and whose quiet time
ends inside the run (15 a copy). The deck holds about 1300 transistors over 12.2 ns. About a
minute of each run goes to expanding the subcircuits before the transient starts.

The post script reads the current of the transmit inductor, not the terminal current, and finds
the half-height edges of each current pulse. A pulse's next edge is taken to start an eighth of a
UI before its half-height crossing. Each copy writes its own ``clk``, and the skew of a copy is
timed from the edges of that clock. A current that never falls below half height is timed at its
steepest rise instead.

=====================  ==============================================================================
Figure                 Definition
=====================  ==============================================================================
glitch_pct             largest current from a quarter UI after a falling edge to the start of the next
                       rising edge, where the two bits differ, as a share of the median peak (worst
                       copy, with each copy's own figure printed too)
ring_pct               largest excursion from a quarter UI after any edge to the start of the next,
                       from the level before the fall on a plateau and from zero between pulses
peak_ma, width_ps      median peak and median width at half height of the current, nominal copy
pulse_min_ps, _max_ps  shortest and longest pulse at the generator output, nominal copy
spacing_error_ps       largest error of the time between successive pulse starts at the generator output
                       against 625 ps (worst copy)
skew_ps                largest difference between a data-1 and a data-0 pulse in the delay from the ``clk``
                       edge that launched it to the half-height start of its current (worst copy)
bit_errors             pulses whose current has the wrong sign against the serialiser output
ph_to_q_ps             ``ph0`` rising to a ``q`` edge in slot 0
clk_to_pulse_ps        ``clk`` edge to the rise of ``pulse``
q_to_pulse_ps          ``q`` edge to the rise of the next ``pulse`` (the lead set by ``txclk_delay``)
energy_pj_per_bit      supply energy of the nominal transmitter over two words, per bit
=====================  ==============================================================================

We want ``spacing_error_ps`` within 5 ps and ``skew_ps`` within 10 ps at every corner, since both
move a pulse against the receive window as jitter would. Both are rows of the project's
configuration (``pulse_spacing`` and ``pulse_skew``), as are the ringing, the bit errors and the
pulse width.

Results
-------

Schematic, driver bench, code 1, k = 0.3. Runs of ``signoff sim signoff/agocoil.toml driver`` at
each corner, about 4.5 minutes each.

=======================  =============  =============  =============
Figure                   typical        slow           fast
=======================  =============  =============  =============
glitch_pct               1.8            2.2            1.5
ring_pct                 2.7            4.4            1.7
peak_ma                  1.99           1.65           2.32
width_ps                 296            296            311
pulse generator, ps      309.1 - 310.4  314.5 - 315.5  314.9 - 315.5
spacing_error_ps         1.0            0.6            0.9
skew_ps                  4.6            3.9            3.9
bit_errors               0 of 45        0 of 45        0 of 44
ph_to_q_ps               292            378            236
clk_to_pulse_ps          356            478            276
q_to_pulse_ps            156            192            136
set-up, late copy, ps    75             111            55
hold, early copy, ps     77             36             92
energy_pj_per_bit        3.09           2.69           3.67
=======================  =============  =============  =============

Set-up is the lead of the data edge over the pulse in the late copy, and hold the time from the end
of the previous pulse to the data edge in the early copy, both at the driver's inputs and worked
out from ``q_to_pulse_ps`` and the longest pulse. Both are close to 75 ps only at typical, where
``txclk_delay`` is set. At slow the early copy has 36 ps of hold and at fast the late copy has
55 ps of set-up, and both copies still run with no bit error and a glitch under 2.3 %. The data
latch of the driver is closed while the pulse is high, so a data edge that comes soon after a pulse
waits at the latch until the sources are off. The skew comes from the late copy, where the current
of a pulse that follows a data transition starts up to 4.6 ps earlier than that of a repeated bit.
In the other copies it is about 2 ps or less. The energy is that of the whole transmitter from its
own supply, serialiser and clock buffers included. The peak current falls 17 % at slow and rises
16 % at fast, which the receiver must allow for.

Fault
-----

``tests/faults/driver_data_gated_pullups.patch`` gates the sources by the data alone (the go
gates see vss in place of ``pulse_n``) and leaves the sinks gated by the pulse, as in a plain
bi-phase driver. The source on the data side then stays on between pulses, and about 0.5 mA
flows through the winding into the bias resistors and reverses at every data transition. Applied
to a copy of the project, it takes ``glitch_pct`` of the driver bench from 1.8, 2.2 and 1.5 % to
31, 89 and 32 % at typical, slow and fast, so the coil_glitch row fails at every corner. The
same runs read ``skew_ps`` of 38, 39 and 34 ps.

What was not run
----------------

- Codes 0, 2 and 3 are not in a committed bench, which runs code 1 only. A scratch run of the
  nominal copy at typical, outside signoff, gave peaks of 0.96, 2.97 and 5.58 mA. Code 3 is 7 %
  short of 6 mA, because at 6 mA the terminals rise to about 0.4 V and the short-channel
  sources lose current. The same scratch deck gives 1.96 mA at code 1, against 1.99 mA in the
  signoff run.
- The near-die coupling (k = 0.85) and a load by the real preamp were not run.
- No mismatch run was made, so the spacing error that mismatch adds to the splitters is not
  known.
- The lane and frontend benches were not rerun with the new pulse generator and ``txclk_delay``
  of 91 ps. The strobe bench was run with them in a copy of the project at all three corners, and
  the duty of the recovered clock came to 50.5 to 51.0 % at both couplings, against 54 to 55 %
  before.
