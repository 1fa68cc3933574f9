Crossed corners
===============

The locked corners move process, supply and temperature together. Slow is ss at 1.71 V and
105 C with resistors and capacitors high, fast is ff at 1.89 V and 0 C with both low, and typical
is tt at 1.8 V and 25 C. The specified ranges (1.71 to 1.89 V, 0 to 105 C) also allow corners
where temperature works against the transistors, and corners where the passives do. We ran the
shortest bench of each block once at four of these crossings, outside CI, on the schematics with
estimated junction and wire loads.

===================  =======  ======  =====  ===========  =============
Crossing             Process  vdd     Temp   res and cap  Configuration
===================  =======  ======  =====  ===========  =============
slow_cold            ss       1.71 V  0 C    high         crossed_a
fast_hot_low         ff       1.71 V  105 C  low          crossed_b
slow_passives_low    ss       1.71 V  105 C  low          crossed_c
fast_passives_high   ff       1.89 V  0 C    high         crossed_d
===================  =======  ======  =====  ===========  =============

Runs
----

``build/scratch/crossed.toml`` holds the rows of ``signoff/agocoil.limits.toml`` with these four
corners in place of its three, followed by the benches, rows and goals of ``signoff/agocoil.toml``,
and it passes ``signoff validate``. The typical corner stays in it, because the rows held to typical
name it, but it was not run. Each crossing ran from its own copy of the file (last column above),
for example ``signoff sim build/scratch/crossed_a.toml driver --corner slow_cold``, so the waveforms
of that run are in ``build/signoff/crossed_a.sim.driver/spec/driver/slow_cold/``. The strobe bench
ran at k = 0.3 and 0.85, and the frontend bench at the far die with the 4 mA code and at the near
die with the 2 mA code, as their rows set them. The lane bench was not run.

Results
-------

These runs used the cells of commit 47a55f0, and the runs after the mute below those of 2ae320f,
so they predate the resizing of the interpolator, the serialiser, the pulse generator and the coil
driver for the wire-load rule and have not been repeated since. Schematic figures from the runs
above. A figure marked * misses its row or goal. Where a cell
holds two figures, the first is k = 0.3 (strobe) or the far die (frontend) and the second
k = 0.85 or the near die.

============  =======================  ==============  =============  ============  =================  ==================
Bench         Figure                   Limit           slow_cold      fast_hot_low  slow_passives_low  fast_passives_high
============  =======================  ==============  =============  ============  =================  ==================
driver        glitch_pct               at most 10      2.52           1.71          95.8 *             1.43
\             ring_pct                 at most 10      3.75           2.09          100.2 *            1.87
\             bit_errors               0               0 of 45        0 of 44       0 of 45            0 of 44
\             pulse_min_ps             at least 306.5  285.4 *        332.0         314.5              314.9
\             pulse_max_ps             at most 318.5   291.3          333.2 *       315.5              315.5
\             spacing_error_ps         at most 5       3.43           4.82          0.59               0.90
\             skew_ps                  at most 10      7.24           8.57          3.94               3.90
\             peak_ma                                  1.53           1.88          1.60               2.45
\             width_ps                                 264            316           606                309
strobe        duty_pct                 40 to 60        52.4 / 52.0    50.3 / 50.4   51.1 / 50.7        50.7 / 50.8
\             missed_edges             0               0 / 0          0 / 0         0 / 0              0 / 0
\             delay_spread_ps          at most 60      33.0 / 27.9    8.0 / 9.9     14.6 / 9.8         9.6 / 10.8
\             delay_ps                                 610 / 582      586 / 559     629 / 588          555 / 545
\             lobe_mv                                  100 / 237      81 / 198      84 / 205           167 / 382
frontend      integrated_mv            at least 40     38.6 * / 82.1  55.7 / 76.7   51.4 / 70.4        70.2 / 132.8
\             precharge_margin_ps      at least 150    216 / 213      207 / 207     185 / 180          230 / 230
\             latency_ui               at most 3       1.48 / 1.56    1.33 / 1.32   1.63 / 1.63        1.04 / 1.23
\             bit_errors               0               0 / 0          0 / 0         0 / 0              0 / 0
\             rxphase_ps                               260 / 320      200 / 200     320 / 320          80 / 200
divider       slip_errors              0               0              0             0                  0
\             slips                    at least 7      7              7             7                  7
\             enable_errors            0               0              0             0                  0
\             deserialiser_errors      0               6 *            30 *          0                  0
\             deserialiser_bits        at least 200    288            288           288                296
\             setup_b_ps                               199            43            222                244
\             hold_a_ps                                202            376           186                259
interpolator  quadrature_error_ps      at most 20      0.39           0.11          0.36               0.20
\             duty_error_pct           at most 2       0.42           0.12          0.41               0.05
\             dnl_lsb                  at most 0.5     0.39           0.12          0.09               0.29
\             monotonic                1               1              1             1                  1
\             step_ps                  19 to 20        19.53          19.53         19.53              19.53
\             compare_delay_ps                         365            284           386                230
bias          bias_start_fast_ramp_ns  at most 100     234 *          36            37                 42
\             bias_start_slow_ramp_us  at most 11      9.53           8.12          8.82               9.15
\             nbias_ua_per_um                          0.66           13.06         15.36              7.39
============  =======================  ==============  =============  ============  =================  ==================

