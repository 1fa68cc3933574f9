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

Schematic with estimated junction and wire loads, far die (k = 0.3), 4 mA code, from the
`signoff run signoff/agocoil.toml` of the CI run on a clean clone of commit 8b26d95. The lane runs
on the trim and phase codes that the slice logic finds in Icarus against the model at its corner
(doc/notes/lane.rst); the model's parameters come from block decks at the same corner
(doc/notes/model.rst). The frontend takes its windows from the phase interpolator and window
generator and reads at the centre of its passing phase codes. Every row not met or not built
stands in signoff/pending with its reason.

| Row of the specification | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| PRBS7 errors through the coil pair, whole slice on transistors | 0 | 0 of 144 bits | 0 of 144 bits | 0 of 144 bits | lane |
| Energy, clock buffers and a sixteenth of the strobe path | at most 20 pJ/bit (stretch 10) | 9.64 | (8.64) | (11.13) | lane |
| Coil current at a data transition away from a clock edge | under 10 % of the peak | 0.51 % | 0.53 % | 0.41 % | driver |
| Integrated differential at the comparator input | at least 40 mV | 78.5 | 48.5 | 109.9 | frontend |
| Precharge done before the next window | at least 150 ps | 291 | 181 | 224 | frontend |
| Last serialiser edge to latched comparator output | at most 3 UI | 1.35 | 1.63 | 1.18 | frontend |
| Strobe duty cycle, k = 0.3 and 0.85 | 40 to 60 % | 50.4 to 51.1 over both couplings and all corners | | | strobe |
| Strobe edges missed or doubled, k = 0.3 and 0.85 | 0 | 0 | 0 | 0 | strobe |
| Residual comparator offset after trim, 30 mismatch samples | at most 12 mV | 8.64 worst | | | trim |
| Sampling window in the model | at least 0.2 UI (stretch 0.4) | 0.392 | 0.295 | 0.443 | model |
| Error rate estimate in the model, 1 ps rms jitter | at most 1e-12 | 1e-99 (floor) | 1e-88.8 | 1e-99 | model |
| Model against transistors, integrated swing | within 20 % | 5.1 % | 2.5 % | 3.6 % | lane |
| Model against transistors, window width | within 20 % | 12.3 % | 2.3 % | 1.4 % | lane |
| Word-to-word latency, worst over alignments and phases | at most 6 word clocks | 3 (no corner) | | | logic |
| Logic bench around the model, with calibrations that can't succeed | 0 failures | 0 of 15 cases (no corner) | | | logic |
| Outputs unknown after reset in Icarus | 0 | 0 (no corner) | | | logic |
| Flow slack at slow and fast, and routing | slack at least 0, 0 violations | set-up -1.22 ns at slow after the clock tree, not routed (not in CI) | | | flow |
| Integrated swing and precharge, extracted integrator | 40 mV, 150 ps at slow | 24.3 mV and 64 ps, extracted, on its own bench (`make layout-signoff` of the final drawing, doc/notes/layout.rst), not in the slice (open) | | | integrator |

| Own row | Limit | Worst over the corners | Bench |
|---|---|---|---|
| Window centre drift over 0 to 105 C and 1.71 to 1.89 V, inside the half window | margin at least 0 ps | -217 ps (drift 309 ps at slow), open | model |
| Interpolator, clk90 against clk plus a quarter period, 64 codes and the wrap | at most 20 ps | 0.68 ps | interpolator |
| Interpolator duty cycle error, both outputs | at most 2 % | 0.43 % | interpolator |
| Interpolator DNL with the wrap / step of the straight line | at most 0.5 LSB / 19 to 20 ps | 0.28 LSB / 19.53 to 19.54 ps | interpolator |
| Divider slips of 5 and 10 ns at six phases and a held level | one cycle each | 0 errors in 7 | divider |
| Deserialiser capture from comparators clocked by the window generator | 0 errors | 0 of 208 to 216 | divider |
| Strobe edge delay spread (toggles on the trailing lobe only) | at most 60 ps | 14.6 ps | strobe |
| Near die (k = 0.85) at the 2 mA code: errors, swing, precharge, latency | 0, 40 mV, 150 ps, 3 UI | 0, 67.9 mV, 182 ps, 1.62 UI | frontend |
| Swing of the whole slice at the trained phase code | at least 40 mV | 52.7 mV | lane |
| Coil current ringing a quarter UI after each edge | under 10 % | 5.8 % | driver |
| Transmit pulse width | 306.5 to 318.5 ps | 309.2 to 315.7 ps | driver |
| Bias started at 1.71 and 1.89 V, 0 and 105 C | at least 5 uA/um | 8.5 uA/um | bias |

