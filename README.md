# umbra-gainlaw

umbra-gainlaw is a hard macro on SKY130 that sets the gain of the time-gain-compensation stage in an
automotive ultrasonic park-assist receiver. A control current Ictl of 0 to 90 uA sets x = Ictl / 10 uA,
and the macro sources Iout = 100 uA e^(x-9) into the diode of the gain stage's bias mirror. The output is
dB-linear over 40 dB (1 to 100 uA for x from 4.4 to 9), from 3.0 to 3.6 V and -40 to 125 C. It powers
down to leakage between echo bursts, and a six-bit trim sets its output squarer's offset.

The exponential is the least-squares polynomial

    e^(0.5x) ~ (0.348x)^4 - (0.602x)^2 + 2.306x + 0.1118

with its linear term made 2% higher (2.352x), which centres the error over the corners, in current mode,
squared once more, since e^x = (e^(0.5x))^2. Every signal device is a kit
g5v0d10v5 transistor working in saturation. The squarer is an up-down MOS translinear loop
(VGS1 + VGS3 = VGS2 + VGS4) with a local loop that forces its bias device and a lifted common source for
its grounded pair. SQa, SQb and SQ2 subtract their bias from copies of their own IB sources; SQo, whose
offset the trim sets, subtracts a replica at zero input. Every matched device of the chain is 20 um long.

    ICTL ─► scaler ─┬─ ja ─► SQa ─ u ─► x4 ─► SQb ─ x3 ──── 2·t4 ─┐
                    ├─ j2 ─► SQ2 ─────────────────── x2.5 ─ 2·t2 ─┤ jo = 2·Iy ─► SQo ─ Ix ─► outstage x8.36 ─► OUT
                    └─ j1 = 2·t1 ─────────────────────────────────┤                 ▲
    IREF ─► bias ─── pb pc nb nc, kd = 2·d ───────────────────────┘      trimdac ◄─ TRIM[5:0]
    PD ───► wake ─── pd, pdb to every block; hold keeps OUT steered to VSS until the chain has settled

A cell with input J and bias IB sinks J^2 / (8 IB) at its output. The bias multiples are 4, 6, 2 and 5 of
2.55 uA for SQa, SQb, SQ2 and SQo, and every cell input stays at or below 2.8 IB.

## Results

A clean-clone `.ci/run` of c417e86, the design of this commit but for records, with an empty HOME on an
otherwise idle machine, took 3377 s (56 minutes) and ended SIGNOFF FAIL for gainlaw and SIGNOFF PASS for
the core, whose checks include the drawn core's square law (core_law). Every figure below is from that
run, with the core extracted from its layout (capacitance only) and every other block as schematic.
Each row is the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C),
ff_hot (3.6 V, 125 C) and ff_cold (3.6 V, -40 C), at 3.0 and 3.6 V at every corner where the row says
so, or at tt where the specification names it alone. The corner was kept from that run only for the
rows in `signoff/pending`.

| row | limit | result | status |
|---|---|---|---|
| error_typical (x 4.4 to 9, trim at mid-code, tt) | within 1.0 dB | 0.555 dB | met |
| error_corners (every corner, 3.0 and 3.6 V) | within 1.5 dB | 1.165 dB | met |
| error_mismatch (one-point trim, 30 samples, 27 C) | within 1.5 dB | 1.408 dB | met |
| error_mismatch_hot (125 C with the 27 C code) | within 1.5 dB | 1.685 dB, 1 sample outside | not met |
| error_mismatch_cold (-40 C with the 27 C code) | within 1.5 dB | 1.798 dB, 3 samples outside | not met |
| trim_range, trim_sigma, trim_step | 1 to 62, 8 codes, 2 LSB | inside (46 the highest), 7.37 codes, 1.063 LSB | met |
| wakeup_time, wakeup_overshoot (x = 6) | 10 us, 2 dB | 9.447 us, 1.36 dB | met |
| wakeup_time_x9, wakeup_overshoot_x9 | 10 us, 2 dB | 9.156 us, 0.52 dB | met |
| wakeup_time_x44, wakeup_overshoot_x44 | 10 us, 2 dB | 11.054 us (ss_cold, 3.6 V), 3.41 dB (ff_hot, 3.6 V) | not met |
| wakeup_settled, wakeup_settled_ends | 0.977 to 1.023 | 0.99998, 1.00386 | met |
| pd_entry, pd_entry_ends | 1.0 | 1.0015 (ss_cold, 3.0 V), 1.0 | not met, met |
| biasloss_overshoot, biasloss_drop, biasloss_ictl | 2 dB, 2 dB, 0 V | 0.67 dB, 0.71 dB, 1.86 V | met |
| powerdown_current, supply_current (x = 9, tt) | 1 uA, 800 uA | 0.042 uA, 775.5 uA | met |
| startup (10 us VDD ramp, zero state and a 100 us ramp) | 10 us | 4.98 us | met |
| stability | 10% | 3.24% | met |
| model_agreement, model_ratios, model_mirrors | 0.25 dB, 0.10 dB, 0.10 dB | 0.0118 dB, 0.0897 dB, 0.0098 dB | met |
| span_50db (stretch) | within 1.5 dB | 6.14 dB | not met |
| bandwidth (stretch, tt) | 500 kHz | 172.9 kHz | not met |