The interpolator line of this table does not describe the current cells. They were run again
at every crossing of tt, ss and ff with 1.71 and 1.89 V and 0 and 105 C (see Interpolator on the
current cells below).

Five things failed. Two are faults of the design (bias start-up and pulse width), and three are
faults of a bench or its post script (driver glitch, divider capture and frontend swing).

Since these runs:

- The bias start-up nfet pulls the pfet gates to vss instead of tying them to ``gate_n``. Plain
  ngspice runs of the bias bench deck at ss, tt and ff, 0 to 105 C and 1.71 to 1.89 V (nine
  points) now all start, to 8.5 to 11.5 uA/um, and the started values are unchanged to every
  printed digit. The row ``bias_started`` holds it at both ends of supply and temperature.
- The frontend search scores each candidate at the rise of the comparator clocks, where the
  figure reads the swing.
- The glitch script searches each current pulse's fall over 1.25 UI.
- The driver and bias goals are rows now, because signoff judges goals only on row figures. The
  pulse width rows at both crossings stand in the project's configuration and in the open items. The divider
  bench still picks its delays by the supply, which is an open item.

The tables below are from the runs before these changes.

Bias start-up at 1.71 V and 0 C
-------------------------------

At slow_cold the reference never starts. After the 10 ns ramp ``nbias`` settles at 0.66 V with
0.66 uA/um in the diode, against 7.4 to 15.4 uA/um at the other crossings. The bias bench writes
no waveforms, so a copy of its run deck that writes the bias nodes was run (plain ngspice with the
run's own models and ``.spiceinit``). After either ramp ``gate_n`` sits at 0.627 V, ``gate_p`` at
0.625 V and ``sense`` at 1.66 V. The start-up nfet (XS3) is held on by ``sense`` and ties
``gate_p`` to ``gate_n``, so the mirror pfets and the nfets of the core become diodes in series
across the supply. That stack settles at 0.63 V, which is too low a gate voltage for XS2 to pull
``sense`` down against XS1, so the start-up never lets go. The DC operating point at full supply
finds the started state (8.5 uA/um, ``gate_p`` at 0.36 V, ``sense`` at 0.04 V). The frontend and
strobe benches, which hold the bias cell, start from that operating point, so neither shows the
fault.

The stuck state is not confined to slow_cold. Runs of the bias bench with ``--at`` (schematic):

=============================================================  ========================
Run                                                            nbias_ua_per_um
=============================================================  ========================
typical, slow and fast at 1.71 V and 0 C                       0.84, 0.66 and 1.10
typical at 1.71 V and 25 C                                     1.40
typical at 1.74 V and 25 C                                     9.90
slow at 1.71 V and 25 C, 50 C                                  1.08, 9.41
every process at 1.89 V, and every process at 105 C            8.87 to 13.69
=============================================================  ========================

The first and last rows come from the proposed row below, run as
``signoff sim build/scratch/crossed_rows/agocoil_rows.toml bias``. The others are
``signoff sim signoff/agocoil.toml bias --corner typical --at vdd=1.71,1.74`` and ``--corner slow
--at temp=0,25,50``, with ``--out`` under ``build/scratch/crossed_ref/``. A temperature sweep of
the scratch deck at ss, 1.71 V and resistors high puts the start between 44 and 48 C. The
stack at 0.62 V with ``sense`` high is the same at tt and ff.

The bench shares part of the blame. Both start times are measured to 90 % of the run's own final
level, so a reference that never starts still meets the slow-ramp goal (9.53 us at slow_cold),
and ``nbias_ua_per_um``, the one figure that shows the fault, is judged by no row. The proposed
``bias_started`` row closes that.

Pulse width at slow_cold and fast_hot_low
-----------------------------------------

The pulse at the generator output is 285 to 291 ps wide at slow_cold and 332 to 333 ps at
fast_hot_low, against 309 to 316 ps at the locked corners and the limits of 306.5 to 318.5 ps.
A scratch deck of the pulse generator alone (bench clocks, 12.5 fF on each output) gives the same
widths within 5 ps and the delay of each stage. The width is half a UI plus the end path
(``clk90`` to the fall of ``pulse``) minus the start path (``clk`` to its rise). Delays in ps:

============  =====  ==========  ========  =====================  =========================
Corner        Width  Start path  End path  xor, end minus start   Buffers, end minus start
============  =====  ==========  ========  =====================  =========================
typical       311.8  359         359       +28                    -33
slow          317.5  482         487       +56                    -57
fast          316.8  278         283       +22                    -19
slow_cold     290.2  471         449       +23                    -53
fast_hot_low  334.1  335         356       +45                    -22
============  =====  ==========  ========  =====================  =========================

The xor starts a pulse through two pfets in series and ends it through two nfets in series. Its
excess width follows temperature (23 and 22 ps cold, 56 and 45 ps hot). The first output buffer,
whose nfet is minimum width on purpose, takes the excess back, and its share follows the process
(53 and 57 ps with ss, 19 and 22 ps with ff). At the locked corners the two cancel. At the
crossings they don't, and together they take 30 ps off the width at slow_cold and add 23 ps at
fast_hot_low. At slow_cold the coil current is 264 ps wide at half height (296 ps at slow).
Spacing and skew also sit nearer their goals at these two crossings (3.4 and 4.8 ps against 5,
7.2 and 8.6 ps against 10) than at the locked corners (1 ps or less, and 3.9 to 4.6 ps).

Driver glitch at slow_passives_low
----------------------------------

The driver is sound here, and the post script fails. ``measure/glitch.py`` looks for the half-height
fall of each current pulse within one UI of the rise of the generator pulse that starts it. That
fall comes 621.4 to 622.6 ps after the rise at the locked slow corner (a reference run, ``signoff
sim signoff/agocoil.toml driver --corner slow --out build/scratch/crossed_ref/driver_slow``) and
625.5 to 626.2 ps at slow_passives_low. Both current edges come about 4 ps later there. That fits
the shunt across the winding, which is 171 ohm with resistors high and 128 ohm with them low, so the
L/R of the winding grows from 22 to 29 ps. No fall is found inside the window, the fallback timing
misplaces every pulse, and the quiet windows land on the current. A scratch copy of the script that
searches the fall up to 1.25 UI reads 2.25 % glitch, 3.95 % ringing and 296 ps width at
slow_passives_low, against 2.25 %, 4.44 % and 296 ps at slow, and leaves slow_cold unchanged. The
locked slow corner has 3 ps of margin in the same window. The fix is to search the fall up to the
next pulse plus the driver delay (1.25 UI covers every run here), or to take the windows from the
current's own edges.

Divider capture at slow_cold and fast_hot_low
---------------------------------------------

These failures are the bench's. ``benches/divider.sp`` places each decision at the window generator
and comparator delays of a locked corner, which it picks by the supply. Below 1.75 V it takes the
slow corner's 387 ps from ``clk90`` to ``cmp`` and 215 to 395 ps of comparator delay. Both crossings
sit at 1.71 V and get the slow delays, while the divider's clock follows the copies of the window
generator's gates at the real corner.

- At fast_hot_low the window generator takes 284 ps (interpolator run) and the comparator
  toggles 205 to 225 ps after ``cmp`` (frontend run), against a median of 291 ps in the frontend
  run at slow whose figures are in the receiver note. The bench's decisions come about 170 ps
  late, and path B misses its latches (30 bits, 43 ps of set-up).
- At slow_cold the window generator takes 365 ps and the comparator a median of 275 ps, so the
  bench is about 40 ps late. All six lost bits are slot 3 of path B, decisions falling from 1 to
  0 with 199 to 202 ps of set-up, while rising decisions with the same set-up were kept.

Scratch runs of the divider deck with each crossing's own delays, and the nearest locked corner's
comparator range moved by the difference in median comparator delay (365 ps and 199 to 379 ps at
slow_cold, 284 ps and 201 to 326 ps at fast_hot_low), capture every bit. Path B then has 237 ps
of set-up at slow_cold and 215 ps at fast_hot_low. The fix is to let the decision times follow
the corner as the divider's clock does, with ``cmp`` from a copy of the window generator in the
bench and the comparator range looked up by process and temperature rather than by supply.

Slot 3 of path B needs between 202 and 237 ps of set-up at slow_cold, against about 145 ps at
slow, so the margin there is thinner than at any locked corner.

Frontend swing at slow_cold
---------------------------

The far die at slow_cold reads 38.6 mV against the 40 mV row, and the bench's phase search is
the cause. It scores each candidate 150 ps after the comparator clock of the second window, while
the post script reads the swing at the clock itself. At slow_cold the 260 ps candidate scored
58.4 mV and the 320 ps candidate 57.9 mV, so 260 ps was kept. At the comparator clock the hold
caps held 41 to 46 mV at 260 ps and 60 to 62 mV at 320 ps. With the window that early they are
still rising when the comparator fires, since they lag the integrating nodes by 44 ps in
mid-window against 23 ps at slow. Scratch runs of the deck with the search fixed to one delay
gave 52.0 mV at 290 ps and 59.7 mV at 320 ps, with no bit error and 213 to 216 ps of precharge
margin. The fix is to score at the rise of ``cmp``. The swing at the receive terminals and the
preamp output is within 4 % of slow's (21.7 against 22.6 mV, 72 against 74 mV).

Margins that shrank
-------------------

- Strobe delay spread is 33 ps at slow_cold (60 allowed, 8 to 15 ps elsewhere). It is the
  difference between the receiver's rising and falling output edges (594 and 627 ps after the
  pulse at k = 0.3).
