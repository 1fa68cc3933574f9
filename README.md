agocoil
=======

agocoil is a 1.6 Gb/s inductive-coupling data slice in SKY130 at 1.8 V. It carries 16 data bits
and a strobe from a logic die to DRAM dies stacked face-up above it, through pairs of coupled
on-chip coils, with no TSV and no ESD on the link. Each bit sends bi-phase modulated current
pulses from a complementary switching transmitter, whose pull-ups are gated by a pulse cut from
two clock phases, so that the coil carries current only on clock edges. The receiver integrates
the preamp output over a window of half a UI in two interleaved paths and decides with trimmed
StrongARM comparators.

```
 LOGIC DIE                                              DRAM DIE

 d0..d7 ──► serialiser ──► coil driver ══ coil pair ══► preamp ─┬─► integrator A ─► comparator A ─► deserialiser A ─► da0..da3
 ph0..ph7 ──┘   pulse generator ──┘       (k 0.3/0.85)          └─► integrator B ─► comparator B ─► deserialiser B ─► db0..db3
 clk, clk90 ────┘                                                    ▲ windows          ▲ trim DACs       ▲ en0..en3, wclk
                                              q0..q7, p0..p5 ─► phase interpolator ─► window generator    clock divider
                                                                         └──────────────────────────────────►┘

 01010101 ─► serialiser ─► pulse generator ─► coil driver (6 mA) ══ coil pair ══► preamp ─► strobe receiver ─► strobe (800 MHz)
```

One data bit and the strobe are transistor-level ngspice schematics (cells/, one leaf cell a
file, levels in cells/levels/); the channel is our own coupled RLC model (channel/coil_pair.spice).

Results
-------

Figures of the CI run on a clean clone of commit 4b658a6 (`signoff run`), notes below the tables.

| Row of the specification | Limit | Typical | Slow | Fast | Bench | Basis |
|---|---|---|---|---|---|---|
| PRBS7 errors through the coil pair, whole slice on transistors | 0 | 0 of 134 bits | 0 of 140 bits | 0 of 134 bits | lane | schematic, integrator extracted |
| Energy, clock buffers and a sixteenth of the strobe path | at most 20 pJ/bit (stretch 10) | 19.06 | (17.29) | (21.61) | lane | schematic, integrator extracted |
| Coil current at a data transition away from a clock edge | under 10 % of the peak | 0.87 % | 3.95 % | 0.72 % | driver | schematic |
| Integrated differential at the comparator input | at least 40 mV | 51.3 | 21.7 (open) | 82.3 | frontend | schematic, integrator extracted |
| Precharge done before the next window | at least 150 ps | 178 | 64 (open) | 253 | frontend | schematic, integrator extracted |
| Last serialiser edge to latched comparator output | at most 3 UI | 1.63 | 1.98 | 1.42 | frontend | schematic, integrator extracted |
| Strobe duty cycle, k = 0.3 and 0.85 | 40 to 60 % | 52.1 to 52.4 | 51.9 to 52.0 | 51.4 to 51.6 | strobe | schematic |
| Strobe edges missed or doubled, k = 0.3 and 0.85 | 0 | 0 | 0 | 0 | strobe | schematic |
| Residual comparator offset after trim, 30 mismatch samples | at most 12 mV | 8.32 worst of 22; 8 samples rejected (open) | | | trim | schematic, integrator extracted |
| Sampling window in the model, 12 mV offset | at least 0.2 UI (stretch 0.4) | 0.279 | 0.143 (open) | 0.349 | model | model (block decks: schematic, integrator extracted) |
| Error rate estimate in the model, 1 ps rms jitter | at most 1e-12 | 1e-99 (floor) | 1e-31.3 | 1e-99 | model | model (block decks: schematic, integrator extracted) |
| Model against transistors, integrated swing | within 20 % | 8.6 % | 5.6 % | 0.2 % | lane | schematic, integrator extracted |
| Model against transistors, window width | within 20 % | 1.3 % | 8.0 % | 3.3 % | lane | schematic, integrator extracted |
| Word-to-word latency, worst over alignments and phases | at most 6 word clocks | 3 (no corner) | | | logic | RTL in Icarus |
| Logic bench around the model, with calibrations that can't succeed | 0 failures | 0 of 19 cases (no corner) | | | logic | RTL in Icarus |
| Outputs unknown after reset in Icarus | 0 | 0 (no corner) | | | logic | RTL in Icarus |
| Flow: worst set-up and hold slack at slow and fast, routing | at least 0 ns, 0 violations | worst set-up -0.171 ns (slow, open), +0.940 ns (fast), worst hold +0.057 ns, 0 violations; 16,963 cells on a core of 373,318 um2 (no corner) | | | flow | routed layout |

