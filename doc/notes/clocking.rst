Receive clocking
================

The receive clocking takes the eight 800 MHz bench phases and makes the two sampling clocks, the
windows of both receive paths, the enables of the deserialisers and the word clock. Four cells do
it: the phase interpolator, the window generator, the clock divider and the deserialiser (one per
path). Ports, levels and polarity are those of the note on blocks, ports and timing. All four are
schematics with estimated junction and wire loads. None is drawn.

Phase interpolator
------------------

The interpolator has four identical mixing cores. Core j mixes a lead phase q(2j + p3) with the
lag phase q(2j + p3 + 1), so it sits at code 16j + (code mod 16), and cores j and j + 2 are
complements. Each core picks its two phases with pass-gate selects driven by p3, and a bus
inverter puts each phase onto the input pairs of its units. The units pull one mixing node:

- the lag side has units of weight 1, 2 and 4, on when p0, p1 and p2 are high, and the lead side
  has their complements plus a fixed unit of weight 1, so the lag takes (code mod 8) eighths of
  the current,
- a unit is an input pair on the bus and a long-channel enable pair to the mixing node (nfet
  L = 1 um, pfet L = 0.5 um). The enables set the current and so the slope of the mixing node,
  slow enough that two phases 156 ps apart interpolate linearly,
- the enables of weight 2 and 4 are single devices widened until their current is 2 and 4 times
  that of the unit at typical (1.94 to 2.04 and 3.83 to 4.13 times over the corners),
- the lag bus carries a copy of the fixed unit's input pair, so both buses see equal loads.

The outputs come from two sense stages. Each compares the mixing node of a core with that of its
complement core through two inverters with shared tails, and a weak latch sharpens the result.
An output edge is the crossing of the two nodes, and the next edge is the same crossing with the
roles swapped, so the duty cycle does not depend on the ratio of rise to fall. Two levels of pass
gates pick the cores. clk compares core m with core m + 2 and clk90 core m + 1 with core m + 3,
where m = 2 p5 + p4. The first level is shared by the true and complement inputs, and every mixing
node carries exactly one selected path. clk90 carries a copy of the divider's clock input, so both
outputs see the same load.

Both polarities of p0, p1 and p2 come from equal inverters, because the units couple charge into
the weight lines on every edge. These drivers settle about 280 fF of enable gates within a
nanosecond. After a code change the outputs need longer to settle when more of the circuit moves.
A change of p0 and p1 alone settles fastest, a change of p2 moves half the weight, and a change
across an octant boundary (every code 8k) selects a new pair of phases. The logic writes codes
seldom and discards five word clocks after each write, so this sets only the hold of the
testbench.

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

The divider counts the sampling clock with a two-bit Johnson counter (00, 10, 11, 01). All four
states are legal, so the divider needs no reset and has none. The enables are decoded from the
counter with one gate each, and only one counter bit changes a cycle, so they cannot glitch. Each
enable closes through a single pull-down and opens through a stacked pull-up. The word clock is
en0 | en1, which is the inverse of the second counter bit, so it rises as en0 opens and en3
closes. Both outputs of each counter flip-flop pass one pass gate and one inverter after the
clock, so the decoded enables close within 20 to 35 ps of each other.

slip is synchronised by two flip-flops on the falling edge of the clock and edge-detected with a
third. Each rising edge of slip gives a hold pulse of exactly one period, however long slip stays
high, and hold is steady around every rising edge. Hold switches both counter inputs back to
their own outputs, so the counter keeps its state for one more cycle. The word clock then has one
period of five cycles instead of four, which is the slip of one sampling cycle.

The divider's clock follows the comparator clocks. After its input inverter, whose gate the
interpolator copies onto clk90, the clock passes copies of the window generator's gates on the way
to cmp (pass gate, split inverter, nand2 and output inverter), with the gate loads of the window
generator's other gates on the same nodes. The keepers of the window generator are not copied.
In a design run of the window generator and the divider fed by bench clocks, the copy had 0.79 to
0.80 of the window generator's delay from clk90 to cmp_a at every corner. The enables therefore
move with the decisions of both paths over the corners (see the comparator delay range below).

Deserialiser
------------

The deserialiser has one transparent latch per slot, open while its enable is high, and retimes
the four latches to the rising edge of the word clock. That edge is also the one that opens the
latch of slot 0, so slot 0 is copied into a second latch while en2 is high and retimed from
there. All four bits of a word then come from the same frame of four clock cycles. Each enable
and the word clock pass two inverters inside the cell. The latches and flip-flops hold their
nodes dynamically, for three clock periods and four after a slip.