- At fast_passives_high the far-die search keeps its first candidate, 80 ps, with scores of 92,
  91 and 89 mV at 80, 140 and 200 ps, so the best delay may lie below the list.
- The bias current follows 1/R, from 7.4 uA/um with resistors high at fast_passives_high to
  15.4 uA/um with resistors low at slow_passives_low.

Rows to keep
------------

These rows belong in ``signoff/agocoil.toml`` with the other own rows. The file with them added
(``build/scratch/crossed_rows/agocoil_rows.toml``) passes ``signoff validate``. The first three
miss today, so each needs an open item until its cell is reworked. The fourth needs the divider
bench fix first, since with the bench as it stands it misses for the bench's reason.

.. code-block:: toml

   # CROSSED CORNERS
   # Bias start-up at both ends of the supply and junction ranges
   [[spec]]
   name = "bias_started"
   figure = "bias.nbias_ua_per_um"
   min = 5
   unit = "uA/um"
   cell = "bias"
   at = {vdd = [1.71, 1.89], temp = [0, 105]}
   about = "current density of the nbias diode at the end of the 10 us supply ramp"

   # Transmit pulse width where temperature works against the process
   [[spec]]
   name = "pulse_width_slow_cold"
   figure = "driver.pulse_min_ps"
   min = 306.5
   unit = "ps"
   cell = "pulse_generator"
   corners = ["slow"]
   reason = "the pulse runs short with slow transistors at 0 C, and the goals hold the width at the corners themselves"
   at = {temp = 0}
   about = "shortest pulse at the generator output, slow transistors at 0 C"

   [[spec]]
   name = "pulse_width_fast_hot"
   figure = "driver.pulse_max_ps"
   max = 318.5
   unit = "ps"
   cell = "pulse_generator"
   corners = ["fast"]
   reason = "the pulse runs long with fast transistors at 105 C and 1.71 V, and the goals hold the width at the corners themselves"
   at = {temp = 105, vdd = 1.71}
   about = "longest pulse at the generator output, fast transistors at 105 C and 1.71 V"

   # Deserialiser capture with slow transistors at 0 C, after the divider bench fix
   [[spec]]
   name = "deserialiser_capture_slow_cold"
   figure = "divider.deserialiser_errors"
   max = 0
   unit = "bits"
   corners = ["slow"]
   reason = "slot 3 of path B needs more set-up with slow transistors at 0 C than at the slow corner itself"
   at = {temp = 0}
   about = "known patterns on both paths into the right word bits, slow transistors at 0 C"