The start-up figure holds for IREF and ICTL sources that follow VDD during the ramp: the start-up
bench's sources can drive their pins up to 0.3 V above VDD. A source that stops below its own supply,
such as a PMOS mirror output on the receiver's supply, starts the macro later.

The run failed on two rows outside the pending list: error_mismatch_cold, which the release's new
devices moved by redrawing every mismatch sample, and pd_entry_ends, met at every point, whose pending
row had to go. Both were mended in `signoff/pending` after that run.

The 27 C mismatch row is met since the bias master was resized (Matching record, attempt 5): every IB
is a copy of one master, whose common error Iout follows as IB^-7 at the top of the span, and it fell
from 0.64 to 0.14% sigma. The trim DAC's 12 nA step covers four sigma of SQo's offset. A code trimmed
once at 27 C and held leaves one sample outside the limit at 125 C and three at -40 C. These rows and
the x = 4.4 wake-up and x = 6 PD-entry rows are in `signoff/pending` with their causes.

The drawn core is about 723 by 940 um (layout/core.tcl's summary, 0.68 mm^2 in its bounding box), with
ua's precharge stop in and the d2 precharge sinks out; it passes Magic's DRC and the kit's KLayout deck
and matches its schematic in netgen (`signoff run signoff/core.toml` on the redrawn core, run before the
last records). Its gate area and extracted capacitance were last read on the core before this change
(0.11 mm^2 of gate, 50 pF of wiring). The supply current is under the specification but above the 650 uA design target.
Every row that is not met, and the parts not built yet, are listed with their figures and causes in
`signoff/pending`.

The transfer at tt with the trim at mid-code and the core extracted, from `make transfer`:

![transfer at tt](doc/transfer_tt.png)

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | substrate and ground |
| IREF | input | 10 uA reference, sunk into the macro |
| ICTL | input | control current, 0 to 90 uA, sunk into the macro |
| OUT | output | 1 to 100 uA sourced into the receiver's NMOS diode (up to 1.5 V) |
| PD | input | power-down, active high, 3.3 V CMOS level |
| TRIM[5:0] | input | trim code, static, mid-code 32 is nominal, a higher code lowers Iout |

## Blocks

| block | file | function |
|---|---|---|
| bias | spice/bias.sp | IREF diode and pb master in stacks of 20 um units on their own gate (nm), cascoded PMOS and NMOS distribution (pb, pc, nb, nc, nsense), the constant kd |
| wake | spice/wake.sp | PD sequencing, hold and precharge timer on a kit MIM capacitor, bias-loss sense |
| scaler | spice/scaler.sp | ICTL diode and ratioed cascode mirrors: ja, j2 and j1 |
| squarer | spice/squarer.sp | the up-down squarer loop, the cell with a replica (SQo) and the cell subtracting its own IB copies |
| core | spice/core.sp | SQa, SQb, SQ2 and SQo with the x4 interstage mirror; drawn by layout/core.tcl |
| summer | spice/summer.sp | x3 and x2.5 mirrors into the summing node jo |
| trimdac | spice/trimdac.sp | 63-unit poly string with a binary tap tree and a pair at SQo's loop density, 12 nA LSB |
| outstage | spice/outstage.sp | cascoded PMOS mirror into OUT, steered to VSS during hold |
| gainlaw | spice/gainlaw.sp | top level |

## Use

The project needs ngspice 45, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 and `signoff`, the
sign-off command installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. While rows are pending the run ends in `SIGNOFF OPEN` or `SIGNOFF FAIL`, and `.ci/run`
prints `signoff/pending` first.

    make test        # measurement tests (pytest), the core drawn from layout/core.tcl, then
                     # signoff run signoff/gainlaw.toml and signoff run signoff/core.toml
    make transfer    # typical transfer sweep, writes doc/transfer_tt.png
    make layout      # build/layout/core.mag from layout/core.tcl
    make picture     # doc/core_layout.png from the extracted core (needs KLayout)
    make model       # the model's parameters at eight temperatures, then doc/model.md and its plots
    make datasheet   # the datasheet's plots from the last sign-off run in build/signoff/gainlaw

| configuration | kind | what it judges |
|---|---|---|
| signoff/gainlaw.toml | models | every row of the specification and the project's own rows, with the core extracted from its layout and the other blocks as schematics |
| signoff/core.toml | analog | the drawn core: DRC, LVS, its extraction and the row core_law, and the planted layout fault |
| benches/schematic.toml | models | design benches on the schematic, for the make targets below; no row is judged |
| benches/crossings.toml | models | the same benches at the crossings of the specification's ranges |

A whole `.ci/run` on a clean clone with an empty HOME took 53 minutes on 8 cores for commit ed3b7ea
(3158 s, while another 19-minute job shared the machine), against the 30 minutes aimed at. A clean-clone
run of cea877c, the design before the release's new timer, was stopped after 118 minutes inside its
wake-up runs while other runs shared the machine: eight decks at once run at about a third of their
own speed here, and each deck holds about 1.1 GB and takes about 70 s to load (Design notes, CI time on a
shared machine). The transfer, mismatch and wakeup benches now solve with KLU, about a quarter off their
transient time with the same figures. The run of c417e86 above took 56 minutes on the idle machine,
against the 30 aimed at.

`signoff run signoff/gainlaw.toml --release` was run once, on a clean clone of the design of commit
d50e32e: SIGNOFF FAIL, with the twelve rows then pending open and its lock, faults and every other check
passed. It was not run again. The rows that stand open now are the five rows of `signoff/pending`
(error_mismatch_hot, error_mismatch_cold, wakeup_time_x44, wakeup_overshoot_x44, pd_entry), each with its
figure and cause, and beside them the parts not built: supply supervision, the bias window, the rows
startup_peak, supply_dip and bias_partial, and the bias block's start-up device. None of them has out_of_reach in the lock, which only the lock's owner sets, so no
release can be cut. `signoff run signoff/core.toml --release` ends SIGNOFF PASS.

signoff's tables say "on the schematic" for every row of signoff/gainlaw.toml and write "schematic" in the
netlist column of values.csv, since the configuration is of kind models. The core in those runs is the
extracted one: the run's note lists bias, wake, scaler, summer, trimdac and outstage as simulated from
SPICE, and build/signoff/gainlaw/netlists/core.spice is Magic's extraction with its 2026 capacitors.

`make blocks` runs the block benches (squarer law, step and loop release, headroom, bias, wake, scaler,
summer, the summer's precharge stops, trimdac and outstage) at the five corners and writes
doc/block_benches.md. `make matching` runs the matching decomposition over 30 samples and writes
doc/matching.md. `make crossings` runs each block's shortest bench at the crossings and writes
doc/crossings.md. These take longer than CI allows and are run by hand; their records are committed. The
crossings record was run before the precharge stops on the summing mirrors, the feeds' own cascode gate,
the stronger bias-loss pull-up and the release's new timer, and the block record before the bias
master's resize and the trim DAC's larger step. A crossings run of a design with a supply and bias
supervisor found it holding OUT off at three crossings and at fs, -40 C, so the supervisor was taken
out and that record was not kept (design notes, supervisor); `make crossings` now also runs the wakeup
bench at x = 6 at sf and fs, -40 and 125 C.

The model (gainlaw/model.py) composes the law from block runs of the same corner: the scaler's copies,
each squarer's law over its input range, the summer's gains, the trim DAC's step, the output gain, the
leakage in power-down and .noise of the output. In `signoff run` its bench "model" compares it with a
transfer sweep of the whole macro at each corner (row model_agreement) and prints its mirror-ratio term.

Benches are plain ngspice decks under `benches/`. The transfer and mismatch benches ramp ICTL over
20 ms instead of a DC sweep (see doc/design_notes.md). Python post scripts under `gainlaw/` read the
ASCII raw files that the decks write and print the figures.

## Layout

The core (SQa, SQb, SQ2 and SQo with their bias sources, replica and subtraction mirrors and the x4
interstage mirror) is drawn by layout/core.tcl, which reads spice/core.sp and spice/squarer.sp, places
each finger as a unit device from the kit's generator, and wires the units on metal2 tracks and metal3
drops and spines. Each squarer's matched loop devices (main and replica together) form one
common-centroid array, its matched PMOS sources and mirrors another, with a dummy at both ends of every
row and substrate or well taps above and below it. A long array is folded into an even number of rows
that mirror each other. The cells sit in two banks joined by a bus below them.

![drawn core](doc/core_layout.png)

## Documents

- doc/datasheet.md: the reference manual for users of the macro, with its plots.
- doc/model.md: the model over temperature, the TGC ramp, the noise and the mismatch estimate (generated).
- doc/design_review.rst: the review of the plan, with the bench that covers each case.
- doc/design_notes.md: design failures met, their causes and fixes.
- doc/matching.md: the matching decomposition and the resizing attempts (generated).
- doc/block_benches.md and doc/crossings.md: the block benches at the corners and at the crossings (generated).
