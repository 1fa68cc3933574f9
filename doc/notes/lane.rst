Lane
====

The lane bench carries PRBS7 through the whole transistor slice: the data transmitter, its coil
pair, the data receiver up to the deserialisers, and the strobe path with its own transmitter,
coil pair and receiver. Every block between the bench sources and the receive logic is a leaf
cell of cells/, joined by the levels in cells/levels/. The bench is ``benches/lane.py``, run by
signoff as a command bench with every leaf cell listed, so the cells come from
``$SIGNOFF_NETLIST`` and the models and corner from ``$SIGNOFF_HEADER``.

Bench
-----

- Sources. The eight serialiser phases, the transmit clock pair and the eight receive phases come
  from ``benches/sources.spice`` (40 ps edges behind 200 ohm). The serialiser data are PWL sources
  behind 200 ohm that change in two nibbles, as the 2:1 stage would give them. Codes, enables and
  trims are static levels behind 1 kohm.
- Loads. The deserialiser outputs, the word clock and the strobe carry 5 fF each for the receive
  logic and its route.
- Supplies. The data transmitter, the data receiver and the two halves of the strobe path have
  their own sources at the corner's vdd, so each part's energy is read apart.
- Codes. Both trim DACs sit at mid-scale (code 16), because no trim search exists yet. The phase
  code comes from a short search of the bench's own.

Phase search
------------

The search runs one bit from its serialiser to its two comparators (no strobe, no
deserialisers), with the phase code stepped through every eighth code, each held for five
sampling clock periods. The first period after a step is left out. For each code it takes the
smallest comparator input differential at the comparator clock, signed by the bit sent, over both
paths. Codes above 5 mV pass. The window edges are placed by linear interpolation of that margin
between the sampled codes, and the centre of the widest passing run is the lane's code.

Comparison and energy
---------------------

The lane runs 22 words: three to settle, eighteen to compare, and one so that the last word can
be read. Each word is read from the deserialiser outputs three quarters of a word clock after its
rising edge, in both path orders. The checker seeds on the first seven bits after the settling
words, and the bits after those are aligned to the bits sent by the offset with fewest errors; the
order with fewer errors is kept. A missing word clock, a failed simulation or an ngspice error
stops the bench with a message. Energy is taken from the four supplies over the compared words,
with the two strobe supplies weighted by a sixteenth, and divided by the bits in that span.

Results
-------

Schematic with estimated junction and wire loads, far die (k = 0.3), 4 mA code, trims at 16. Runs
of ``signoff sim`` with the project configuration (typical) and copies of it (slow and fast).

=======================  ========  ========  ========
Figure                   typical   slow      fast
=======================  ========  ========  ========
phase code               45        8         16
search window (codes)    14.8      11.7      11.4
bit_errors               0         0         0
bits_compared            137       129       137
energy_pj_per_bit        9.65      8.65      11.08
transmitter, pJ/bit      3.04      2.63      3.60
receiver, pJ/bit         6.22      5.68      7.01
strobe path, pJ/UI       6.25      5.36      7.59
cpu_seconds_per_bit      9.5       7.9       10.1
lane_cpu_seconds         1670      1395      1785
=======================  ========  ========  ========

The strobe path figure is its whole energy per UI; a sixteenth of it is in the total. The CPU
times were taken with five to seven other simulations on the same eight cores. The comparator
inputs at typical are plotted in doc/plots/lane_integrator.png: every decision sees 84 to 86 mV.

The search window is 11.4 to 14.8 codes (0.36 to 0.46 UI) wide at the 5 mV threshold. It is read
from only eight codes, so its edges are rough. The window from a phase stepping run around each
predicted edge comes with the model.

Near die
--------

``make lane-near`` runs the same bench at k = 0.85 and the 2 mA code, outside ``signoff run``
because it costs as much as the lane. Runs of ``make lane-near`` at each corner (schematic):

=======================  ========  ========  ========
Figure                   typical   slow      fast
=======================  ========  ========  ========
phase code               45        39        16
search window (codes)    15.1      11.7      12.2
bit_errors               0         0         0
bits_compared            137       137       137
energy_pj_per_bit        9.04      8.16      10.29
=======================  ========  ========  ========

The smallest swing of the search at a passing code was 60, 72 and 140 mV. The frontend rows also
hold the near die at the 2 mA code at every corner in CI.

What was not run
----------------

- No mismatch, no noise and no supply noise. ngspice's devices are silent in transient, so 0 errors
  in 129 to 137 bits proves no low error rate.
- The trim codes and the phase code that the logic would find on the model, which do not exist
  yet.
- The codes of 6 and 12 mA.
