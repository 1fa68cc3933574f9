Receive clocking
================

The receive clocking takes the eight 800 MHz bench phases and makes the two sampling clocks, the
windows of both receive paths, the enables of the deserialisers and the word clock. Four cells do
it: the phase interpolator, the window generator, the clock divider and the deserialiser (one per
path). Ports, levels and polarity are those of the note on blocks, ports and timing. All four are
schematics with estimated junction and wire loads; none is drawn.

Phase interpolator
------------------

The interpolator is four identical cores, one each for codes c, c + 16, c + 32 and c + 48. A core
selects an even phase and an odd phase with two 4:1 tri-state selects, buffers each onto a bus and
mixes the two buses on one node through eight units of weight. The four cores differ only in the
wiring of their phase inputs, rotated by one pair from core to core, so every decoded select line
serves all of them and clk90 is 16 codes from clk by construction.

The code is decoded in static CMOS inside the cell:

- octant k mixes the odd phase q(2*(k/2)+1) with the even phase q(2*((k+1)/2)), so the odd select
  is p5p4 and the even select is p5p4 + p3,
- in an odd octant the odd phase leads and takes 8 - fine units, so the three fine bits are
  inverted by p3 and a fourth unit of weight 1, selected by p3 itself, joins the odd side,
- the units are weighted 1, 2, 4 and 1. A unit of weight w is w identical long-channel enable
  devices in parallel behind one input pair; the long enable devices set the current and so the
  slope of the mixing node, which is slow enough (200 to 300 ps) that two phases 156 ps apart
  interpolate linearly.

The mixing node rises through pfets and falls through nfets, and the ratio of the two moves by
about 30 % between the slow and the fast corner. Taken single-ended, that alone moved the duty
cycle by 3 %. The cores for c and c + 32 are therefore cross-coupled after their restoring
inverters. Each output edge is the instant where the falling mixing node of one core meets the
rising mixing node of the other, and the next edge is the same event with the two cores swapped,
so both edges see the same pull-up and pull-down and the duty cycle no longer depends on their
ratio. The keepers of the pair are stronger than the restoring inverters, so that neither core can
flip the pair alone. clk is taken from the pair of c and c + 32, clk90 from the pair of c + 16 and
c + 48, and the unused side of each pair drives an equal load.

Every select line and its complement come from equal inverters, and the weight lines from drivers
that settle about 280 fF of enable gates within a nanosecond. A code change, which crosses phase
selects at the octant boundaries, disturbs the outputs for up to two clock periods at the slow
corner; the logic writes codes seldom and flushes five word clocks after each write, so this only
sets the hold time of the testbench.

Window generator
----------------

The window generator buffers clk and clk90, makes a true and a complement copy of each and pulls
each pair into one crossing with a cross-coupled pair. The complement path has one inverter more,
and a pass gate stands in for it in the true path. Every output is one two-input gate and one
output inverter:

========  ===============================  =========================
Output    Function                         Gate
========  ===============================  =========================
intg_a    clk & !clk90                     nand2 of clkt, c90c
track_a   !(clk & clk90)                   nor2 of clkc, c90c
cmp_a     clk90                            nand2 of c90t and vdd
pchgb_a   !(!clk & clk90)                  nor2 of c90c, clkt
intg_b    !clk & clk90                     nand2 of clkc, c90t
track_b   !(!clk & !clk90)                 nor2 of clkt, c90t
cmp_b     !clk90                           nand2 of c90c and vdd
pchgb_b   !(clk & !clk90)                  nor2 of c90t, clkc
========  ===============================  =========================

The input that opens a window sits next to the output in every gate, so the opening edges of both
paths go through the same device position. Both edges of an integration window start from rising
edges of clk and clk90, pass the same number of stages and meet one pull-up and one pull-down
each, so the window moves by only a few picoseconds between corners. The comparator clocks load the
clk90 pair with one gate more than the clk pair, and a matching gate on the clk pair keeps their
delays equal.

Clock divider
-------------

The divider is a one-hot ring of four flip-flops whose outputs are the enables en0 to en3, and a
fifth flip-flop for the word clock, so every output changes right after the rising edge of clk and
none can glitch. en0 is set only when en0, en1 and en2 are all low, so any power-up state becomes
one-hot within four clocks. The divider is reset-free and self-correcting; it needs no reset and
has none. The word clock is en0 | en1 registered the same way, so it rises with en0.

slip is synchronised by two flip-flops and edge-detected with a third. Each rising edge of slip
gives a hold pulse of exactly one clk period, however long slip stays high, and the hold pulse
keeps every flip-flop of the ring in its state for one more clock. The word clock then has one
period of five clk cycles instead of four, which is the slip of one sampling cycle. A
synchroniser that powers up in the detecting state makes one slip at start-up, before any
alignment has begun.

Deserialiser
------------

The deserialiser has one transparent latch per slot, open while its enable is high, and retimes
the four latches to the rising edge of the word clock. That edge is also the one that opens the
latch of slot 0, so slot 0 is copied into a second latch while en2 is high and retimed from
there. All four bits of a word then come from the same frame of four clk cycles.