The slow corner with ``at = {temp = 0}`` is exactly slow_cold, and the fast corner with
``at = {temp = 105, vdd = 1.71}`` exactly fast_hot_low (the bias run at slow and 0 C matched the
slow_cold run to the last digit). ``bias_started`` costs twelve bias runs of about 10 s, and the
pulse rows one driver run each. The limit of 5 uA/um lies between the stuck state (0.66 to
2.0 uA/um) and the started one (7.4 uA/um and up). The passives crossings can't be reached by
``at``, because resistors and capacitors are keys of a corner, and the one failure found there is
the post script's.

Interpolator on the current cells
---------------------------------

The interpolator and its step testbench ran on the cells of commit 1c9834a, schematic, outside CI
(receive clocking note, Crossed corners). At slow_cold every interpolator row holds but the duty
cycle: DNL 0.12 LSB, INL 0.16 LSB, quadrature error 1.73 ps, step 19.529 ps and a duty error of
3.41 % against 2 %. At fast_hot_low every row holds (duty error 0.22 %). In the step testbench no
single-code step stops a clock at any of the twelve crossings of tt, ss and ff with 1.71 and
1.89 V and 0 and 105 C, and at most one period is lost after a step. The rows
``interpolator_steps_running`` (every corner) and ``interpolator_steps_running_slow_cold`` hold
the step testbench in CI.

