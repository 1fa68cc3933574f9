Design review
=============

The plan of the slice was reviewed before any design work by reviewers who had no part in it. They
worked concrete cases through the plan by reading and arithmetic, and reported the faults that
they could show. A second reading of the plan added the cases S1 to S5. The table keeps every
finding with its fix and the test or run that covers it. "Not covered yet" means that no bench of
the project exercises the case today.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - The transmit pulse ran into the next data edge: with the transmit clock half a UI after the
       serialiser edge, the pulse ended 50 to 155 ps after the next data edge at the slow corner
       and the bridge reversed mid-pulse (a glitch of twice the pulse).
     - high
     - The pulse starts a quarter UI after the serialiser edge. A data latch in the coil driver is
       closed while the pulse is high and opens only after the pull-ups are off.
     - Driver bench: copies with data edges early, nominal and late, coil_glitch row at every corner, and the planted fault of data-gated pull-ups, which the row catches. Covered.
   * - R2
     - Pulse width and window from inverter delays grew to 0.68 to 0.75 UI at the slow corner and
       closed the sampling window.
     - high
     - Both are cut from clock phases: pulse = clk xor clk90, and the window runs between two
       interpolator outputs 16 codes apart.
     - Driver bench rows on the pulse width (306.5 to 318.5 ps) at every corner, and at slow and 0 C and fast, 105 C and 1.71 V, where they are open; interpolator bench rows on quadrature, duty and DNL at all 64 codes at every corner. The model's window (model_window row, at least 0.2 UI) is 0.295 UI at slow, 0.388 at typical and 0.443 at fast (model bench). Covered.
   * - R3
     - Ringing of the transmit winding (Q about 3.6) and of the receive input made a lobe settling
       time of 60 ps unreachable, and the near die's strobe toggled on the ring.
     - high
     - Receive terminals damped by about 100 ohm of kit resistor in the preamp, transmit winding
       damped by the driver's bias resistors and a shunt.
     - Driver bench row coil_ringing (ringing of the coil current under 10 % of its peak a quarter UI after each edge) at every corner; strobe rows at both couplings. The lobe settling time at the integrator input is 130 to 140 ps, not the 90 ps of the plan, so the window budget is not met yet (design notes, receive front end).
   * - R4
     - The strobe took the 800 MHz clock as its data, so a late data leg gave a wrong-sign pre-lobe
       and two extra toggles per pulse.
     - medium
     - The strobe is fed by a serialiser copy holding 01010101.
     - Strobe rows strobe_duty, strobe_missed_edges and strobe_delay_spread at both couplings and every corner. Covered.
   * - R5
     - The window agreement compared a model window with offset and noise against a noiseless
       transistor window.
     - medium
     - Both run under the lane's conditions for the agreement rows.
     - Covered. For the agreement rows the model runs under the lane's conditions (the
       comparators' offset at trim code 16, no noise, the same bits and codes), and the lane's
       transistor window comes from one run on the one-bit deck that steps the phase code
       through three codes around each edge the model predicts (16 bits a code). Rows
       model_swing_agreement and model_window_agreement at every corner (doc/notes/lane.rst).
   * - R6
     - Word alignment by rotation waited up to 15 UI and broke the latency budget.
     - medium
     - Alignment by bit slip in the clock divider, A/B swap and byte swap.
     - The divider's one-cycle slip is covered by the divider bench (divider_slip rows). The
       logic bench aligns every bit at all 16 shifts by slip, A/B swap and byte swap, and
       measures the latency end to end over every alignment and phase codes within 4 of the
       centre: 3 core clocks against the budget of 4.6 and the row of 6 (word_latency, logic
       bench, RTL against the model). Covered.
   * - R7
     - Trim and phase search judged stale decisions, because the loop from a code write to a
       counted decision is about 3.5 word clocks.
     - medium
     - A flush of 5 word clocks after every code write.
     - The sequencer discards 5 core clocks of decisions after every code write, and the
       model's stand-in in the logic bench delays every code by 10 ns, so the loop from a write
       to the first decision at the new code measures 3 core clocks. The trim case holds offsets
       of +0.4 and -2.2 LSB among others, and every bit ends within 0.9 LSB (logic bench).
       The lane trains against the model at its corner and runs the transistor slice on those
       codes, but the lane has no mismatch and its comparators' offset at code 16 is under half
       a trim step at every corner (0.4 to 3.1 mV), so the trained trim codes stay at 16 and
       the lane does not exercise a real trim. The convergence itself is covered by the logic
       bench's cases only.
   * - R8
     - A 5-bit search starting at 16 never tests code 0.
     - low
     - 16 decisions at the final code; flag only one-sided decisions at 0 or 31.
     - The logic bench's trim case holds bits whose right codes are 0 and 31, which pass, and
       the beyond-range case offsets of +20 and -20 LSB, which raise the trim flag within the
       step's time-out. Covered.
   * - R9
     - The whole sign-off run needed about 215 CPU minutes.
     - medium
     - One decision a step in the trim deck, one stepping run for the window, runs budgeted by
       bits.
     - One decision a search step in the trim deck, and one stepping run on the one-bit deck for the
       lane's window, are built. .ci/run prints its own time and each run's CPU beside the plan's
       budget. The last CI run on a clean clone took 29 min 19 s on 8 cores, within the aim of
       30, with 234 CPU minutes read under up to 14 runs at once, on a machine that gives about
       4.9 cores of throughput at 8 runs. Covered.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - S1
     - The retiming edge into the core clock is chosen after the phase search, but word alignment
       then slips the divider and can move the word clock onto that edge.
     - high
     - The retiming edge is chosen again after every phase-code write and every divider slip,
       before any received word is used, and frozen when alignment is complete.
     - Built. The receive stage of each bit chooses its retiming edge from a detector after every
       phase-code write and every slip and freezes it when the bit is aligned. The logic bench
       moves the word clock by three slips after alignment and checks that the new edge matches
       the word timing (two bits changed their edge).
   * - S2
     - One strobe hysteresis can't separate leading from trailing lobes at both couplings, and a
       receiver that switches between them moves its edges by half a UI while duty and edge counts
       still pass.
     - high
     - The hysteresis sits below both lobes and above the ringing at both couplings, so every
       toggle is on a trailing lobe. The strobe bench measures each edge's delay from its pulse.
     - Fixed. The hysteresis sits below both lobes at both couplings, and the strobe bench measures each edge's delay from its pulse (strobe_delay_spread row, 60 ps at most, at both couplings and every corner).
   * - S3
     - Slip had no defined pulse behaviour: read as a level, a 10 ns request slips eight cycles.
     - high
     - One slipped cycle for each rising edge of slip, synchronised and edge-detected in the
       divider, with a transistor bench that asserts slip at several phases.
     - Fixed. The divider synchronises slip and edge-detects it, and the divider bench asserts slip pulses of 5 and 10 ns at six phases and one long pulse (divider_slip and divider_slip_count rows at every corner).
   * - S4
     - Most interpolator codes were never simulated on transistors.
     - medium
     - A bench steps all 64 codes, with the wrap, at every corner, against the DNL, quadrature
       and duty budgets.
     - Fixed. The interpolator bench steps all 64 codes and the wrap at every corner, with rows on quadrature, duty, DNL, monotonicity and mean step.
   * - S5
     - The near-die drive code had no data-path run behind it.
     - medium
     - A frontend run and a short PRBS at k = 0.85 with the near-die code at every corner; only
       codes that pass are published.
     - Covered. The near die at the 2 mA code has frontend rows and a short PRBS7 through the whole
       transistor slice (lane_near, rows near_lane_bit_errors and near_lane_bits) at every
       corner, and the datasheet publishes only the 2 mA code at the near die and the 4 mA code
       at the far die, each with its runs named.