| Own row | Limit | Typical | Slow | Fast | Bench | Basis |
|---|---|---|---|---|---|---|
| Drawn integrator alone: precharge margin, integrated swing (extracted) | 150 ps, 40 mV | 189 ps, 52.6 mV | 62 ps, 27.5 mV (open) | 257 ps, 71.4 mV | integrator | extracted (signoff/integrator.toml) |
| Swing of the whole slice at the trained phase code | at least 40 mV | 55.2 | 37.8 (open) | 79.5 | lane | schematic, integrator extracted |
| Lane window edges not bracketed by a passing and a failing code | 0 | 0 | 0 | 0 | lane | schematic, integrator extracted |
| Near die at the 2 mA code, whole slice: errors in bits, swing | 0, 40 mV | 0 of 42 bits, 75.5 mV | 0 of 46 bits, 46.6 mV | 0 of 43 bits, 108.1 mV | lane_near | schematic, integrator extracted |
| Near die at the 2 mA code, model against transistors: swing, window | within 20 % | 3.3 %, 1.2 % | 2.2 %, 7.9 % | 4.7 %, 2.6 % | lane_near | schematic, integrator extracted |
| Near die at the 2 mA code, frontend: errors, swing, precharge, latency | 0, 40 mV, 150 ps, 3 UI | 0, 70.7 mV, 174 ps, 1.62 UI | 0, 32.3 mV (open), 59 ps (open), 1.96 UI | 0, 104.8 mV, 252 ps, 1.39 UI | frontend | schematic, integrator extracted |
| Peak coil current of codes 0 to 3 (nominal 1, 2, 3, 6 mA) | within 10 % | 1.02, 2.02, 3.06, 6.06 mA | 1.01, 2.02, 3.06, 5.93 mA | 1.06, 2.10, 3.19, 6.33 mA | driver | schematic |
| Window centre drift over 0 to 105 C and 1.71 to 1.89 V, inside the half window | margin at least 0 ps | -247 ps (open) | -347 ps (open) | -185 ps (open) | model | model (block decks: schematic, integrator extracted) |
| Interpolator quadrature, duty, DNL, INL, step over 64 codes | 20 ps, 2 %, 0.5 LSB, 1 LSB, 19 to 20 ps | 1.2 ps, 0.81 %, 0.07, 0.07, 19.53 ps | 1.7 ps, 0.81 %, 0.08, 0.09, 19.53 ps | 1.1 ps, 0.11 %, 0.12, 0.17, 19.54 ps | interpolator | schematic |
| Interpolator after the single-code steps 0 to 1, 7 to 8, 15 to 16 and 31 to 32: steps after which a clock stops, phase error | 0, 1 LSB | 0, 0.01 LSB | 0, 0.06 LSB; 0 at 0 C | 0, 0.09 LSB | interpolator_steps | schematic |
| Divider slips, deserialiser capture | 0 errors | 0 in 7 slips, 0 of 216 bits | 0 in 7 slips, 0 of 208 bits | 0 in 7 slips, 0 of 208 bits | divider | schematic |
| Strobe edge delay spread | at most 60 ps | 25.1 to 29.2 ps | 25.7 to 27.7 ps | 19.6 to 25.3 ps | strobe | schematic |
| Coil ringing, pulse width, spacing, skew | 10 %, 306.5 to 318.5 ps, 5 ps, 10 ps | 2.9 %, 307.0 to 307.9 ps, 1.7 ps, 7.3 ps | 5.3 %, 315.1 to 317.7 ps, 2.2 ps, 5.4 ps | 2.5 %, 314.2 to 317.1 ps, 4.4 ps, 8.3 ps | driver | schematic |
| Bias started at 1.71 and 1.89 V, 0 and 105 C | at least 5 uA/um | 8.5 uA/um worst over the supply, temperature and process corners | | | bias | schematic |

The figures come from `signoff run signoff/agocoil.toml` in that CI run, and the drawn
integrator's own rows from `signoff run signoff/integrator.toml` in the same run, on the drawing
of 031306c (doc/notes/layout.rst). Both configurations ended SIGNOFF OPEN: every planted fault
was caught, and every row not met stands in signoff/pending. The integrator with
its sampler is drawn (layout/integrator.tcl) and every bench simulates its extraction in both
receive paths; every other cell is a schematic with wire loads estimated by the rule that the
drawing gave (doc/notes/wiring.rst), so the schematic figures below stand on those estimates. Far
die (k = 0.3) at the 4 mA code unless a row says otherwise. The lane runs on the trim and phase
codes that the slice logic finds in Icarus against the model at its corner (doc/notes/lane.rst),
and the model's parameters come from block decks at the same corner (doc/notes/model.rst). Every
row not met stands in signoff/pending with its figure and reason.

The energy at typical rose from 9.64 pJ/bit (CI run of 8b26d95) to 18.58 pJ/bit when the
timing cells were resized for the wire-load rule, and to 19.02 pJ/bit with the current-source
legs of the coil driver. It is 19.06 pJ/bit with the second latch of the interpolator's sense
stages, and the interpolator alone takes 4.53 pJ/bit (interpolator bench, schematic, against
1.48 before the wire loads). The clock phases are bench sources, so their distribution is not
counted. The coil driver's legs are pfet current sources biased from the driver's own replica, so
every drive code holds within 6 % of its nominal peak at the three corners
(doc/notes/transmitter.rst).

