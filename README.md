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
`signoff run signoff/agocoil.toml` of CI on this commit unless a row says otherwise. Nothing is
drawn or extracted yet.

RESULTS_TABLE

ngspice transient is noiseless and the lane compares a short PRBS7 run, so a zero error count
proves no low error rate. Rates come from the model, which does not exist yet.

Commands
--------

| Command | What it does |
|---|---|
| `make lane` | the whole transistor slice at typical: PRBS7 through the coil pairs, with the strobe (`CORNER=slow` or `fast` for the others) |
| `make test` | the tests of the measurements, the model code and the lane's plumbing |
| `make signoff` | every bench at every corner, against the specification's rows |

The project needs ngspice 45, Python 3.11 with the packages of requirements.txt, the SKY130 PDK
under `$PDK_ROOT` and the `signoff` command, which is the project's sign-off. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure stands in
signoff/pending with its reason. `.ci/run` installs what is missing, builds, runs the tests and
`signoff run` on every configuration in signoff/, and prints the open items and its own time.

Layout of the repository
------------------------

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one subcircuit a file; cells/levels/ joins them into transmitter, receiver, strobe and slice |
| channel/ | coupled coil pair |
| benches/ | ngspice testbenches and the lane bench |
| model/ | measurements of the benches (post scripts), PRBS, energy and plots |
| signoff/ | the signoff configuration, the specification's rows (a locked copy) and the open items |
| tests/ | pytest tests; cases/ holds inputs we wrote, faults/ the planted faults |
| doc/ | notes on each block, the design review, design notes and plots |
