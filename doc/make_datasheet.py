"""Writes doc/datasheet.rst from the report of a `signoff run signoff/agocoil.toml` and the slice RTL.

    python3 doc/make_datasheet.py build/signoff/agocoil --run "CI run of commit abc1234"

Every figure of the datasheet is read from the report folder: rows from spec/values.csv, bench
figures from the output of each run under spec/BENCH/WHERE/. A figure that is missing, or that
is not a finite number, ends the script with the list of what is missing and writes nothing.

With --draft, a missing figure is written as "pending" and the file lists every such figure at
its head. This serves a draft before a whole sign-off run exists, and never the released sheet.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES_PER_UI = 32
CORNERS = ("typical", "slow", "fast")
LOGS = ("post.log", "run.log", "command.log")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DatasheetError(RuntimeError):
    pass


# REPORT
class Report:
    """Rows and bench figures of one sign-off run, with a list of every one asked for and not found."""

    def __init__(self, folder, draft=False):
        self.folder = Path(folder)
        report = self.folder / "report.json"
        values = self.folder / "spec" / "values.csv"
        if not values.is_file():
            raise DatasheetError(f"{values}: no such file")
        if report.is_file():
            try:
                self.verdict = json.loads(report.read_text())["verdict"]
            except (ValueError, KeyError) as error:
                raise DatasheetError(f"{report}: no verdict ({error})") from None
        elif draft:
            self.verdict = None
        else:
            raise DatasheetError(f"{report}: no such file")
        self.rows = {}
        with values.open(newline="") as handle:
            for line in csv.DictReader(handle):
                try:
                    where = line["where"].split()
                    key = (line["row"], where[0], frozenset(where[1:]))
                    self.rows[key] = (float(line["value"]), line["unit"], line["netlist"])
                except (KeyError, IndexError, ValueError, TypeError):
                    raise DatasheetError(f"{values}: unreadable line {line}") from None
        self.missing = []

    def row(self, name, corner, condition=""):
        """Value and netlist of a row at a corner; the condition is the rest of its 'where', such
        as 'coupling=0.85 code0=0 code1=0', in any order."""
        found = self.rows.get((name, corner, frozenset(condition.split())))
        if found is None or not math.isfinite(found[0]):
            self.missing.append(f"row {name} at {corner} {condition}".strip())
            return math.nan, "pending"
        return found[0], found[2]

    def figure(self, bench, name, corner):
        """A figure that a bench printed at a corner, from the output of its run."""
        folder = self.folder / "spec" / bench / corner
        for log in LOGS:
            path = folder / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match and match.group(1) == name:
                    try:
                        value = float(match.group(2))
                    except ValueError:
                        break
                    if math.isfinite(value):
                        return value
        self.missing.append(f"figure {bench}.{name} at {corner}")
        return math.nan


# RTL
def rtl_parameters(path, pattern):
    text = (ROOT / path).read_text()
    return {name: value for name, value in re.findall(pattern, text)}


def logic_constants():
    """Time-outs, flush and training word of the committed RTL, and the register addresses."""
    timeouts = rtl_parameters("rtl/agocoil_sequencer.sv", r"parameter int (\w+_TIMEOUT)\s*=\s*(\d+)")
    slice_ = rtl_parameters("rtl/agocoil_slice.sv", r"parameter\s+(?:logic \[15:0\]|int)\s+(\w+)\s*=\s*([\w']+)")
    addresses = rtl_parameters("rtl/agocoil_registers.sv", r"localparam logic \[7:0\] (\w+)\s*=\s*8'h([0-9a-fA-F]+);")
    wanted = {"TRIM_TIMEOUT", "PHASE_TIMEOUT", "ALIGN_TIMEOUT", "RECENTRE_TIMEOUT"}
    if set(timeouts) != wanted:
        raise DatasheetError(f"rtl/agocoil_sequencer.sv: time-outs {sorted(timeouts)}, not {sorted(wanted)}")
    for name in ("FLUSH", "TRAINING_WORD"):
        if name not in slice_:
            raise DatasheetError(f"rtl/agocoil_slice.sv: no parameter {name}")
    for name, address in REGISTER_ADDRESSES.items():
        if addresses.get(name, "").lower() != address:
            raise DatasheetError(f"rtl/agocoil_registers.sv: {name} is not at 0x{address}")
    return {name: int(value) for name, value in timeouts.items()}, int(slice_["FLUSH"]), \
        slice_["TRAINING_WORD"].split("'h")[-1].lower()


REGISTER_ADDRESSES = {"DATA_ENABLE": "00", "STROBE_ENABLE": "01", "MUTE": "02", "DRIVE": "03", "TEST": "04",
                      "COMMAND": "05", "STATUS": "06", "INJECT": "07", "TRIM_FLAGS": "08",
                      "PHASE_FLAGS": "09", "ALIGNED": "0a"}


# FORMATTING
def table(headings, rows):
    """A simple reStructuredText table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(heading), *(len(row[i]) for row in rows)) for i, heading in enumerate(headings)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(headings), rule] + [line(row) for row in rows] + [rule, ""])


