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
complement core through two inverters with shared tails, and a weak latch holds the result.
An output edge is the crossing of the two nodes, and the next edge is the same crossing with the
roles swapped, so the duty cycle does not depend on the ratio of rise to fall. With slow
transistors at 1.71 V and 0 C the two route gates pass the mixing nodes with only 0 to 1.1 V, so
the latch is kept weaker than the input pair (0.567 um nfet, 1.134 um pfet). The slow edges that
it leaves are sharpened by a second latch on the drive inverters behind it, which see full-swing
inputs and are 1.25 times its width. Two levels of pass
gates pick the cores. clk compares core m with core m + 2 and clk90 core m + 1 with core m + 3,
where m = 2 p5 + p4. The first level is shared by the true and complement inputs, and every mixing
node carries exactly one selected path. clk90 carries a copy of the divider's clock input, so both
outputs see the same load.

Both polarities of p0, p1 and p2 come from equal inverters, because the units couple charge into
the weight lines on every edge. A small inverter takes each code input and drives the weight or
select drivers. At slow the weight lines, each about 1 pF of enable gates and wiring, settle
within 0.3 ns, and the select lines within a period. The outputs settle much later. The mixing
nodes swing between about 0.09 and 1.57 V at slow, and each period keeps part of the last one's
phase error. In a scratch run at slow (``build/interp/probe.sp``, codes 3, 4, 7 and 8 held 7 ns
each), after the change from code 4 to code 7 the mixing node of core 0 crossed 14.6, 1.2 and
0.1 ps from its final phase in three successive periods, with the code lines long settled. About a
twelfth of an error is thus carried into the next period at slow, and far less at fast (see the
table below). The outputs follow by the interpolator's own delay (983 ps at slow). A change of p0
and p1 alone moves a mixing node by one code, and a change of p2 switches half the weight. A
change of the phase selects (p3 to p5, every code 8k) selects a new pair of phases, and
where the code passes a multiple of 16 every core's mixing node jumps by 15 codes, because core j
moves from 16j + 15 to 16j. The logic writes codes seldom and discards five word clocks after each
write, so this sets only the hold of the testbench.

We measured the settling in a scratch copy of the interpolator testbench,
``build/interp/settle.sp``, which holds the codes 0, 1, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 63 and
0 for 8 ns each, on the cells with the rule's wire loads. The table gives the time after a code
change of the last output edge of clk or clk90 that was still more than 0.5 ps from its final
phase.

=================================  ==================  ============
Change                             slow                fast
=================================  ==================  ============
p0 and p1 alone, one or two codes  1.35-1.5 ns         0-0.2 ns
p0 and p1 alone, three codes       2.6 ns              0 ns
p2                                 3.4 ns              1.45 ns
phase selects and the wrap         3.3-3.8 ns          0.8-1.7 ns
=================================  ==================  ============

The testbench measures each code at least 2.38, 3.73 and 4.43 ns after these three kinds of
change (see Testbenches). In its run at slow (see Results), the edge one period before the
measured one was within 4.5 ps of it at every code but code 54 (9.9 ps), which at a twelfth a
period leaves the measured edges within about 0.4 ps of their final phase (0.8 ps at code 54).

A code change that crosses a multiple of 16 (p4 or p5 changes) can swallow one period of clk or
clk90. In the testbench runs of the Results section, clk had a gap of 2.5 ns at codes 15 to 16 and
31 to 32 at slow, and clk90 at 47 to 48 and 63 to 0 at typical and slow (and 31 to 32 at slow). At
fast no period was lost. The divider counts clk, so such a write can move the word alignment by
one sampling cycle. After a single-code step the clocks run again within a period or two at every
corner and crossing that the step testbench runs (see Results).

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

Three testbenches cover the cells, each run at typical, slow and fast. The step testbench also
runs at slow transistors with 0 C, where the sense stage's latch holds hardest against its inputs.