The latches close 525 to 551 ps (typical), 689 to 727 ps (slow) and 420 to 442 ps (fast) after
the rising edge of clk at the divider. That edge must fall inside the valid time of both paths.
Path A changes a quarter period after the rising edge of clk, plus the delay from clk90 to cmp
and the comparator's delay, which bounds the closing edge from above. Path B changes half a
period later, which bounds it from below. The word clock retimes slot 3 at the edge that closes
its latch, so a decision for slot 3 must also pass the latch before that edge.

Testbenches
-----------

Two testbenches cover the cells, each run at typical, slow and fast.

================  ==========================================================================
Testbench         Contents
================  ==========================================================================
interpolator      the interpolator fed by the bench phases, loaded by the window generator
                  (10 fF on each output) and the clock divider (11 fF on each output), with
                  6 fF of route on clk and clk90. Codes 0 to 63 and 0 again, each bit
                  changing in 100 ps behind 1 kohm. The first code is held 6 ns, and each
                  later code 3.2 ns after a change of p0 and p1 alone, 4 ns after a change of
                  p2 and 4.5 ns after a change across an octant boundary.
divider           the clock divider and both deserialisers, clk from a bench source with
                  8 fF of route. Slip pulses of 5 and 10 ns at six phases of clk and one 30 ns
                  pulse. The decisions of each path change alternately at the quick and the
                  late end of the comparator delay range of the corner (below), with 40 ps
                  edges behind 200 ohm. Path A repeats 1 1 0 1 0 and path B 1 1 1 0 0 1 0.
                  The enables carry 3 fF of route, the word clock 10 fF and each output 7 fF.
================  ==========================================================================

``measure/interpolator.py`` measures each code in the last 1.27 ns of its hold, which leaves at
least 1.8 ns after a change of p0 and p1, 2.6 ns after a change of p2 and 3.1 ns after an octant
boundary. The phase of a code is its rising clk edge after the latest rising edge of q0. The step
is the mean of the 64 steps including the wrap from 63 to 0, DNL and INL are in steps of that
mean, INL from a line through code 0, and the quadrature error is clk90 - clk - 312.5 ps. The
script also gives the window width error of intg_a and intg_b, the delays clk to intg_a and clk90
to cmp_a, and the energy per bit (at 1.6 Gb/s) of each cell from its own supply.

