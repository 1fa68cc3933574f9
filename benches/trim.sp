trim bench: offset trim of both receive paths with the preamp muted and the transmitter sending

* LINK
.param coupling=0.3
.param code0=1 code1=0

.include sources.spice
.include ../cells/bias.spice
.include ../cells/preamp.spice
.include ../cells/phase_interpolator.spice
.include ../cells/window_generator.spice
.include ../cells/integrator.spice
.include ../cells/comparator.spice
.include ../cells/trim_dac.spice
.include ../cells/deserialiser.spice
.include ../cells/clock_divider.spice
.include ../cells/serialiser.spice
.include ../cells/pulse_generator.spice
.include ../cells/coil_driver.spice
.include ../cells/levels/transmitter.spice
.include ../channel/coil_pair.spice

* DATA
* PRBS7 from its ninth bit, ten words with the nibble timing of the 2:1 stage, so the driver
* sends until the last decision
Vd0 d0_drive 0 pwl(0n 0 8.6n 0 8.64n {vdd} 13.6n {vdd} 13.64n 0 18.6n 0 18.64n {vdd} 28.6n {vdd} 28.64n 0 38.6n 0 38.64n {vdd})
Rd0 d0_drive d0 200
Vd1 d1_drive 0 pwl(0n 0 3.6n 0 3.64n {vdd} 28.6n {vdd} 28.64n 0 33.6n 0 33.64n {vdd} 38.6n {vdd} 38.64n 0)
Rd1 d1_drive d1 200
Vd2 d2_drive 0 pwl(0n 0 8.6n 0 8.64n {vdd} 13.6n {vdd} 13.64n 0 23.6n 0 23.64n {vdd} 28.6n {vdd} 28.64n 0 38.6n 0 38.64n {vdd})
Rd2 d2_drive d2 200
Vd3 d3_drive 0 pwl(0n {vdd} 8.6n {vdd} 8.64n 0 13.6n 0 13.64n {vdd} 33.6n {vdd} 33.64n 0 38.6n 0 38.64n {vdd})
Rd3 d3_drive d3 200
Vd4 d4_drive 0 pwl(0n {vdd} 6.1n {vdd} 6.14n 0 16.1n 0 16.14n {vdd} 21.1n {vdd} 21.14n 0 26.1n 0 26.14n {vdd} 41.1n {vdd} 41.14n 0 46.1n 0 46.14n {vdd})
Rd4 d4_drive d4 200
Vd5 d5_drive 0 pwl(0n 0 11.1n 0 11.14n {vdd} 16.1n {vdd} 16.14n 0 21.1n 0 21.14n {vdd} 26.1n {vdd} 26.14n 0 31.1n 0 31.14n {vdd} 36.1n {vdd} 36.14n 0 41.1n 0 41.14n {vdd})
Rd5 d5_drive d5 200
Vd6 d6_drive 0 pwl(0n 0 26.1n 0 26.14n {vdd} 31.1n {vdd} 31.14n 0)
Rd6 d6_drive d6 200
Vd7 d7_drive 0 pwl(0n 0 6.1n 0 6.14n {vdd} 11.1n {vdd} 11.14n 0 16.1n 0 16.14n {vdd} 21.1n {vdd} 21.14n 0 36.1n 0 36.14n {vdd})
Rd7 d7_drive d7 200

* TRANSMITTER
xph0 ph0 0 bench_clock delay={t0-5n} period=5n
xph1 ph1 0 bench_clock delay={t0+1*ui-5n} period=5n
xph2 ph2 0 bench_clock delay={t0+2*ui-5n} period=5n
xph3 ph3 0 bench_clock delay={t0+3*ui-5n} period=5n
xph4 ph4 0 bench_clock delay={t0+4*ui-5n} period=5n
xph5 ph5 0 bench_clock delay={t0+5*ui-5n} period=5n
xph6 ph6 0 bench_clock delay={t0+6*ui-5n} period=5n
xph7 ph7 0 bench_clock delay={t0+7*ui-5n} period=5n
xtxclock txclk txclk90 0 bench_txclock
xenable enable 0 bench_level level={vdd}
xcode0 code0 0 bench_level level={code0*vdd}
xcode1 code1 0 bench_level level={code1*vdd}
Vtx vdd_tx 0 {vdd}
xtx d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 txclk txclk90 enable code0 code1
+ coilp coiln vdd_tx 0 transmitter
xpair coilp coiln rxp rxn 0 coil_pair k={coupling}