==================  ==========================================================================
Testbench           Contents
==================  ==========================================================================
interpolator        the interpolator fed by the bench phases, loaded by the window generator
                    (10 fF on each output) and the clock divider (11 fF on each output), with
                    6 fF of route on clk and clk90. Codes 0 to 63 and 0 again, each bit
                    changing in 100 ps behind 1 kohm. The first code is held 6.5 ns, and each
                    later code 3.7 ns after a change of p0 and p1 alone, 5.05 ns after a change
                    of p2 and 5.75 ns after a change of the phase selects, the last 0.2 ns
                    longer. 270.7 ns in all.
interpolator_steps  the same cells and loads, with code 0 from power-up and then the single-code
                    steps 0 to 1, 7 to 8, 15 to 16 and 31 to 32. Each new code is held 56 ns,
                    longer than the five core clocks (50 ns) that the logic discards after a code
                    write, and 7, 15 and 31 are set 6 ns ahead of their step. Each bit changes in
                    40 ps behind 200 ohm. 256 ns in all.
divider             the window generator, two comparators with their trim DACs at code 16, the
                    clock divider and both deserialisers. clk and clk90 come from bench sources
                    with 6 fF of route each. Each comparator input is a bench source behind
                    200 ohm, 200 mV below vdd in common mode, that changes while its comparator
                    is reset: 200 mV on even cycles and 10 mV on odd cycles. Path A repeats
                    1 1 0 1 0 and path B 1 1 1 0 0 1 0. Slip pulses of 5 and 10 ns rise at six
                    phases of clk, and a last rise stays high for the final 12 ns. The unused
                    windows carry 12 to 15 fF, cmp and the decisions 3 fF of route, the enables
                    3 fF, the word clock 10 fF and each output 7 fF. 156 ns in all.
==================  ==========================================================================

The interpolator testbench runs with device bypass (``.option bypass=1``), which skips devices
whose terminals have not moved and saves a quarter of the run. Its output edges stay within
0.4 ps of a run without it. The divider testbench holds the time step under 20 ps, which halves
the run and moves the comparator delays and the latch timing by at most 5 ps. Bypass saves
nothing there.

``measure/interpolator.py`` measures each code in the last 1.27 ns of its hold, which leaves at
least 2.35 ns after a change of p0 and p1, 3.7 ns after a change of p2 and 4.4 ns after a change
of the phase selects. A shorter hold fails the run. The phase of a code is its rising clk edge
after the latest rising edge of q0. The step is the slope of the least-squares line through the
phases of codes 0 to 63, and INL is the largest distance of a code from that line, in steps of
the line. A code without a phase fails the run. DNL is each of the 64 steps, the wrap from
63 to 0 included, in steps of the line, less one. A step of the wrong size for 63 codes therefore
shows in step_ps and in the DNL of the wrap. The quadrature error is clk90 - clk - 312.5 ps. The
script also gives the window width error of intg_a and intg_b, the delays clk to intg_a and clk90
to cmp_a, and the energy per bit (at 1.6 Gb/s) of each cell from its own supply.

``measure/interpolator_steps.py`` judges each single-code step from 50 ns after it to the end of
its hold. A step counts as stopped unless both clk and clk90 give a rising edge every period
there, each period within a quarter of 1.25 ns. The script also gives the whole periods lost
after any step (the longest gap between rising edges from the last edge before the step, less
one), the first clk edge after the phases start, and the phase of each new code against code 0
plus its nominal steps, in steps of 19.53 ps. A code order other than the testbench's, or a hold
shorter than the discard, fails the run.