The drawn integrator is clean in DRC, matches its schematic in LVS (cells/integrator.spice),
covers 2316 um2 and carries 430 fF of extracted wiring (doc/notes/layout.rst,
doc/plots/integrator_layout.png). At slow it misses its own rows and costs the slice the swing,
the precharge margin and the trim: its release lifts the integrating nodes and hold caps for
about 150 ps, and the comparator's reset ends on top of it. Forty-eight drawings, sizings and
comparator, clock and release changes are recorded in doc/notes/layout.rst, and the rows stand in
signoff/pending with their figures. The lane still carries PRBS7 without error at every corner.

The interpolator's sampling clocks run after every single-code step at the three corners and at
slow transistors with 0 C (step testbench in the CI run above, schematic), and at the twelve
crossings of tt, ss and ff with 1.71 and 1.89 V and 0 and 105 C (the same testbench, schematic,
run once outside CI on the cells of 1c9834a, doc/notes/clocking.rst). At ss, 1.71 V and 0 C the
interpolator testbench reads a duty error of 3.41 % (schematic, the same cells, outside CI),
against the 2 % that its row holds at the three corners.

The slice logic is 14,312 standard cells after synthesis (`make logic-cells`), one PRBS
generator and one training engine for the 16 bits (doc/notes/logic.rst). The stock OpenROAD flow
routes it with no violation and meets hold at slow and fast, and set-up at fast. The serialiser
ports, the low byte's select, the hand-off and the checkers now meet set-up at slow; the register
block's read path misses by 0.17 ns (doc/notes/flow.rst). The flow took 27 minutes of wall time
on three threads in the last CI run, and an hour in the run before it.

The window centre drifts by two to three half windows between 0 and 105 C and 1.71 and 1.89 V,
so a phase trained at one end of the range must be re-centred at the other; the logic allows
8 codes (156 ps) of drift between re-centres (doc/notes/drift.rst, doc/notes/logic.rst).
ngspice transient is noiseless and the lanes compare 134 to 140 bits of PRBS7, so a zero error
count proves no low error rate. The model's error rate is an estimate under the noise and the
1 ps rms jitter that it states. The datasheet (doc/datasheet.rst) is generated from the same CI
run's report by doc/make_datasheet.py.

Commands
--------

| Command | What it does |
|---|---|
| `make lane` | the main job: the lane at typical, with the model's block decks, training by the slice logic in Icarus against the model, PRBS7 through the whole transistor slice with the strobe on the trained codes, and the model against a phase-stepping run (`CORNER=slow` or `fast` for the others) |
| `make test` | the tests: measurements, model, logic bench and its plumbing, the lane's plumbing, wire loads and the datasheet generator |
| `make logic` | the slice RTL in Icarus under cocotb, with the link model standing in for the analog slices; `make logic-cells` prints its cell count |
| `make signoff` | every bench at every corner, against the specification's rows |
| `make lane-near` | the lane at the near die (k = 0.85) and the 2 mA code (`CORNER=` as for `make lane`) |
| `make flow` | the slice logic through the stock OpenROAD flow at slow and fast |
| `make predistortion` | the sweep of the driver's bias resistors and shunt against the model's window at typical, and its plot |
| `make layout` | draws the integrator with its sampler in Magic into build/layout/; `make layout-signoff` runs its own configuration (DRC, LVS, its bench and fault) and `make layout-plot` redraws doc/plots/integrator_layout.png |

The project needs ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout, Yosys, OpenROAD with the
stock flow under `$FLOW_HOME`, Python 3.11 with the packages of requirements.txt, the SKY130 PDK
under `$PDK_ROOT` and the `signoff` command, which is the project's sign-off. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure stands in
signoff/pending with its reason. `.ci/run` installs what is missing, builds, draws the integrator,
runs the tests and `signoff run` on every configuration in signoff/, and prints the open items, the
CPU of each bench run and its own time. A run on a clean clone took 42 minutes (commit 4b658a6),
against the aim of 30 minutes on 8 cores, because the flow bench alone took 27 minutes of wall
time on three threads and starts after the transistor benches that the specification's rows
name first (open item ci-time).

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one subcircuit a file; cells/levels/ joins them into transmitter, receiver, strobe and slice |
| layout/ | the Magic script that draws the integrator with its sampler, and its plot |
| channel/ | coupled coil pair |
| benches/ | ngspice testbenches, the model's block decks, the lane and the drift decks |
| measure/ | measurements of the benches (post scripts), edge crossings, energy and plots |
| model/ | the bit-by-bit link model and its PRBS patterns |
| rtl/ | the slice logic in SystemVerilog: 2:1 stages, one shared PRBS generator and training engine, hand-off, register block and sequencer |
| tb/ | the cocotb bench of the logic, with the link model standing in for the analog slices |
| flow/ | the OpenROAD flow script of the logic, its configuration and SDC |
| signoff/ | the signoff configurations of the slice and of the drawn integrator, the specification's rows (a locked copy) and the open items |
| tests/ | pytest tests; cases/ holds inputs we wrote, faults/ the planted faults |
| doc/ | the datasheet and its generator, notes on each block, the design review, design notes and plots |