What was not run
----------------

- The lane bench, and every crossing other than these four (tt away from 1.8 V and 25 C, sf and
  fs, ss at 1.89 V, ff at 0 C and 1.71 V), except for the bias runs above.
- No mismatch and no noise.
- The bench and post-script fixes were tried only as scratch copies (the divider delays, the
  fixed frontend phase and the wider glitch window). No cell, bench, post script or signoff file
  was changed.

Run times
---------

CPU time of each ``signoff sim`` run, with up to four simulations at once on eight cores that
other work shared.

============  ====  ================================  ======================
Bench         Runs  CPU time per run                  Wall time per run
============  ====  ================================  ======================
interpolator  4     7.3 to 8.9 min                    7.3 to 9.0 min
frontend      4     10.7 to 11.9 min (two settings)   5.4 to 6.0 min (-j 2)
driver        4     3.2 to 3.5 min                    3.2 to 3.6 min
divider       4     2.4 to 3.0 min                    2.4 to 3.1 min
strobe        4     2.0 to 2.8 min (two couplings)    1.1 to 1.5 min (-j 2)
bias          4     10 s                              12 s
============  ====  ================================  ======================

The 24 runs took 111 CPU minutes and about 36 minutes of wall time. The reference and scratch runs
named above took about 26 CPU minutes more.

Runs after the preamp mute and the driver's new resistors
---------------------------------------------------------

The preamp gained its mute switches and the coil driver its 4 kohm bias resistors and 220 ohm
shunt after the runs above, so the benches of those blocks ran again at the crossings, from
copies of the configuration whose limits file adds the four crossings to the locked corners
(``signoff sim``, schematic). The divider bench ran again at slow_cold and fast_hot_low after its
own changes and captured every bit there (doc/notes/clocking.rst). The interpolator on the current
cells is described below.

============  =======================  ==============  ==============  ==============  =================  ==================
Bench         Figure                   Limit           slow_cold       fast_hot_low    slow_passives_low  fast_passives_high
============  =======================  ==============  ==============  ==============  =================  ==================
driver        glitch_pct               at most 10                                      2.60               1.58
\             ring_pct                 at most 10                                      5.30               2.08
\             bit_errors               0                                               0 of 45            0 of 44
\             pulse_min_ps             at least 306.5  285.5 *         332.1           314.7              315.0
\             pulse_max_ps             at most 318.5   291.3           333.4 *         315.8              315.6
frontend      integrated_mv            at least 40     59.2 / 82.8     56.8 / 79.8                        
\             precharge_margin_ps      at least 150    213 / 213       210 / 210
\             latency_ui               at most 3       1.67 / 1.66     1.42 / 1.41
\             bit_errors               0               0 / 0           0 / 0
strobe        duty_pct                 40 to 60                        50.4 / 50.4
\             missed_edges             0                               0 / 0
\             delay_spread_ps          at most 60                      9.8 / 9.5
============  =======================  ==============  ==============  ==============  =================  ==================

The pulse widths in the slow_cold and fast_hot_low columns come from the ``--at`` variants of the
driver runs at the passive crossings: ss at 0 C and 1.71 V with passives low, and ff at 105 C and
1.71 V with passives high. The rows pulse_width_slow_cold and pulse_width_fast_hot run the same
conditions with the locked corners' passives in CI.

- At slow_cold the first frontend runs read no decision at all: the mute's two-finger series
  switches diverged in transient (design notes, receive front end). With single-finger switches
  the figures above hold.
- The frontend run at fast_hot_low and the strobe run there were made with device bypass in the
  deck, which the frontend bench no longer uses; its swing can be off by about a millivolt.