The enables close 207 to 222 ps (fast), 259 to 275 ps (typical) and 333 to 354 ps (slow) after
the rising edge of clk at the divider, plus about 40 ps of buffers in the deserialiser. That edge
must fall inside the valid time of both paths. Path A changes 312 ps plus the comparator delay
after a rising edge of clk, which bounds the closing edge from above, and path B changes 625 ps
later, which bounds it from below.

Testbenches
-----------

Two testbenches cover the cells, each run at typical, slow and fast.

================  ==========================================================================
Testbench         Contents
================  ==========================================================================
interpolator      the interpolator fed by the bench phases, loaded by the window generator
                  (10 fF on each output) and the clock divider; codes 0 to 63 and 0 again,
                  each held 3.8 ns through 1 kohm with 100 ps edges
divider           the clock divider and both deserialisers; slip pulses of 5 and 10 ns at six
                  phases of clk and one 30 ns pulse; path A data 462 ps and path B data
                  1237 ps after the rising edges of clk, repeating every 6 and 10 bits
================  ==========================================================================

model/interpolator.py measures each code in the last 1.27 ns of its hold, at least 2.4 ns after
the change. The phase of a code is its rising clk edge after the latest rising edge of q0. The
step is the mean of the 64 steps including the wrap from 63 to 0, DNL and INL are in steps of that
mean, INL from a line through code 0, and the quadrature error is clk90 - clk - 312.5 ps. The
script also gives the window width error of intg_a and intg_b, the delays clk to intg_a and clk90
to cmp_a, and the energy per bit (at 1.6 Gb/s) of each cell from its own supply.

model/divider.py counts, for each rising edge of slip, the shift of the word clock in clk periods
until the next slip; a shift other than one is a slip error. Each word is read half a word after
its word clock edge and each bit is compared with din at the closing edge of its enable; a closing
edge while din is moving also counts as an error. The enables are checked to be one-hot, to move
one slot a clock, and to agree with the word clock.

Results
-------

All figures are from the schematics with estimated loads, from the two testbenches run through
signoff at each corner. Energy is per bit at 1.6 Gb/s, from each cell's own supply.

==============================  ========  ========  ========  ==========================
Figure                          Typical   Slow      Fast      Budget
==============================  ========  ========  ========  ==========================
step_ps                         19.53     19.53     19.53     19.5
dnl_lsb                         0.18      0.07      0.31      0.5
inl_lsb                         0.48      0.16      0.74
quadrature_error_ps             7.2       8.9       6.1       20
duty_error_pct                  0.31      0.49      0.21      2
monotonic                       1         1         1         1
interpolator_delay_ps           699       912       564
window_error_ps                 15.5      20.4      12.2
window_delay_ps                 289       386       229
compare_delay_ps                285       380       226
slip_errors                     0         0         0         0
deserialiser_errors (of 296)    0         0         0         0
enable_errors                   0         0         0         0
interpolator_pj_per_bit         1.79      1.62      2.03
window_pj_per_bit               0.73      0.68      0.81
divider_pj_per_bit              0.27      0.25      0.30
deserialisers_pj_per_bit (2)    0.15      0.13      0.16
==============================  ========  ========  ========  ==========================

interpolator_delay_ps is q0 to clk at code 0, window_delay_ps clk to intg_a and compare_delay_ps
clk90 to cmp_a, all rising. The divider figure is from the interpolator testbench; the divider
testbench gives 0.28 pJ/bit at typical. The four cells together take 2.9 pJ/bit at typical
against 4.0 in the energy budget.

clk90 comes 6 to 9 ps early at every code, because clk also drives the divider and so carries
about 5 fF more than clk90. The window error contains that offset: intg_a is 12 to 17 ps short and
intg_b 1 to 3 ps short, so the window generator itself adds -9 to +8 ps.

Open points
-----------

- The interpolator testbench takes 22 to 24 minutes a corner on one thread, close to the 30
  minutes that signoff allows a run by default. It steps 65 codes of 3.8 ns over about 800
  transistors, and the time step is set by the edges of the eight bench phases. The
  hold cannot be shorter, because after a phase select changes the outputs take up to 2.5 ns to
  settle at the slow corner. The divider testbench takes 6 to 8 minutes a corner.
- The integrator and comparator cells are not in the interpolator testbench. Each window output
  carries 10 fF instead, the 6 to 7 fF clock input those cells present and route, which keeps the
  testbench under the run time of a corner.
- The committed testbench measures only the integration windows. In a design run of the window
  generator alone, fed by two bench clock drivers in exact quadrature, the integration windows
  were -3 to +11 ps off half a UI and the track and precharge windows -2 to +26 ps (largest at
  slow); no testbench checks the track and precharge windows yet.
- The divider testbench uses fixed comparator delays of 150 ps (path A) and 300 ps (path B) at
  every corner, the worst case for hold and set-up.