* RECEIVE CLOCKS AND CODES
xrxphases q0 q1 q2 q3 q4 q5 q6 q7 0 bench_rxphases
xp0 p0 0 bench_level level=0
xp1 p1 0 bench_level level=0
xp2 p2 0 bench_level level=0
xp3 p3 0 bench_level level=0
xp4 p4 0 bench_level level=0
xp5 p5 0 bench_level level=0
xmute mute 0 bench_level level={vdd}
xta0 ta0 0 bench_level level=0
xta1 ta1 0 bench_level level=0
xta2 ta2 0 bench_level level=0
xta3 ta3 0 bench_level level=0
xta4 ta4 0 bench_level level={vdd}
xtb0 tb0 0 bench_level level=0
xtb1 tb1 0 bench_level level=0
xtb2 tb2 0 bench_level level=0
xtb3 tb3 0 bench_level level=0
xtb4 tb4 0 bench_level level={vdd}

* OFFSET PROBE
* A differential at the preamp output through 20 kohm, at rest at the output's own level, sets
* the held differential for the ramps at the final code and at both ends of the trim.
Vprobep probep_drive 0 {2*vdd/3}
Rprobep probep_drive ampp 20k
Vproben proben_drive 0 {2*vdd/3}
Rproben proben_drive ampn 20k

* GAIN PROBE
* Zero in the transient. It carries the excitation of the small-signal gain analysis at the end.
Vgainp gainp_drive 0 dc 0 ac 0.5
Cgainp gainp_drive rxp 1f
Vgainn gainn_drive 0 dc 0 ac 0.5 180
Cgainn gainn_drive rxn 1f

* RECEIVER
Vrx vdd 0 {vdd}
xbias nbias vdd 0 bias
xpreamp rxp rxn nbias mute ampp ampn vdd 0 preamp
xinterpolator q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 sclk sclk90 vdd 0 phase_interpolator
xwindows sclk sclk90 intg_a pchgb_a track_a cmp_a intg_b pchgb_b track_b cmp_b vdd 0 window_generator
xintegrator_a ampp ampn nbias intg_a pchgb_a track_a samp_a samn_a vdd 0 integrator
xcomparator_a samp_a samn_a cmp_a trimp_a trimn_a dec_a decb_a vdd 0 comparator
xtrim_a ta0 ta1 ta2 ta3 ta4 trimp_a trimn_a vdd 0 trim_dac
xintegrator_b ampp ampn nbias intg_b pchgb_b track_b samp_b samn_b vdd 0 integrator
xcomparator_b samp_b samn_b cmp_b trimp_b trimn_b dec_b decb_b vdd 0 comparator
xtrim_b tb0 tb1 tb2 tb3 tb4 trimp_b trimn_b vdd 0 trim_dac

* NEXT STAGES
* The deserialisers only load the comparators, and the divider's input gate loads sclk.
xdes_a dec_a low low low low low qa0 qa1 qa2 qa3 vdd 0 deserialiser
xdes_b dec_b low low low low low qb0 qb1 qb2 qb3 vdd 0 deserialiser
xdivider_input sclk divider_clock vdd 0 clock_divider_input
xlow low 0 bench_level level=0

