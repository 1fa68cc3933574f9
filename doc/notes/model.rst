Link model
==========

The link model predicts the slice's margins bit by bit from parameters that block decks measure
at the same corner, every run. For bit k on path A (B alike on the other half of the sampling
clock) the differential at the comparator input is

    dV_k = I_code * sum_j h_j(phi) * b_(k-j) + rho * dV_(k-2) + V_os + n

with b = +-1 and the decision the sign of dV_k. The cursors come from the pulse response p(t) at
the integrator input and the integrator's kernel g(tau), both per path:

    h_j(c) = integral g(tau) * p(offset(c) + tau + j*UI) dtau,   offset(c) = offset + c * step

The model is ``model/link.py``; the block decks are ``benches/blocks.py`` with their arithmetic
in ``measure/response.py``. One script, ``benches/link.py``, serves the model bench and the lane
bench, and the two share no results.

Parameters
----------

==============  ===============================================================================
Parameter       Block deck
==============  ===============================================================================
p(t), I_code    One data bit (serialiser, pulse generator, driver, coil pair, preamp, window
                generator, both integrators and comparators) sending 24 PRBS bits. The preamp
                output is deconvolved into the response of one +1 bit on a 5 ps grid by least
                squares, and divided by the peak coil current.
g(tau), offset  Interpolator, window generator, both integrators and comparators, driven at the
step, rho       integrator inputs by random 60 ps chips through 1 kohm (the preamp's output
                resistance) at its output common mode. The kernel is fitted to the hold-cap
                trajectories, the window openings give the offset of each path and the step
                (codes 0 and 32), and rho is the share of a decision left in the next one of the
                same path.
trim step       Both comparators with their trim DACs at codes 15 and 17, behind copies of their
                hold caps, with ramped inputs. The lane's offset at code 16 is the mean of the
                two thresholds.
sigma           .noise of the preamp and the integrator with the window held open, weighted by
                the kernel's transfer function, plus kT/C of the sampler (13 fF).
==============  ===============================================================================

V_os for the window and error-rate rows is one trim step: half a step of quantisation and half a
step for the noise of the 16-decision vote. The clock jitter is an assumed 1 ps rms.

The kernel leaves out the slow tail of the integrator's AC coupling (5 ns, which a BPM pulse with
no net area does not excite), the integrator's large-signal compression and the comparator's own
noise.

Window and error rate
---------------------

The model's window is the range of phase codes where the worst pattern on both paths (peak
distortion through rho) still clears |V_os| + 7 sigma, with its edges interpolated between
codes. The window repeats one UI later with the paths swapped, and the first of the two runs from
code 0 is taken. The error rate is the mean over every bit of the PRBS7 sequence of
Q(margin / sigma_total), where sigma_total adds the jitter through the slope of each bit's dV
against phase. It is an estimate under these assumptions, and it is floored at 1e-99.

Results
-------

Model bench in the ``signoff run`` of the CI runs on a clean clone of commits 3d0a064, 649fd17
and c363b73 (schematic with estimated loads, far die, 4 mA code). The bench clocks have smooth edges
since commit 2049049, and the block and drift decks run at once since 3d0a064. Against the run
before, the integrator gain per ns moved by up to 7 % (slow), the cursor by 1 % and the window
by less than 0.5 %.

=======================  =========  ========  ========
Figure                   typical    slow      fast
=======================  =========  ========  ========
window_ui                0.392      0.295     0.443
window edges (codes)     7.6, 20.2  5.1, 14.6 42.7, 56.9
model centre code        14         10        50
ber_log10                -99        -88.8     -99
sigma_mv                 2.25       2.47      2.41
offset_mv (trim step)    5.92       5.55      6.69
I_code (mA peak)         2.24       1.82      2.58
cursor_mv at the centre  80.2       55.6      109.3
largest other cursor_mv  -0.19      -0.61     0.38
rho, both paths          0.001      0.002     0.001 or less
comparator offset at 16  -1.5 mV    -0.4 mV   -3.1 mV
preamp_gain              4.30       4.79      4.25
integrator_gain_per_ns   10.5       8.0       12.9
front_end_gain_per_ns    45.2       38.4      54.9
drift_ps                 265        309       234
half_window_ps           122        92        138
model_cpu_seconds        252        241       251
model_wall_seconds       182        172       168
=======================  =========  ========  ========

The CPU and wall times were read with other runs beside the bench on a machine that was also
running the flow and layout work, so they are high.

The window row (0.2 UI) and the error-rate row (1e-12) are met at every corner, and the stretch
row (0.4 UI) at fast only.

The signal budget of the second design review asks for preamp gain times the integrator's gm/C
of about 23 per ns at slow, where the driver gives 1.65 mA and the damping keeps 0.89 of the lobe.
The front end gives 38 per ns at slow, and the cursor there is 56 mV.

The drift of the window centre between training and operating conditions is two to three times
the half window at every corner (doc/notes/drift.rst), so the row window_drift_margin is open
until the re-centre on command exists.

Track and precharge windows
---------------------------

No bench measures the track and precharge windows on their own. Their effect on the decisions is
covered by the frontend bench's precharge margin (settled differential and common mode ahead of
the next window) and by rho in the model.

Planted faults
--------------

The model bench was run on copies of the project with three circuit slips (``signoff sim`` of the
model bench, schematic):

========================================================  =================  =================
Slip                                                      window, typical    window, slow
========================================================  =================  =================
none                                                      0.388 UI           0.295 UI
integrator's equaliser (XPE) left off, gate at vdd        0.388 UI           0.296 UI
receive damping resistors at a tenth of their width       0.365 UI           0.270 UI
integrating pair at a tenth of its width                  0.143 UI           0 (ber -1.4)
========================================================  =================  =================

The equaliser left off moves no model row. The precharge pfets bring both integrating nodes back
to vdd within the hold on their own (rho is 0.06 and 0.11 % with the equaliser at typical; it was
not printed in the fault runs), so the window does not move. Under-damped receive terminals narrow the window by a few percent
only. The integrating pair at a tenth of its width cuts the integrator's gm/C from 11.0 to 2.7
per ns at typical and closes the window at slow. The fault runs were made before the coil
driver's resistors changed to 4 kohm and 220 ohm.

Once the integrator is drawn, signoff simulates its extraction, so a slip planted in its
schematic no longer reaches the model and fails LVS instead. The model bench's planted fault is
therefore in the preamp, which stays a schematic: its load resistors drawn at a tenth of their
length (0.49 um in place of 4.9 um), a slipped decimal place. The heads then dominate the load,
so the gain falls from about 4 to 1.76 at fast. Runs of the model bench on a patched copy
(schematic, integrator schematic as well):

========================================================  =================  =================
Slip                                                      window, slow       window, fast
========================================================  =================  =================
none                                                      0.295 UI           0.443 UI
preamp loads at a tenth of their length                   0.079 UI           0.387 UI
preamp tail at a tenth of its width                       run fails          0.254 UI
========================================================  =================  =================

The load slip fails model_window at slow and is the planted fault. The tail at a tenth of its
width was not kept, because the strobe receiver, which shares the preamp design, then loses its
edges and the model bench stops, and a crash is no catch.