The energy row holds at typical; the slow and fast figures are printed for reference. At the
crossed corners, which the locked corners do not reach, the pulse width is 285 ps at ss and 0 C
and 333 ps at ff, 105 C and 1.71 V; both stand as open rows (doc/notes/crossed_corners.rst). The
window centre drifts by two to three half windows between 0 and 105 C and 1.71 and 1.89 V, mostly
with the supply, so a phase trained at one end of the range must be re-centred at the other
(doc/notes/drift.rst). The sequencer re-centres on command, which the logic bench checks
against the model with its window moved by 125 ps.

The integrator with its sampler is drawn (layout/integrator.tcl, doc/plots/integrator_layout.png)
from a resized schematic of its own, layout/integrator.spice: clean in DRC, matched in LVS,
2180 um2 with 408 fF of extracted wiring. Extracted, its own bench misses the precharge margin
(176 / 64 / 111 ps at typical / slow / fast) and the swing at slow (24.3 mV), and in both receive
paths it cost a row of the slice whichever comparator clock timing was tried (doc/notes/layout.rst).
The slice's benches therefore still simulate the earlier integrator schematic with estimated
wire loads, which the drawing shows to be low by a factor of 3 to 10, so the frontend's swing and
precharge figures above are optimistic (open items integrator-layout and wire-load-rule).

ngspice transient is noiseless and the lane compares 144 bits of PRBS7, so a zero error count
proves no low error rate. The model's error rate is an estimate under the noise and the 1 ps rms
jitter that it states.

Commands
--------

| Command | What it does |
|---|---|
| `make lane` | the lane at typical: the model's block decks, training by the slice logic in Icarus against the model, then PRBS7 through the whole transistor slice with the strobe on the trained codes, and the model against a phase-stepping run (`CORNER=slow` or `fast` for the others) |
| `make test` | the tests of the measurements, the model code, the logic bench's plumbing and the lane's plumbing |
| `make logic` | the slice RTL in Icarus under cocotb, with the link model standing in for the analog slices |
| `make signoff` | every bench at every corner, against the specification's rows |
| `make lane-near` | the lane at the near die (k = 0.85) and the 2 mA code, outside signoff (`CORNER=` as for `make lane`) |
| `make flow` | the slice logic through the stock OpenROAD flow at slow and fast (not yet routed) |
| `make predistortion` | the sweep of the driver's bias resistors and shunt against the model's window at typical, and its plot |
| `make layout` | draws the integrator with its sampler in Magic into build/layout/; `make layout-signoff` runs its own configuration (DRC, LVS, its bench and fault) and `make layout-plot` redraws doc/plots/integrator_layout.png |

The project needs ngspice 45, Icarus Verilog 13, Magic, Python 3.11 with the packages of requirements.txt, the SKY130 PDK
under `$PDK_ROOT` and the `signoff` command, which is the project's sign-off. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure stands in
signoff/pending with its reason. `.ci/run` installs what is missing, builds, runs the tests and
`signoff run` on every configuration in signoff/, and prints the open items, the time of each bench
run and its own time. Its last run on a clean clone (commit 8b26d95) took 32 min 11 s on 8 cores,
over the aim of 30 (open item frontend-cpu), with 220 CPU minutes read by ngspice and the logic
bench. Two things are not in CI yet: the drawn integrator's configuration (`make layout-signoff`),
whose block does not yet meet its rows (open item integrator-layout), and the OpenROAD flow
(`make flow`), which has not routed the logic (open items flow and flow rows). Magic draws the
integrator in CI all the same (`make layout`).

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one subcircuit a file; cells/levels/ joins them into transmitter, receiver, strobe and slice |
| channel/ | coupled coil pair |
| benches/ | ngspice testbenches, the model's block decks, the lane and the drift decks |
| measure/ | measurements of the benches (post scripts), edge crossings, energy and plots |
| model/ | the bit-by-bit link model and its PRBS patterns |
| rtl/ | the slice logic in SystemVerilog: 2:1 stages, PRBS, hand-off, register block and sequencer |
| tb/ | the cocotb bench of the logic, with the link model standing in for the analog slices |
| flow/ | the OpenROAD flow script of the logic, its configuration and SDC |
| signoff/ | the signoff configuration, the specification's rows (a locked copy) and the open items |
| tests/ | pytest tests; cases/ holds inputs we wrote, faults/ the planted faults |
| doc/ | notes on each block, the design review, design notes and plots |