* ROUTES BETWEEN CELLS
Cw_ampp ampp 0 6f
Cw_ampn ampn 0 6f
Cw_nbias nbias 0 8f
Cw_sclk sclk 0 6f
Cw_sclk90 sclk90 0 6f
Cw_intg_a intg_a 0 3f
Cw_pchgb_a pchgb_a 0 3f
Cw_track_a track_a 0 3f
Cw_cmp_a cmp_a 0 3f
Cw_intg_b intg_b 0 3f
Cw_pchgb_b pchgb_b 0 3f
Cw_track_b track_b 0 3f
Cw_cmp_b cmp_b 0 3f
Cw_samp_a samp_a 0 1f
Cw_samn_a samn_a 0 1f
Cw_samp_b samp_b 0 1f
Cw_samn_b samn_b 0 1f
Cw_dec_a dec_a 0 3f
Cw_dec_b dec_b 0 3f
Cw_divider divider_clock 0 4f

.control
set num_threads=1
save v(rxp) v(rxn) v(vdd) v(cmp_a) v(cmp_b) v(dec_a) v(dec_b) v(samp_a) v(samn_a) v(samp_b) v(samn_b)
+ v(ampp) v(ampn) v(probep_drive) v(proben_drive) v(xintegrator_a.gp) v(xintegrator_a.gn)
+ v(xintegrator_b.gp) v(xintegrator_b.gn) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4)

* SCHEDULE
* Decision 0 of each path settles, 1 to 5 are the search, 6 to 21 run at the final code with the
* probe rising and then falling, and 22 to 31 run at code 0 and then code 31 with the probe rising.
let period = 1.25n
let read = 0.8n
let last = 31
* The probe moves the held differential by about 0.095 V a volt and reaches the integrator gates
* through a coupling of 5.1 ns. The end ramps are aimed with a guess of 5 mV a code, and asked
* for 1.3 times their targets, because the large step into them arrives short.
let probe_gain = 0.095
let end_boost = 1.3
let tau = 5.1n
let lead = 0.6n
let step_guess = 5m
let supply = 0
let centre = 0
let half = 0
let first_a = 0
let first_b = 0
let index = 0
let when = 0
let out = 0
let trial = 0
let base_a = 0
let base_b = 0
let code_a = 16
let code_b = 16
let bit = 0
let level = 0
let target = 0
let previous = 0
let probe = 0
let spread = 0
let low = 0

let start = 4.2n
stop when time = $&start
tran 20p 47n
let supply = v(vdd)[0]
let centre = 2*supply/3
let half = supply/2
meas tran first_a when v(cmp_a)=$&half rise=1
meas tran first_b when v(cmp_b)=$&half rise=1
if first_a + read lt start
  let first_a = first_a + period
end
while first_b lt first_a
  let first_b = first_b + period