Findings of the review of the landed transmitter and clocking
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R10
     - One enable drove both the data and the strobe transmitters, so silencing the data
       transmitter for trim stopped the strobe and with it the receive clock.
     - high
     - The strobe has its own enable. Trim runs on the receive die alone, with a mute input on the
       preamp that shorts its inputs to their common mode.
     - The slice level gives the strobe transmitter its own enable (``strobe_enable``), and the
       lane drives both. The preamp's ``mute`` opens series switches between the terminals and
       the pair gates and holds the gates at their common mode, because a short across the
       terminals leaves up to 12 % of a lobe (doc/notes/receiver.rst). The trim bench runs with
       the preamp muted and the data transmitter sending. In the logic the sequencer mutes the
       preamps for trim and never lowers the strobe enable, and the model's stand-in gates every
       sampling clock by the strobe enable, so a training that lowered it would time out.
   * - R11
     - The strobe-to-window path drifts about 125 ps over 80 K against a half window of about
       110 ps, so a code trained cold fails hot.
     - high
     - The model prints the shift of the window centre; the sequencer re-centres on command.
     - The model bench prints drift_ps from the strobe, window and data paths as built at 0 and
       105 C and 1.71 and 1.89 V: 234 to 308 ps against a half window of 92 to 139 ps, mostly
       from the supply (doc/notes/drift.rst). The own row window_drift_margin is open. The
       sequencer's re-centre searches the 33 codes around the code in use, and the logic bench
       moves the model's window by 125 ps after training and checks that the re-centre follows
       it (6.4 codes) with the latency unchanged.
   * - R12
     - Nothing timed the hand-offs between the logic and the serialiser and deserialiser cells.
     - high
     - The 2:1 stages launch and capture on the edges that the cells need, and the SDC carries
       delays measured on the cells.
     - The transmit stage launches d0..d3 on the falling edge of ph0 and d4..d7 on the rising
       edge, and the receive stage captures on the far edge of the word clock. The logic bench
       checks both against the cells' windows at three sets of launch and insertion delays,
       which stand in for the flow's figures until the flow times the logic (doc/notes/logic.rst).
       The SDC does not exist yet.
   * - R13
     - Path B's decision reaches its deserialiser latch late at slow, because the comparator
       takes up to 345 ps from a small input.
     - high
     - The divider bench takes the comparator's measured delay range; the divider's clock follows
       the comparator clocks where needed.
     - The divider bench clocks two comparators with their trim DACs from the window generator,
       with large and small inputs, so the decisions reach the deserialiser latches at both ends
       of the comparator's delay range as built at every corner (147 to 327 ps). Set-up left is
       at least 302 ps and hold at least 198 ps; the same holds at slow and 0 C and at fast,
       105 C and 1.71 V (doc/notes/clocking.rst). The divider is clocked through copies of the
       window generator's gates. The lane at slow carries PRBS7 with no error.
   * - R14
     - The CPU budget left out the landed benches.
     - medium
     - CI prints each bench's time; long holds only where a phase select changes.
     - The interpolator holds each code 3.25 to 4 ns by the kind of change (shorter holds left the
       edges 1.4 to 1.8 ps from their final phase at slow) and runs with device bypass. The bench
       clocks have smooth edges, which set no breakpoints and halved the time points of a slice
       run. In the last CI run the interpolator took 4.2 to 4.7 CPU minutes a corner, the divider
       3.0 to 3.4, the lanes 26 to 35, the model 3.6 to 3.9, and the trim samples 68 in all.
       .ci/run prints each run's CPU beside the budget. The whole run took 29 min 19 s (commit
       dade797). Covered.