``measure/divider.py`` counts, for each rising edge of slip, the shift of the word clock in clock
periods until the next slip. A shift other than one is a slip error. The enables are checked to
be one-hot, to move one slot a clock, and to agree with the word clock. Each word is read half a
word after its word clock edge, and each bit is compared with the decision its latch should hold.
That is the decision of the cycle before the one in which the latch closes, read from din 270 ps
after the rising clk edge that ends its cycle (895 ps for path B), where no corner's delays move
it. A decision that misses its latch leaves the previous one there and counts as an error. The
script also gives the worst set-up (from a decision's change to the closing edge) and hold (from
the closing edge to the next decision's change) of each path. Both are taken at the latch enables
inside the deserialisers and are negative when a decision misses its latch.

Comparator delay range
----------------------

In the divider testbench a decision of path A changes a quarter period after the rising edge of
clk, plus the delay of the window generator from clk90 to cmp and the delay of the comparator.
Path B follows half a period later. The window generator delays are compare_delay_ps of the
interpolator runs below. The comparator delays are those of the receive front end note, widened
by 50 ps at both ends for larger and smaller inputs. Decisions of even cycles come at the quick
end and those of odd cycles at the late end, so a late decision followed by a quick one has the
shortest valid time. The divider and the comparators share a die, so each corner takes its own range, and the
testbench tells the corner by its supply.

========  ===========  ====================  ====================  ====================
Corner    clk90 to     Comparator delay      Path A change after   Path B change after
          cmp (ps)     measured / used (ps)  its clk edge (ps)     the next edge (ps)
========  ===========  ====================  ====================  ====================
typical   290          245-270 / 195-320     798-923               173-298
slow      387          265-345 / 215-395     915-1095              290-470
fast      230          210 / 160-260         703-803               78-178
========  ===========  ====================  ====================  ====================

With the divider clocked straight from clk, the latches closed 300 to 326 ps (typical), 389 to
427 ps (slow) and 242 to 264 ps (fast) after clk, and path B's late decisions missed them at
every corner. 46 of 288, 63 of 288 and 21 of 296 bits were wrong, with a worst set-up of 5, -78
and 66 ps. Bits were lost with up to 130 ps of set-up at the latch enable (slot 3 at typical).
Path A held for at least 437 ps. With the divider's clock behind the copy of the window
generator's gates, both paths are captured at every corner:

========  ==========  ==========  ==========  ==========  ======
Corner    setup_a_ps  hold_a_ps   setup_b_ps  hold_b_ps   Errors
========  ==========  ==========  ==========  ==========  ======
typical   854         245         229         870         0
slow      847         186         222         811         0
fast      869         259         244         884         0
========  ==========  ==========  ==========  ==========  ======

We also ran the divider testbench with the comparator range widened by another 100 ps at both
ends. Path A held at every corner, with 86 ps at slow. Path B lost 6 bits at typical, all in slot
3 with 129 to 130 ps of set-up, and 20 bits at slow with 121 to 143 ps, and none at fast. The
latches with their retiming therefore need about 130 ps of set-up at typical and 145 ps at slow,
and the divider leaves about 100 ps (typical), 75 ps (slow) and more than 100 ps (fast) beyond the
late end of the testbench's range.

Results
-------

All figures are from ``signoff sim`` of the two testbenches at each corner, on the schematics
with estimated loads. The interpolator runs used ``[spice] options = "reltol=1e-4"``, and the
divider runs the default ngspice tolerances. Energy is per bit at 1.6 Gb/s, from each cell's own
supply.

================================  ========  ========  ========  ==========================
Figure                            Typical   Slow      Fast      Budget
================================  ========  ========  ========  ==========================
step_ps                           19.53     19.53     19.53     19 to 20
dnl_lsb                           0.15      0.09      0.28      0.5
inl_lsb                           0.33      0.13      0.62
quadrature_error_ps               0.18      0.34      0.17      20
duty_error_pct                    0.04      0.41      0.04      2
monotonic                         1         1         1         1
interpolator_delay_ps             690       867       541
window_error_ps                   6.5       11.8      5.3
window_delay_ps                   288       385       229
compare_delay_ps                  290       387       230
slip_errors                       0         0         0         0
slips                             7         7         7         at least 7
enable_errors                     0         0         0         0
deserialiser_errors               0         0         0         0
deserialiser_bits                 288       288       296       at least 200
interpolator_pj_per_bit           1.47      1.29      1.68
window_pj_per_bit                 0.72      0.66      0.81
divider_pj_per_bit                0.27      0.25      0.30
deserialisers_pj_per_bit (2)      0.098     0.091     0.107
================================  ========  ========  ========  ==========================

interpolator_delay_ps is q0 to clk at code 0, window_delay_ps clk to intg_a and compare_delay_ps
clk90 to cmp_a, all rising. clk and clk90 carry equal loads, and clk90 is within 0.4 ps of a
quarter period at every code. The divider figure is from the divider testbench, and the
interpolator testbench gives 0.27, 0.24 and 0.30 pJ/bit. The copy of the window generator's gates
raised it from 0.15 pJ/bit at typical. The four cells together take 2.6 pJ/bit at typical against
4.0 in the energy budget.

Open points
-----------

- The interpolator testbench takes 8 to 12 minutes a corner on one thread with reltol=1e-4,
  depending on the load of the machine, and the divider testbench 2 to 2.5 minutes.
- The integrator and comparator cells are not in the interpolator testbench. Each window output
  carries 10 fF instead, the 6 to 7 fF clock input those cells present and route.
- The interpolator testbench measures only the integration windows and cmp_a. In a design run of
  the window generator alone, fed by two bench clock drivers in exact quadrature, the integration
  windows were -3 to +11 ps off half a UI and the track and precharge windows -2 to +26 ps
  (largest at slow). In the design run of the window generator and the divider, cmp_b followed its
  clk90 edge within 5 ps of cmp_a at typical and fast and 21 ps earlier at slow. No testbench
  checks the track and precharge windows or cmp_b yet.
- The divider testbench tells the corner by its supply (below 1.75 V slow, above 1.85 V fast,
  typical between), so a run that sweeps the supply takes the range of the wrong corner.
- The word clock now rises 473 to 480 ps after clk at typical (616 to 624 ps slow, 382 to 387 ps
  fast), 180 to 300 ps later than with the divider clocked straight from clk. The deserialiser
  outputs keep their delays after the word clock. The lane has not been run with this divider.