end
let index = 0
while index < last
  * PATH A: DECISION, NEXT CODE, PROBE
  let when = first_a + index*period + read
  stop when time = $&when
  resume
  let out = v(dec_a)[length(v(dec_a))-1] gt half
  if index ge 1 and index le 5
    let trial = base_a + 32/2^index
    if out eq 0
      let base_a = trial
    end
  end
  if index lt 5
    let code_a = base_a + 16/2^index
  else
    let code_a = base_a
  end
  if index ge 21
    let code_a = 0
  end
  if index ge 26
    let code_a = 31
  end
  let bit = floor(code_a/1) - 2*floor(code_a/2)
  let level = supply*bit
  alter @v.xta0.vsource[dc] = $&level
  let bit = floor(code_a/2) - 2*floor(code_a/4)
  let level = supply*bit
  alter @v.xta1.vsource[dc] = $&level
  let bit = floor(code_a/4) - 2*floor(code_a/8)
  let level = supply*bit
  alter @v.xta2.vsource[dc] = $&level
  let bit = floor(code_a/8) - 2*floor(code_a/16)
  let level = supply*bit
  alter @v.xta3.vsource[dc] = $&level
  let bit = floor(code_a/16) - 2*floor(code_a/32)
  let level = supply*bit
  alter @v.xta4.vsource[dc] = $&level

  * the probe target for the next decision, in volts of held differential
  let target = 0
  if index ge 5 and index lt 13
    let target = -8m + 22m*(index - 5)/7
  end
  if index ge 13 and index lt 21
    let target = 12m - 24m*(index - 13)/7
  end
  let spread = step_guess*abs(base_a - base_b)/2 + 35m
  if index ge 21 and index lt 26
    let low = step_guess*(base_a + base_b)/2 - spread
    let target = end_boost*(low + 2*spread*(index - 21)/4)
  end
  if index ge 26
    let low = -step_guess*(62 - base_a - base_b)/2 - spread
    let target = end_boost*(low + 2*spread*(index - 26)/4)
  end
  * The preamp output reaches the integrator through its coupling cap, so each change is sized
  * for the level a short time into the next window, after the earlier changes have decayed.
  let probe = probe + (target - previous*exp(-period/tau))*exp(lead/tau)/probe_gain
  let previous = target
  let level = centre + probe/2
  alter vprobep dc = $&level
  let level = centre - probe/2
  alter vproben dc = $&level

  * PATH B: DECISION, NEXT CODE
  let when = first_b + index*period + read
  stop when time = $&when
  resume
  let out = v(dec_b)[length(v(dec_b))-1] gt half
  if index ge 1 and index le 5
    let trial = base_b + 32/2^index
    if out eq 0
      let base_b = trial
    end
  end
  if index lt 5
    let code_b = base_b + 16/2^index
  else
    let code_b = base_b
  end
  if index ge 21
    let code_b = 0
  end
  if index ge 26
    let code_b = 31
  end
  let bit = floor(code_b/1) - 2*floor(code_b/2)
  let level = supply*bit
  alter @v.xtb0.vsource[dc] = $&level
  let bit = floor(code_b/2) - 2*floor(code_b/4)
  let level = supply*bit
  alter @v.xtb1.vsource[dc] = $&level
  let bit = floor(code_b/4) - 2*floor(code_b/8)
  let level = supply*bit
  alter @v.xtb2.vsource[dc] = $&level
  let bit = floor(code_b/8) - 2*floor(code_b/16)
  let level = supply*bit
  alter @v.xtb3.vsource[dc] = $&level
  let bit = floor(code_b/16) - 2*floor(code_b/32)
  let level = supply*bit
  alter @v.xtb4.vsource[dc] = $&level
  let index = index + 1
end
let when = first_b + last*period + read + 0.1n
stop when time = $&when
resume
echo "search: final codes $&base_a and $&base_b"

* RECORD
let hold_a = v(samp_a) - v(samn_a)
let hold_b = v(samp_b) - v(samn_b)
let gate_a = v(xintegrator_a.gp) - v(xintegrator_a.gn)
let gate_b = v(xintegrator_b.gp) - v(xintegrator_b.gn)
let amp = v(ampp) - v(ampn)
let probe_drive = v(probep_drive) - v(proben_drive)
write trim.raw v(vdd) v(cmp_a) v(cmp_b) v(dec_a) v(dec_b) hold_a hold_b gate_a gate_b amp probe_drive
+ v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4)

* GAIN ANALYSIS
* Unmuted and with the probe at rest, at the operating point of the same sample: the preamp's
* gain at 10 MHz and the coupling into the integrator gates at 1.6 GHz. The breakpoints go first,
* because ngspice checks them in every later analysis.
delete all
alter @v.xmute.vsource[dc] = 0
alter vprobep dc = $&centre
alter vproben dc = $&centre
ac lin 3 10meg 1.6g
let amp = v(ampp) - v(ampn)
let rx = v(rxp) - v(rxn)
let gate_a = v(xintegrator_a.gp) - v(xintegrator_a.gn)
let gate_b = v(xintegrator_b.gp) - v(xintegrator_b.gn)
write trim_gain.raw amp rx gate_a gate_b
.endc
.end