``measure/divider.py`` counts, for each rising edge of slip, the shift of the word clock in clock
periods until the next slip. A shift other than one is a slip error. The enables are checked to
be one-hot, to move one slot a clock, and to agree with the word clock. Each word is read half a
word after its word clock edge, and each bit is compared with the decision its latch should hold.
That is the decision of the cycle before the one in which the latch closes, read from din 270 ps
after the rising clk edge that ends its cycle (895 ps for path B), where no corner's delays move
it. A decision that misses its latch leaves the previous one there and counts as an error. The
script also gives the worst set-up (from a decision's change to the closing edge) and hold (from
the closing edge to the next decision's change) of each path, and the smallest of both paths
(setup_margin_ps, hold_margin_ps). Both are taken at the latch enables inside the deserialisers
and are negative when a decision misses its latch. For each comparator it checks every decision
against the sign of its input (decision_errors), and gives the delay from the rising edge of cmp
to the change of din, the quickest after a large input and the latest after a small one. The
inputs are told apart by size, and a run whose inputs do not come in two sizes at least four times
apart fails.

Comparator delay range
----------------------

The decisions in the divider testbench come from the comparator cells, clocked through the window
generator, so their timing follows the corner through the real cells at any supply and
temperature. A decision of path A changes a quarter period after the rising edge of clk, plus the
delay of the window generator from clk90 to cmp and the delay of the comparator. Path B follows
half a period later. The large input (200 mV) gives the quick end of the range and the small
one (10 mV) the late end. Decisions of even cycles come at the quick end and those of odd cycles
at the late end, so a late decision followed by a quick one has the shortest valid time. The
small input is 10 mV and not 5 mV because at fast the comparator's threshold moves by 9 mV with its
last decision (see the open points of the receive front end note), so a 5 mV input of the other
sign would not change it.

Delays from the divider runs (schematic), from the rising edge of cmp at the window generator to
the change of din:

====================  ============  ============
Corner                Path A (ps)   Path B (ps)
====================  ============  ============
typical               187-252       187-255
slow                  243-327       244-326
fast                  147-205       148-201
slow, 0 C             235-312       236-312
fast, 105 C, 1.71 V   187-249       187-249
====================  ============  ============

With the divider clocked straight from clk, the latches closed 300 to 326 ps (typical), 389 to
427 ps (slow) and 242 to 264 ps (fast) after clk, and path B's late decisions missed them at
every corner. That was found in an earlier testbench whose decisions were bench sources at a range
of delays picked by the supply. It lost bits with up to 130 ps of set-up at the latch enable (slot
3 at typical), and with the range widened by another 100 ps it showed that the latches with their
retiming need about 130 ps of set-up at typical and 145 ps at slow. With the divider's clock behind
the copy of the window generator's gates, both paths are captured at every corner:

====================  ==========  ==========  ==========  ==========  ============
Corner                setup_a_ps  hold_a_ps   setup_b_ps  hold_b_ps   Errors
====================  ==========  ==========  ==========  ==========  ============
typical               934         226         307         851         0 of 216
slow                  934         198         330         807         0 of 216
fast                  928         245         302         876         0 of 208
slow, 0 C             947         185         319         831         0 of 216
fast, 105 C, 1.71 V   926         237         307         859         0 of 216
====================  ==========  ==========  ==========  ==========  ============

Path B leaves 302 ps or more of set-up at its latches, about 160 ps beyond what slot 3 needs, and
path A holds for 185 ps or more. Every decision of both comparators was right at every corner.

Results
-------

The interpolator figures are from ``signoff sim signoff/agocoil.toml interpolator
interpolator_steps --corner slow`` (and typical, fast) on the schematics with the rule's wire
loads, as of commit 1c9834a, and the testbench holds above. Energy is per bit at 1.6 Gb/s, from
each cell's own supply. CPU is the analysis time that ngspice reports, on 8 cores loaded with 12
to 14 simulations.

================================  ========  ========  ========  ==========================
Figure                            Typical   Slow      Fast      Budget
================================  ========  ========  ========  ==========================
step_ps                           19.529    19.533    19.535    19 to 20
dnl_lsb                           0.065     0.082     0.123     0.5
inl_lsb                           0.070     0.086     0.168     1
quadrature_error_ps               1.22      1.70      1.08      20
duty_error_pct                    0.81      0.81      0.11      2
monotonic                         1         1         1         1
interpolator_delay_ps             756       953       591
window_error_ps                   8.3       13.5      5.0
window_delay_ps                   416       552       329
compare_delay_ps                  416       553       330
interpolator CPU (min)            5.8       5.8       5.7       12
interpolator_pj_per_bit           4.53      3.93      5.18
window_pj_per_bit                 1.05      0.95      1.18
divider_pj_per_bit                0.50      0.46      0.56
================================  ========  ========  ========  ==========================

interpolator_delay_ps is q0 to clk at code 0, window_delay_ps clk to intg_a and compare_delay_ps
clk90 to cmp_a, all rising. The step of the line is within 0.01 ps of the period over 64 at the
three corners. The INL is a bow that repeats in every octant within 0.01 LSB. At typical it
stays within 0.03 LSB but for the last code of an octant (-0.06 LSB). At slow the middle of an
octant lies below the line (-0.08 LSB) and its ends above it (+0.05 LSB), and at fast the other
way round (+0.12 and -0.16 LSB).

The single-code steps of the step testbench, same runs:

================================  ========  ========  ========  ==============  ==========
Figure                            Typical   Slow      Fast      Slow, 0 C       Row
================================  ========  ========  ========  ==============  ==========
stopped_steps                     0         0         0         0               0
periods_lost                      1         1         0         1
first_edge_ns                     2.00      2.19      1.84      2.19
step_phase_error_lsb              0.008     0.063     0.091     0.100           at most 1
interpolator_steps CPU (min)      5.4       5.2       5.8
================================  ========  ========  ========  ==============  ==========

The interpolator takes 4.53 pJ/bit at typical in this testbench, against 1.48 pJ/bit before the
cells took the wire loads, and the four clocking cells together take about 6.1 pJ/bit against
4.0 in the energy budget. The code lines take part of it, because the testbench changes the code
every few nanoseconds (0.28 pJ/bit in the runs of commit 91c9c19). The second latch of the sense
stages adds 0.04 pJ/bit to the 4.49 pJ/bit of those runs. Most of the rest is the four cores, whose units, buses, selects and routes grew two
and a half to three times for the wire loads.

The divider figures are from runs of the divider testbench at commit 1f58621, before the cells
took the wire loads, and were not run again here.

================================  ========  ========  ========  ==========================
Figure                            Typical   Slow      Fast      Budget
================================  ========  ========  ========  ==========================
slip_errors                       0         0         0         0
slips                             7         7         7         at least 7
enable_errors                     0         0         0         0
deserialiser_errors               0         0         0         0
deserialiser_bits                 216       216       208       at least 200
decision_errors                   0         0         0
setup_margin_ps                   307       330       302
hold_margin_ps                    226       198       245
divider CPU (min)                 4.6       4.1       3.8       4
deserialisers_pj_per_bit (2)      0.096     0.090     0.105
================================  ========  ========  ========  ==========================

Crossed corners
---------------

The interpolator testbench ran once more, outside CI, on the cells of commit 1c9834a at the two
crossings where temperature works against the process: slow transistors at 0 C and 1.71 V
(``--corner slow --at temp=0``) and fast transistors at 105 C and 1.71 V (``--corner fast --at
temp=105 --at vdd=1.71``), each with its corner's resistors and capacitors. The divider figures
at the same crossings are from commit 1f58621, before the wire loads, and were not run again.
The divider captured every bit at both, with every decision right and the set-up and hold of the
comparator delay range table above.

================================  ===========  ====================
Figure                            slow, 0 C    fast, 105 C, 1.71 V
================================  ===========  ====================
step_ps                           19.529       19.527
dnl_lsb                           0.12         0.09
inl_lsb                           0.16         0.07
quadrature_error_ps               1.73         1.28
duty_error_pct                    3.41         0.22
monotonic                         1            1
interpolator_delay_ps             953          753
window_error_ps                   21.3         7.5
compare_delay_ps                  528          403
interpolator CPU (min)            2.2          2.3
slip_errors, enable_errors        0, 0         0, 0
deserialiser_errors               0 of 216     0 of 216
decision_errors                   0            0
setup_margin_ps                   319          307
hold_margin_ps                    185          237
divider CPU (min)                 3.6          3.8
================================  ===========  ====================

At slow and 0 C the duty error is 3.41 %, against the 2 % that the duty row holds at the three
corners. The mixing nodes arrive at the sense stage with 0 to 1.1 V there, its weak latch leaves
slow edges at the drive inverters, and the second latch takes back only part of the error. A
first latch a quarter stronger halved the error at code 0 in a scratch deck, but stopped the
clock at 1.60 V, where the chosen sizes still run (design notes).

The step testbench ran at the twelve crossings of tt, ss and ff with 1.71 and 1.89 V and 0 and
105 C (``--corner typical,slow,fast --at vdd=1.71,1.89 --at temp=0,105``, commit 1c9834a), each
with its corner's resistors and capacitors. No step stopped a clock at any of them, at most one
period was lost after a step, the first clk edge came 1.84 to 2.19 ns after the phases started,
and each new code lay within 0.10 LSB of code 0 plus its nominal steps.

=========  ======  =====  =============  ============  =============  ==============
Process    vdd     Temp   stopped_steps  periods_lost  first_edge_ns  phase error
=========  ======  =====  =============  ============  =============  ==============
tt         1.71 V  0 C    0              1             2.08           0.039 LSB
tt         1.89 V  0 C    0              0             1.93           0.061 LSB
tt         1.71 V  105 C  0              1             2.09           0.030 LSB
tt         1.89 V  105 C  0              1             1.98           0.016 LSB
ss         1.71 V  0 C    0              1             2.19           0.100 LSB
ss         1.89 V  0 C    0              1             2.02           0.011 LSB
ss         1.71 V  105 C  0              1             2.19           0.063 LSB
ss         1.89 V  105 C  0              1             2.06           0.022 LSB
ff         1.71 V  0 C    0              1             1.96           0.013 LSB
ff         1.89 V  0 C    0              0             1.84           0.091 LSB
ff         1.71 V  105 C  0              1             2.00           0.016 LSB
ff         1.89 V  105 C  0              0             1.90           0.063 LSB
=========  ======  =====  =============  ============  =============  ==============

Open points
-----------

- The interpolator testbench cannot hold a code much shorter than it does. With the holds of
  3.25, 3.6 and 4 ns that served before the wire loads, code 16 read 5.2 ps early at slow, which
  gave a DNL of 0.518 LSB and a quadrature error of 7.0 ps from settling alone. With bypass the
  testbench takes 5.4 to 5.8 CPU minutes a corner.
- The interpolator takes 3.9 to 5.2 pJ/bit in its testbench, which alone passes the 4.0 pJ/bit
  that the energy budget gives the four clocking cells.
- The duty error at slow transistors, 0 C and 1.71 V is 3.41 % (see Crossed corners). No row holds
  the duty cycle at that crossing, and the windows there are 21 ps off a quarter period.
- A code write across a multiple of 16 swallows one period of clk or clk90 at typical and slow,
  which can move the divider's word alignment by one sampling cycle. The sequencer checks word
  alignment again after a re-centre. Whether every other phase write is followed by such a check
  was not looked at here.
- The divider testbench takes 3.6 to 4.6 CPU minutes a corner at a load of 8 to 10, about its
  budget of 4. Its length is set by the 200 bits that its row asks for.
- The integrator cells are not in either testbench. Each window output carries 10 fF (interpolator
  testbench) or 12 to 15 fF (divider testbench) instead, the clock input those cells present and
  route.
- The interpolator testbench measures only the integration windows and cmp_a, and the divider
  testbench uses cmp_a and cmp_b through the comparators without checking their width. In a design
  run of the window generator alone, fed by two bench clock drivers in exact quadrature, the
  integration windows were -3 to +11 ps off half a UI and the track and precharge windows -2 to
  +26 ps (largest at slow). No testbench checks the track and precharge windows yet.
- The word clock rises 473 to 480 ps after clk at typical (616 to 624 ps slow, 382 to 387 ps
  fast), 180 to 300 ps later than with the divider clocked straight from clk. The deserialiser
  outputs keep their delays after the word clock. The lane has not been run with this divider.