def number(value, digits):
    return "pending" if math.isnan(value) else f"{value:.{digits}f}"


def by_corner(values, digits):
    return " / ".join(number(value, digits) for value in values)


def kind(netlists):
    """Schematic or extracted, from the netlist column of the rows behind a figure."""
    names = sorted(set(netlists) - {"pending"})
    return " and ".join(names) if names else "pending"


# DATASHEET
def write(report, run, draft=False):
    timeouts, flush, training_word = logic_constants()
    figure, row = report.figure, report.row

    peaks = {code: [figure("driver", f"peak_ma_code{code}", corner) for corner in CORNERS] for code in range(4)}
    energy_far, energy_kind = row("energy", "typical")
    energy_near = figure("lane_near", "energy_pj_per_bit", "typical")
    near_errors = [row("near_lane_bit_errors", corner)[0] for corner in CORNERS]
    near_bits = [row("near_lane_bits", corner)[0] for corner in CORNERS]
    window_near = [figure("lane_near", "window_model_codes", corner) / CODES_PER_UI for corner in CORNERS]

    near = "coupling=0.85 code0=0 code1=0"
    swing_far = [row("integrated_swing", corner) for corner in CORNERS]
    swing_near = [row("near_die_integrated_swing", corner, near) for corner in CORNERS]
    latency_far = [row("link_latency", corner) for corner in CORNERS]
    latency_near = [row("near_die_link_latency", corner, near) for corner in CORNERS]
    window_far = [row("model_window", corner)[0] for corner in CORNERS]
    word_latency, _ = row("word_latency", "typical")
    errors = [row("prbs7_errors", corner)[0] for corner in CORNERS]
    bits = [row("prbs7_bits", corner)[0] for corner in CORNERS]
    ber = [row("model_ber", corner)[0] for corner in CORNERS]
    sigma = [figure("model", "sigma_mv", corner) for corner in CORNERS]
    jitter = [figure("model", "jitter_ps", corner) for corner in CORNERS]
    offset = [figure("model", "offset_mv", corner) for corner in CORNERS]
    drift = [figure("model", "drift_ps", corner) for corner in CORNERS]
    half_window = [figure("model", "half_window_ps", corner) for corner in CORNERS]
    glitch = [row("coil_glitch", corner)[0] for corner in CORNERS]
    residual, residual_kind = row("residual_offset", "typical")

    if report.missing and not draft:
        raise DatasheetError("figures missing from the report:\n  " + "\n  ".join(report.missing))
    pending = ""
    if report.missing:
        grouped = {}
        for name in report.missing:
            what, corner = name.split(" at ", 1)
            grouped.setdefault(what, []).append(corner)
        pending = ("\n.. note::\n\n   This is a draft. The report did not hold the figures below, which read pending.\n\n" +
                   "".join(f"   - {what} at {', '.join(corners)}\n" for what, corners in grouped.items()))
    verdict = (f"The verdict of that run was {report.verdict}." if report.verdict
               else "The folder holds no report of a whole sign-off run.")

    drive_table = table(
        ["DRIVE[1:0]", "Legs", "Nominal peak mA", "Peak-to-peak mA", "Peak mA, typical / slow / fast"],
        [[format(code, "02b"), legs, nominal, 2 * nominal, by_corner(peaks[code], 2)]
         for code, legs, nominal in ((0, "a", 1), (1, "a, b", 2), (2, "a, c", 3), (3, "a, b, c, d", 6))])
    distance_table = table(
        ["Die", "k", "DRIVE", "Energy pJ/bit, typical", "Swing mV, typical / slow / fast", "Model window UI",
         "Link latency UI", "Word latency"],
        [["far", "0.3", "01 (4 mA)", number(energy_far, 2), by_corner([v for v, _ in swing_far], 1),
          by_corner(window_far, 3), number(max(v for v, _ in latency_far), 2), number(word_latency, 0) + " word clocks"],
         ["near", "0.85", "00 (2 mA)", number(energy_near, 2), by_corner([v for v, _ in swing_near], 1),
          by_corner(window_near, 3) + " (lane's offset)", number(max(v for v, _ in latency_near), 2),
          number(word_latency, 0) + " word clocks"]])
    training_table = table(
        ["Step", "What it does", "Time-out", "On failure"],
        [["trim", "preamp muted, successive approximation of both paths' 5-bit codes", timeouts["TRIM_TIMEOUT"],
          "TRIM flag: final code 0 or 31 with one-sided decisions"],
         ["phase search", "PRBS7 at each of the 64 phase codes, centre of the widest passing run",
          timeouts["PHASE_TIMEOUT"], "PHASE flag: no passing code"],
         ["alignment", "training word 0x" + training_word + ", bit slip, A/B swap and byte swap",
          timeouts["ALIGN_TIMEOUT"], "time-out"],
         ["re-centre", "scan 16 codes either side of the code in use, then check alignment",
          timeouts["RECENTRE_TIMEOUT"], "RE-CENTRE flag, trained cleared"]])
    far_kind = kind([netlist for _, netlist in swing_far + latency_far])
    near_kind = kind([netlist for _, netlist in swing_near + latency_near])
    least_far = min(value for value, _ in swing_far)
    least_near = min(value for value, _ in swing_near)

    text = f""".. Generated by python3 doc/make_datasheet.py from the sign-off report of {run}; do not edit.

agocoil data slice
==================
{pending}
agocoil carries 16 data bits and a strobe from a logic die to DRAM dies stacked face-up above
it, each bit over its own pair of coupled coils at 1.6 Gb/s (UI = 625 ps). It is built in SKY130
at 1.8 V. The transmitter of each bit is an 8:1 latch-mux serialiser, a pulse generator and a
complementary coil driver that drives current only while a pulse of half a UI is high, on both
edges of an 800 MHz transmit clock. The receiver of each bit is a damped preamp and two
interleaved integrators with StrongARM comparators, each with a 5-bit offset trim. The slice
logic trains every bit (offset trim, phase search, word alignment) and carries 16-bit words at a
core clock of 100 MHz.

Figures
-------

Every measured figure in this datasheet comes from {run} and from the output of its benches.
{verdict} The report's netlist column says whether a figure comes from the schematic (estimated
junction and wire loads) or from the extracted layout of the integrator. Model figures come from the
Python link model, with its parameters measured by block decks at the same corner. Corners are
typical (tt, 1.8 V, 25 C), slow (ss, 1.71 V, 105 C, high resistance and capacitance) and fast
(ff, 1.89 V, 0 C, low resistance and capacitance). Figures for three corners are given in that
order.

Pins and supplies
-----------------

One bit of the slice has the analog pins below. The coil terminals and their wiring are the
pads of the link, and they need no ESD protection.

=================  =========  ============================================================
Pin                Die        Function
=================  =========  ============================================================
vdd, vss           both       1.8 V +-5 % supply and ground, 0 to 105 C junction
d0..d7             logic      serialiser inputs, two nibbles a word from the 2:1 stage
ph0..ph7           logic      eight 200 MHz phases 625 ps apart; ph0 is the transmit word clock
clk, clk90         logic      800 MHz transmit clock and its quadrature copy
enable             logic      transmitter enable, holds the pulse low
code0, code1       logic      drive code, static
coilp, coiln       logic      transmit winding
rxp, rxn           DRAM       receive winding
q0..q7             DRAM       eight 800 MHz receive phases 156.25 ps apart, for the interpolator
p0..p5             DRAM       phase code
ta, tb             DRAM       5-bit trim codes of paths A and B
mute               DRAM       shorts the preamp inputs to their common mode for trim
da0..3, db0..3     DRAM       decisions of paths A and B, four a word clock each
wclk               DRAM       200 MHz word clock of the bit's deserialisers
slip               DRAM       slips the word clock by one sampling cycle
=================  =========  ============================================================

The driver's data latch is clocked by the pulse that clk and clk90 cut, and the serialiser's data
follows ph0, so the transmit clock must keep its phase against ph0. In the benches clk rises
through vdd/2 91 ps after ph0, and clk90 a quarter period after clk. The driver bench holds its
rows with clk 81 ps early or late against that phase, and no wider range was run.

The strobe path is a copy of the data path at the 6 mA code, whose receiver limits the preamp
output to an 800 MHz clock. The receive phases q0..q7 are to be locked to it by a receive clock
generator, which this design does not contain.

The slice logic, ``agocoil_slice``, has these ports.

=================  ======  ===================================================================
Port               Width   Function
=================  ======  ===================================================================
clk                1       core clock, 100 MHz, ph0 divided by two and rising with it
rst_n              1       asynchronous reset, active low
bus_address        8       register address
bus_write_data     16      register write data
bus_write          1       write strobe, one core clock
bus_read_data      16      read data, one core clock after the address
tx_data            16x16   transmit word of each bit, one per core clock
rx_data            16x16   receive word of each bit, one per core clock
trained            1       training complete and not cleared by a failed re-centre
ph0                1       200 MHz transmit word clock
d                  16x8    serialiser inputs of each bit
data_enable        16      transmitter enables
strobe_enable      1       strobe transmitter enable
code0, code1       1, 1    drive code of every transmitter
wclk               16      word clock of each bit's deserialisers
da, db             16x4    decisions of paths A and B of each bit
p                  16x6    phase code of each bit
ta, tb             16x5    trim codes of paths A and B of each bit
mute               16      preamp mute of each bit
slip               16      word clock slip of each bit
=================  ======  ===================================================================

Drive modes
-----------

The drive code selects the legs of the coil driver. Each leg is a pfet that the pulse and the
data turn on with its gate at vss, so its current follows the process, supply and temperature.
The peak currents below are those of the coil current of the driver bench at the far die
(k = 0.3), the median over the pulses of a copy at each code (schematic).

{drive_table}
The coil current at a data transition between pulses stays at {by_corner(glitch, 2)} % of the
peak (driver bench, code 1, far die, schematic), against 10 % in the specification.

Drive code for each stack distance
----------------------------------

The far die is coupled with k = 0.3 and the near die with k = 0.85. The near die needs less
current, because its lobe is 2.8 times larger for the same current.

{distance_table}
- Energy is that of the whole slice per bit at typical, with its clock buffers and a sixteenth of
  the strobe path ({energy_kind}, lane bench at the far die, lane_near bench at the near die).
  The clock phases are bench sources, so their distribution is not counted.
- PRBS7 through the whole transistor slice on the trained codes gave {by_corner(errors, 0)}
  errors in {by_corner(bits, 0)} bits at the far die (lane bench) and {by_corner(near_errors, 0)}
  errors in {by_corner(near_bits, 0)} bits at the near die (lane_near bench), at typical / slow /
  fast.
- The swing is the smallest integrated differential at the comparator input, frontend bench
  ({far_kind} at the far die, {near_kind} at the near die), at least 40 mV by the specification.
  The least of the three corners is {number(least_far, 1)} mV at the far die and
  {number(least_near, 1)} mV at the near die.
- The model window is the range of sampling phase where the worst pattern clears the 12 mV
  residual-offset limit and 7 sigma of noise (model bench, far die). At the near die it is the
  model's window under the lane's own trimmed offset, from the near-die lane's agreement run,
  because the model bench runs at the far die only.
- Link latency is the time from the last serialiser edge to the comparator's latched output,
  worst of the three corners (frontend bench). Word latency is the logic bench's worst over every
  alignment and phase, in 100 MHz word clocks from the edge that takes a word from ``tx_data`` to
  the edge that presents it on ``rx_data``.

Register map
------------

The bus is synchronous to ``clk``. A write to an address outside the map is ignored and sets
``STATUS[9]``. Writes to read-only registers are ignored.

=========  =============  ====  ======================================================  ======
Address    Name           Type  Fields                                                  Reset
=========  =============  ====  ======================================================  ======
0x00       DATA_ENABLE    rw    [15:0] transmitter enable of each bit                   0xffff
0x01       STROBE_ENABLE  rw    [0] strobe enable, never lowered by training            1
0x02       MUTE           rw    [15:0] preamp mute of each bit, or-ed with the trim's   0
0x03       DRIVE          rw    [1:0] drive code (code1, code0)                         1
0x04       TEST           rw    [1:0] PRBS 7, 15 or 31, [3:2] source: traffic, PRBS,    0
                                training word, zeros
0x05       COMMAND        w     [0] trim, [1] phase search, [2] align, [3] re-centre,
                                [4] clear error counts and flags
0x06       STATUS         r     [0] busy, [1] trained, [2] trim flag, [3] phase flag,   0
                                [4] re-centre flag, [5..8] time-out of trim, phase
                                search, alignment, re-centre, [9] unknown address
0x07       INJECT         w     [15:0] flip bit 0 of the next word of these bits
0x08       TRIM_FLAGS     r     [15:0] one-sided final trim of each bit                 0
0x09       PHASE_FLAGS    r     [15:0] no passing phase code of each bit                0
0x0a       ALIGNED        r     [15:0] word alignment complete of each bit              0
0x40+4i    TRIM           rw    [4:0] ta, [9:5] tb, [15] override; reads the codes      0x0210
                                in use
0x41+4i    PHASE          rw    [5:0] p, [15] override; reads the code in use           0
0x42+4i    ERRORS         r     PRBS errors in traffic, saturating                      0
0x43+4i    ALIGNMENT      r     [1:0] slips, [2] A/B swap, [3] byte swap, [4] falling   0
                                edge, [5] frozen
=========  =============  ====  ======================================================  ======

Programming sequence
--------------------

1. Hold ``rst_n`` low until ``clk``, ``ph0``, the transmit clocks and the receive phases run,
   then release it. The strobe is enabled from reset and must stay enabled, because the receive
   phases lock to it.
2. Write ``DRIVE`` with the code of the stack distance (01 for the far die, 00 for the near die).
3. Write ``COMMAND`` = 0x07 to trim, search the phase and align every bit in one go.
4. Poll ``STATUS`` until ``busy`` falls. Training succeeded if ``trained`` is set and no flag or
   time-out bit is set. ``TRIM_FLAGS``, ``PHASE_FLAGS`` and ``ALIGNED`` name the bits that failed.
5. Write ``TEST`` = 0x0000 for traffic, or select a PRBS and read each bit's ``ERRORS``.
6. Re-centre (``COMMAND`` = 0x08) as the next section describes.

Training steps
--------------

A command runs the steps it names in the order below, each with its own time-out in core clocks.
A flag or a time-out stops the sequence. After every trim or phase code write, the decisions of
{flush} core clocks are discarded, because the loop from a code write to a counted decision is
about 3.5 core clocks.

{training_table}
Re-centring the phase
---------------------

The sampling window moves with temperature and supply after training, because nothing in the
data path matches the delay from the strobe to the window edge. The model puts the shift of the
window centre between 0 and 105 C at 1.71 and 1.89 V at {by_corner(drift, 0)} ps, against a half
window of {by_corner(half_window, 0)} ps (model). A phase trained at one end of the range
therefore fails at the other.

- Re-centre whenever the temperature or the supply has moved by half of its range since
  training or the last re-centre, and at least every time the drift can have reached 156 ps
  (8 phase codes). This is the largest drift that a re-centre corrects with the widest window
  seen, from the logic bench's case ``recentre_largest_drift``.
- A re-centre that finds its run at an end of the scan, or the word rotated afterwards, raises
  its flag and clears ``trained``. Run the full training again (``COMMAND`` = 0x07).

Error rate
----------

The lane bench compared {by_corner(bits, 0)} PRBS7 bits with {by_corner(errors, 0)} errors through the
whole transistor slice at the far die ({energy_kind}). ngspice transient is noiseless, so a short
run proves no low error rate. The model estimates log10 of the error rate at
{by_corner(ber, 1)}, with Gaussian noise of {by_corner(sigma, 2)} mV rms, {by_corner(jitter, 1)} ps rms
of clock jitter and an offset of {by_corner(offset, 1)} mV, and no other impairment. The largest
residual comparator offset after trim over the mismatch samples is {number(residual, 2)} mV
({residual_kind}).

Limits of these figures
-----------------------

- No figure is from silicon. Every block but the integrator is a schematic with estimated wire
  loads, and the integrator is used as its report's netlist column says.
- The model bench, with the specification's 12 mV offset, runs at the far die only.
- Crosstalk between neighbouring coil pairs, the receive clock generator and the ESD-free pad
  wiring outside the coil model were not simulated.
- The coil pair is the project's own lumped model (4 nH, 12 ohm, 120 fF per winding, 150 fF at
  the receive input). No compliance with a standard is claimed.
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from a sign-off report")
    parser.add_argument("report", help="folder of the sign-off run, such as build/signoff/agocoil")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--draft", action="store_true", help="write a missing figure as pending")
    arguments = parser.parse_args(argv)
    try:
        text = write(Report(arguments.report, arguments.draft), arguments.run, arguments.draft)
    except (DatasheetError, OSError) as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