Findings of the review of the landed receiver, model, logic and flow
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R15
     - The SDC timed the serialiser ports against ph0 at the logic's registers, while the
       serialiser takes ph0 from the clock source, so at slow the nibbles reached the cell about
       3.4 ns after its own ph0 edge and every byte mixed two words. The hand-off was a false path.
     - high
     - Time the ports against ph0 at the port with the launch tree counted, give ph0 a short tree
       of its own, bound the hand-off by max-delay constraints.
     - Fixed in the constraints, open in timing. The SDC times d0..d7 against ph0 at the port
       with the launch tree counted, ph0 has a tree of its own with no delay buffers, the words
       cross into ph0 on its rising edge halfway through the core period, and the hand-off's word
       and detector paths are bounded at 1.25 ns each in place of false paths, with the detector
       beside each bit's receive stage. The flow bench routes the logic in CI: set-up at slow
       misses by 0.71 ns on these very paths (doc/notes/flow.rst, open item flow_setup_slack).
       The logic bench's case that launches the nibbles 3.4 ns late at slow reports the
       violation.
   * - R16
     - The re-centre could lock onto the twin window 32 codes away when the drift at slow (309 ps)
       put both runs at the ends of its scan.
     - high
     - Reject a run that touches either end of the scan, repeat until the move is small, check
       alignment again.
     - Fixed. The re-centre never takes a passing run that touches either end of its scan,
       scans again around its new code until it moves by 4 codes or less (four passes at most),
       and then checks the training word on every bit, or raises the re-centre flag and clears
       ``trained``. The logic bench moves the window by +309 ps, by -309 ps and to the shift where
       the true run and its twin tie: each case ends with the flag raised and no bit on the twin.
       The largest drift allowed between re-centres is 8 codes (156 ps, Logic notes).
   * - R17
     - The model's fault narrowed the integrating pair in the integrator's schematic, which the
       drawn block hides once signoff simulates its extraction.
     - medium
     - Plant the model's fault in a cell that stays schematic.
     - Fixed. The planted slip narrows the integrating pair in the schematic and the layout
       script alike (fingers of the least width), and the fault's make step draws the integrator
       again, so the drawing still matches and the extraction carries the slip. On a patched copy
       (signoff sim of the model bench, extracted integrator) model_ber reads -1.3 at slow against
       at most -12, and -16.3 and -58.1 at typical and fast, and no deck stops. A slip in the
       preamp could not serve, because the strobe receiver shares it (doc/notes/model.rst).
   * - R18
     - The frontend read its rows at the best of six bench-clock phases, so its slow-corner swing
       sat above the swing where the slice operates.
     - medium
     - Read at the centre of the passing range of phase codes through the real interpolator and
       window generator; the lane's swing at the trained code becomes an own row.
     - Fixed. The frontend bench scans the phase code through the interpolator and window
       generator and reads at the centre of the passing range (at slow 78.6 mV there against
       96.7 mV at the best bench phase, same schematic cells). Own row swing_transistor on the
       lane at every corner. With the drawn integrator in the slice both read below 40 mV at
       slow (open items integrated_swing and swing_transistor).
   * - R19
     - The glitch window left out the data edges of the early and nominal copies.
     - medium
     - Read the whole gap against a copy with the same pulses and no transition.
     - Fixed. The driver bench has a reference copy whose data edge waits at the closed latch,
       and the glitch is read over the whole gap against it and against gaps of the same copy
       whose bit repeats (0.51 / 0.53 / 0.41 % at typical, slow and fast, schematic). Tests place
       a glitch at the early copy's data edge and ringing with no transition.
   * - R20
     - The model's window and error rate took one trim step (5.6 to 6.7 mV) as the offset, less
       than the 12 mV that the residual-offset row allows.
     - medium
     - Take 12 mV for the window and error-rate rows.
     - Fixed. The model's window and error-rate rows take 12 mV as the offset, and the lane's
       agreement run keeps its own trimmed offset. With the drawn integrator the window at slow
       is then 0.129 UI against 0.2 (open item model_window).
   * - R21
     - The transistor window was read one code either side of each predicted edge, and an edge
       outside that range was extrapolated.
     - medium
     - Step each edge until a passing and a failing code bracket it.
     - Fixed. The lane steps every code from two below to two above the predicted window, and
       further out until a failing code brackets each edge. Own rows lane_window_edges_bracketed
       and near_lane_window_edges_bracketed (0 at every corner).
   * - R22
     - Wire loads estimated at 0.5 to 3 fF where the first drawing carried 8 to 40 fF.
     - high
     - Draw the integrator compactly, tabulate its nets against the estimates, derive a rule,
       redo every cell's estimates and rerun the rows.
     - Covered, with rows open. The integrator is drawn, extracted and simulated in both receive
       paths. Its nets carry 3 to 39 fF, and the table is in doc/notes/layout.rst, the rule
       (0.9 fF a terminal and 0.2 fF per um of li to metal2) in doc/blocks.rst. Every schematic
       cell carries loads by that rule (``benches/wire_loads.py`` with its tests), the timing
       cells were resized for them, and every bench reran in CI. What the drawing and the rule
       cost at slow (swing, precharge margin, trim, model window) stands in signoff/pending with
       its figures and 36 recorded attempts.
   * - R23
     - The model is linear, so at the near die with the 12 mA code it predicted 568 mV where the
       transistors gave 351 mV.
     - medium
     - Take the front end's compression from a block deck; an agreement figure for every
       published code and coupling.
     - Fixed for the published codes. The model compresses the swing as tanh(u x)/u, with the
       knee u fitted from two pulse decks at the corner; at the 2 and 4 mA codes no knee is found.
       The near die's 2 mA code has its own lane bench (lane_near) with agreement rows at every
       corner, beside the far die's 4 mA code. The 6 and 12 mA codes are not run through the
       slice and are not published.
   * - R24
     - At ss, 1.71 V and 0 C the sampling clocks stopped after a code step.
     - high
     - Weaker first latch, second latch on the drive inverters.
     - Step testbench, rows at every corner and at slow, 0 C. Fixed.

The same round found that the driver and frontend benches counted errors against the serialiser's
output. Both now compare with the words applied to d0..d7. The interpolator has an INL row
beside its step row (at most 1 LSB against the least-squares line, every corner), and the logic
tests fail where Icarus or cocotb is missing.
