# umbra-gainlaw datasheet

umbra-gainlaw is a hard macro on SKY130 that sources a current exponential in its control current. It
sets the gain of the time-gain-compensation (TGC) stage of an automotive ultrasonic park-assist
receiver: the receiver ramps the control current after each burst, and the gain stage's bias, and so
its gain in dB, follows the ramp linearly.

    Iout = 100 uA · e^(x − 9),   x = Ictl / 10 uA

The output is dB-linear over 40 dB, from 1 uA at x = 4.4 to 100 uA at x = 9, at 8.69 dB per unit of x
(0.869 dB per uA of Ictl). The macro runs from 3.0 to 3.6 V and −40 to 125 °C, powers down to leakage
between bursts, and carries a six-bit trim of its output squarer's offset.

Every figure in this sheet names the run that made it and says whether it comes from the schematic,
the extracted core or the model. "Sign-off run" means `signoff run signoff/gainlaw.toml`, with the core
extracted from its layout (capacitance only) and the other blocks as schematic, and "clean-clone run"
the sign-off run inside a clean-clone `.ci/run` of c417e86, the design of this sheet but for its
records. The transistor figures are from ngspice 45 with the SKY130 models under `$PDK_ROOT`. The
Results table and the wake-up and trim figures come from the clean-clone run. `make datasheet` drew the
transfer, mismatch and wake-up plots from the sign-off run of cea877c, the design before the release's
new timer and precharge stops, run in a worktree. The release's new devices redrew every mismatch
sample between the two runs, and 30 samples resolve a worst-of-30 figure to about 0.2 dB.

## How it works

The macro builds e^(x/2) as the least-squares polynomial

    f(x) = (0.348 x)^4 − (0.602 x)^2 + 2.306 x + 0.1118

with its linear term made 2% higher (2.352 x), which centres the error over the corners, in current mode
and squares it once more, since e^x = (e^(x/2))^2. A scaler copies Ictl three times
(ja, j2 and j1). SQa and SQb in cascade, with a ×4 mirror between them, make the quartic term; SQ2 makes
the quadratic; j1 is the linear term and a bias-derived current kd the constant. The summer adds them
into jo = 2 Iu f(x) with Iu = 0.2 uA. SQo squares jo, and the output stage mirrors SQo's current into OUT
with a gain of 8.36.

Each squarer is an up-down MOS translinear loop (VGS1 + VGS3 = VGS2 + VGS4) on g5v0d10v5 devices in
saturation, with L = 20 um in every matched device. A cell with input J and bias IB sinks J^2 / (8 IB).
SQa, SQb and SQ2 subtract their quiescent current with copies of their own bias sources; SQo subtracts
a replica at zero input, whose offset the trim sets.

| block | function |
|---|---|
| bias | IREF diode and pb master in stacks of 20 um units, cascoded PMOS and NMOS distribution, the constant kd |
| wake | PD decode, release sequence with hold and precharge on a MIM capacitor, loss-of-bias sense |
| scaler | ICTL diode and ratioed cascode copies ja = 0.316 Ictl, j2 = 0.154 Ictl, j1 = 0.094 Ictl |
| core (drawn) | SQa, SQb, SQ2, SQo with bias sources, replica and the ×4 mirror |
| summer | ×3 mirror on SQb's output, ×2.5 mirror on SQ2's, summing node jo |
| trimdac | 63-unit poly string with a binary tap tree, 12 nA steps into SQo's output |
| outstage | cascoded PMOS mirror, gain 8.36, steered to VSS during the hold |

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | substrate and ground |
| IREF | input | 10 uA reference, sunk into the macro |
| ICTL | input | control current, 0 to 90 uA, sunk into the macro |
| OUT | output | 1 to 100 uA sourced into the receiver's NMOS diode (up to 1.5 V) |
| PD | input | power-down, active high, 3.3 V CMOS level |
| TRIM[5:0] | input | trim code, static; mid-code 32 is nominal and a higher code lowers Iout |

## Operating conditions

| quantity | range |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | −40 to 125 °C |
| IREF | 10 uA, source resistance 1 GΩ or more |
| ICTL | 0 to 90 uA, source resistance 1 GΩ or more |
| OUT load | NMOS diode, 0 to 1.5 V |

The sign-off corners are tt (3.3 V, 27 °C), ss_cold (3.0 V, −40 °C), ss_hot (3.0 V, 125 °C), ff_hot
(3.6 V, 125 °C) and ff_cold (3.6 V, −40 °C), with resistance and capacitance high at the slow corners and
low at the fast ones. The transfer and wake-up rows also run at 3.0 and 3.6 V at every corner.

IREF sets every squarer's bias, and Iout goes as about IB^-7 at the top of the span. 1% more IREF
moves Iout by -0.26 dB at x = 4.4, -0.49 dB at x = 6.15 and -0.67 dB at x = 8.8 (matching bench,
injection on the nominal design, tt, schematic), and the one-point trim at x = 4.4 removes only the
first. The receiver must therefore hold IREF within ±0.3% of its value at trim over temperature,
supply and life to keep this term within 0.2 dB of the law's error. In power-down IREF keeps flowing
into the reference diode, which holds its gate (nm) near its operating level so that the wake-up
does not wait for the reference to charge it.

## Transfer law

![transfer at every corner](transfer_corners.png)

The error against 100 uA e^(x − 9) at tt is −0.47 to +0.56 dB over the 40 dB span with the trim at
mid-code (sign-off run of cea877c, whose transfer chain is the one of this design, extracted core;
−0.49 dB at 3.0 V, +0.57 dB at 3.6 V). Its shape is the polynomial's own set by the output gain and
tilted by the linear term, which is 2% above the least-squares one. Over every corner and supply it
runs from −1.16 dB (ss_hot, 3.0 V) to +0.87 dB (ff_cold, 3.6 V) in the same run. The spread comes
mostly from the square-law factor of the cells, which at 125 °C leaves each squarer's output 1 to 2%
under its typical value, and, at ss_hot and 3.0 V, about 0.2 dB from cascode-gate sources inside the
cells that are short of saturation at mid span.

![transfer at tt](transfer_tt.png)

## Trim

The trim adds or removes a current of 12.1 nA per code at SQo's output, over −387 to +376 nA (block
bench trimdac at tt, schematic), which covers ±4.4 sigma of SQo's 87 nA offset and moves Iout most at
the low end of the span. The receiver trims once, at x = 4.4 (Ictl = 44 uA) and 27 °C: it steps the
code until Iout is nearest 1.00 uA · 10^(−0.15/20), the design's own error there at mid-code (transfer
bench at tt, extracted core), and stores the code. Over 30 mismatch samples every chosen code was inside
1 to 62, 46 the highest, with a sigma of 7.37 codes, and the largest step between neighbouring codes
was 1.063 LSB (clean-clone run, mismatch bench, extracted core). One code moves Iout by 0.78 to
0.91 dB at x = 4.4, so the trim leaves up to 0.45 dB there. That residue is a current at SQo's output
and falls as 1/Iout along the span, to about 0.01 dB at x = 8, where the worst samples peak.

The DAC's step follows SQo's offset over temperature in part: it moves ×1.22 at −40 °C and ×0.82 at
125 °C (block bench trimdac), against ×1.17 and ×0.83 for SQo's offset, which the hot and cold mismatch
rows include.

## Power-down and wake-up

PD high cuts every branch from VDD and clamps the internal gates but the reference diode's, which IREF
keeps near its level (Operating conditions); OUT falls to leakage. PD low releases the bias first, then
the chain, and OUT last, after a hold timed by a bias current into a MIM capacitor. For about half the
hold (pre) the interstage gates ua, ob and o2 are pulled down, each by a sink that stops itself once a
replica of its mirror's unit shows the gate near its level, so a gate that a short power-down left near
its level is not disturbed. pre ends when the timer ramp passes one NMOS gate-source voltage and the hold
when it passes two, so pre takes 0.48 to 0.51 of the hold at every corner and supply, and the hold lasts
5.0 to 7.7 us (wake block bench, schematic). A bias lost while running (IREF missing or dropped) restarts
the hold, so OUT stays held until the bias returns. The loss sense trips when the bias has fallen to
about 27 to 70% of its value over the corners, so a partial loss of IREF is not seen, and nothing
watches VDD: on a slow supply ramp OUT follows the supply up before it settles (Results).

At x = 6 OUT is within 1 dB of its final value at most 9.45 us after PD falls, with at most 1.36 dB of
overshoot, and x = 9 takes at most 9.16 us with 0.52 dB (clean-clone run, wakeup bench with a long
power-down and pulses of 0.1, 0.5, 1 and 10 us, extracted core, every corner at 3.0 and 3.6 V). At
x = 4.4, where SQo's result is under 0.5% of its subtraction, OUT takes up to 11.05 us (ss_cold, 3.6 V)
and overshoots up to 3.41 dB (ff_hot, 3.6 V) in the same run, since the NMOS-threshold hold is 1.5 times
longer at ss_cold than at ff_hot, too long for x = 4.4 at the one and too short at the other. A receiver
that starts its burst at the low end of the gain law should release PD about 12 us before it needs the
output.

A PD pulse shorter than pd's delay (0.70 to 0.77 us) starts the dump but never powers the chain down,
so the release after it has no precharge and no hold. The wakeup bench's 0.5 us pulse ends in such a
release, and the figures above, the worst of every release, bound it, but its own time to within 1 dB
was not recorded. A receiver should allow the full wake-up time after a PD pulse of any length.

### Pins in power-down

The supply current in power-down excludes the pins. IREF flows on into the reference diode, which holds
the reference gate for the wake-up above, and ICTL flows to VSS through the clamp that keeps the pin
inside the rails while the bias is off. At ff_hot with both sources on, the powerdown bench reads
0.044 uA from VDD, 10.0 uA into IREF and 90 uA into ICTL at x = 9 (`signoff sim signoff/gainlaw.toml
powerdown --corner ff_hot`, extracted core, on the design before the release's new timer, which draws
nothing in power-down). IREF must stay on through power-down, since the wake-up figures assume it; a
reference that arrives with the release is the late-reference case of the biasloss bench. ICTL may be
switched off with PD to save its current. The benches keep it on through power-down, and a release
into an ICTL that starts with PD's fall was not run.

The plot below is from the sign-off run of the design before the release's new timer and stops
(long power-down and 0.1, 1 and 10 us pulses, extracted core); it has not been redrawn for this design.

![wake-up at x = 6](wakeup_corners.png)

## Results

Each row is the worst over the five corners, and over 3.0 and 3.6 V where the row says so, in the
clean-clone run (56 minutes with an empty HOME on an otherwise idle machine). That run ended SIGNOFF
FAIL on error_mismatch_cold, then missing from the pending list, and on a pending row under which
nothing failed; the pending list was brought to the run afterwards. The corner of a row was kept from
that run only where the row is judged at one corner or stands in the pending list, so the other rows
give "every corner".

| row | limit | result | where | from | status |
|---|---|---|---|---|---|
| error, x 4.4 to 9, mid-code, typical | within 1.0 dB | 0.555 dB | tt | extracted core | met |
| error at every corner and supply | within 1.5 dB | 1.165 dB | every corner, 3.0 and 3.6 V | extracted core | met |
| error after one-point trim, 30 samples, 27 °C | within 1.5 dB | 1.41 dB | tt | extracted core | met |
| the same at 125 °C with the 27 °C code | within 1.5 dB | 1.69 dB, 1 sample outside | tt, sample 17 | extracted core | not met |
| the same at −40 °C with the 27 °C code | within 1.5 dB | 1.80 dB, 3 samples outside | tt, sample 21 | extracted core | not met |
| trim code range | 1 to 62 | inside, 46 the highest | tt, 30 samples | extracted core | met |
| trim code sigma | 8 codes | 7.37 codes | tt, 30 samples | extracted core | met |
| largest step between codes | 2 LSB | 1.063 LSB | tt, 30 samples | extracted core | met |
| wake-up to within 1 dB, x = 6 | 10 us | 9.45 us | every corner, 3.0 and 3.6 V | extracted core | met |
| wake-up overshoot, x = 6 | 2 dB | 1.36 dB | every corner, 3.0 and 3.6 V | extracted core | met |
| wake-up at x = 9 | 10 us, 2 dB | 9.16 us, 0.52 dB | every corner, 3.0 and 3.6 V | extracted core | met |
| wake-up at x = 4.4 | 10 us, 2 dB | 11.05 us (ss_cold), 3.41 dB (ff_hot) | 3.6 V | extracted core | not met |
| settled current after release, x = 6 | within 0.2 dB | 0.99998 of the held value | every corner, 3.0 and 3.6 V | extracted core | met |
| settled current after release, x = 4.4 and 9 | within 0.2 dB | 1.00386 of the held value (0.033 dB) | every corner, 3.0 and 3.6 V | extracted core | met |
| OUT after PD rises against before, x = 6 | 1.0 | 1.0015 | ss_cold, 3.0 V | extracted core | not met |
| the same at x = 4.4 and 9 | 1.0 | 1.0 | every corner, 3.0 and 3.6 V | extracted core | met |
| bias loss: overshoot | 2 dB | 0.67 dB | every corner | extracted core | met |
| bias loss: OUT while IREF is away | 2 dB | 0.71 dB | every corner | extracted core | met |
| bias loss: ICTL pin below VDD | 0 V or more | 1.86 V | every corner | extracted core | met |
| power-down supply current | 1 uA | 0.042 uA | every corner | extracted core | met |
| supply current at x = 9, 3.3 V, 27 °C | 0.8 mA | 0.7755 mA | tt | extracted core | met |
| start-up after a VDD ramp (IREF and ICTL sources that follow VDD during the ramp; a source that stops below its supply starts it later) | 10 us | 4.98 us | every corner | extracted core | met |
| overshoot on small ICTL steps | 10% | 3.24% | every corner | extracted core | met |
| model against transistors, x 4.4 to 9 | within 0.25 dB | 0.0118 dB | every corner | model and extracted core | met |
| model's mirror-ratio term, x 4.4 to 9 | within 0.10 dB | 0.0897 dB | every corner | model from the extracted core | met |
| model's term for the summing and output mirrors | within 0.10 dB | 0.0098 dB | every corner | model from the extracted core | met |
| 50 dB span, x 3.24 to 9 (stretch) | within 1.5 dB | 6.14 dB | every corner, 3.0 and 3.6 V | extracted core | not met |
| control bandwidth at x = 6 (stretch) | 500 kHz | 172.9 kHz | tt | extracted core | not met |
| drawn core's square law (core configuration) | within 2% | signoff/core.toml ended SIGNOFF PASS in the same `.ci/run`; its figure was not kept | every corner | extracted core | met |

The rows not met are listed with their causes in the pending list of the project
(`signoff/pending`). The 27 °C mismatch row is met since the bias master was resized: every IB is a
copy of one master, and its common error, which Iout follows as IB^-7 at the top of the span and which
the one-point trim does not see, fell from 0.64 to 0.14% sigma (matching record, attempt 5). The law
was then recentred, with the output gain 1% lower, which moves every sample at 125 °C 0.09 dB down. A
code trimmed once at 27 °C and held does not keep every sample within 1.5 dB at 125 °C or at −40 °C.

The plot below is from the sign-off run of cea877c, on samples drawn before the release's new devices,
and has not been redrawn for this design.

![mismatch samples after trim](mismatch_samples.png)

## Matching and crossings

The matching bench (`make matching`, schematic, 30 samples at tt) splits the residual error after trim
into its sources and predicts every sample from its own readings. The residual sigma peaks at
0.37 dB at x = 6.05, and the sources taken together account for 100 to 107% of it from x = 5 to 9.
SQa's and SQb's offsets carry two thirds of the variance at the peak, SQa's error growing with its
input a tenth, and the ja copy of Ictl and the output gain most of the rest. The bias master's common
error, which carried 65% before its resize, is now 0.2% of it (matching record).

Each block's shortest bench was run once at the crossings that no sign-off corner covers: fast and
hot at 3.0 V, slow and cold at 3.6 V, and resistors and capacitors at their high corner with fast
devices and their low corner with slow ones (`make crossings`, schematic, the crossings record). That
run predates the precharge stops on the summing mirrors, the wider precharge-phase threshold, the feeds'
own cascode gate, the stronger bias-loss pull-up, the bias master's resize and the release's new timer
and stops, and was not repeated on this design. The wake-up at x = 6 at sf and fs, -40 and 125 C, 3.0 and
3.6 V released within 8.91 us and 0.73 dB (wakeup bench on benches/crossings.toml, schematic, with the
hold sense in an earlier form within 1% of the present hold).

At the six crossings every block kept its function: the squarer law within 1.64% (ss_hot_rc_low), the
scaler's copies within 0.13% and the summer's mirrors within 0.065%, the trim DAC's step at 5.2 to
12.4 nA with every step between 0.95 and 1.02 LSB, the hold at 4.6 to 7.2 us, and the start-up row met
(2.96 to 4.88 us). On the slow VDD ramp of the start-up bench OUT peaks 4 to 26 dB above its final value
while the supply is still rising, and settles before the ramp ends.

## Model

The model (gainlaw/model.py) composes the law from the blocks as the macro makes it:

    Iout = G(x) · ( SQo(jo) + Itrim(x) + (code − 32) · step )
    jo   = m3 · SQb(4 · SQa(ja)) − m2.5 · SQ2(j2) + j1 + kd
    ja, j2, j1 = ratio · Ictl

Each squarer is its ideal law J^2 / (8 IB) times a factor measured over its input range, and each ratio,
the constant kd, the trim DAC's step and the output gain are measured too, all in block runs of the same
corner with the chain opened at SQo's input (the model bench, `signoff sim signoff/gainlaw.toml model`).
The error terms are the mirror ratios against their design values, each squarer's threshold mismatch as
the translinear analysis predicts (Wide Range High Precision CMOS Exponential Circuit Based on Linear
Least Squares Approach, Sec. 5), the trim's residue of half an LSB, the leakage in power-down against
temperature, and the output noise from .noise.

Against a transfer sweep of the whole macro on the extracted core at the same corner, the model agrees
within 0.012 dB (row model_agreement, limit 0.25 dB):

| corner | model against transistors | mirror-ratio term | summing and output mirrors | ×3 and ×2.5 gains | trim step | quartic coefficient | VDD current in power-down | noise at x = 6, 30 to 80 kHz |
|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 0.0048 dB | 0.006 dB | 0.004 dB | 2.9990, 2.4992 | 12.24 nA | 0.01413 (-3.7%) | 1.9 nA | 8.94 nA rms |
| ss_cold, 3.0 V, −40 °C | 0.0090 dB | 0.023 dB | 0.007 dB | 2.9979, 2.4976 | 15.59 nA | 0.01423 (-3.0%) | 1.6 nA | 8.75 nA rms |
| ss_hot, 3.0 V, 125 °C | 0.0118 dB | 0.090 dB | 0.010 dB | 2.9967, 2.4962 | 10.25 nA | 0.01336 (-8.9%) | 19.8 nA | 8.99 nA rms |
| ff_hot, 3.6 V, 125 °C | 0.0013 dB | 0.009 dB | 0.006 dB | 2.9997, 2.5001 | 9.22 nA | 0.01376 (-6.2%) | 43.5 nA | 9.04 nA rms |
| ff_cold, 3.6 V, −40 °C | 0.0014 dB | 0.026 dB | 0.008 dB | 3.0005, 2.5011 | 13.91 nA | 0.01442 (-1.7%) | 2.0 nA | 8.82 nA rms |

Every column is from the model bench at the five corners in the sign-off run of the design of this
commit, which judged the agreement and the two ratio terms.

The polynomial's coefficients as made, evaluated at x = 6.7, miss the design's ones (the least-squares
polynomial with its linear term 2% higher) by 2.3 to 8.9% over the corners, the most in the quartic
term at ss_hot, through the squarer laws; the output gain and the transfer rows judge their effect.
At ss_hot and 3.0 V the ja copy of Ictl is within 0.13% of its 3.6 V value at x = 9 (operating points, schematic) now that its feed
has a cascode gate of its own, and the model's mirror-ratio term is 0.090 dB against the plan's
0.10 dB budget (it was 0.54 dB with the feeds on the shared cascode gate).

With its parameters at eight temperatures from −40 to 125 °C (tt, 3.3 V, `make model`), the model gives
the law's error over temperature, a 5 ms TGC ramp and the leakage:

| temperature | peak error, x 4.4 to 9 | VDD current in power-down |
|---|---|---|
| −40 °C | +0.78 dB at x = 7.91 | 1.77 nA |
| −15 °C | +0.71 dB at x = 7.95 | 1.80 nA |
| 0 °C | +0.66 dB at x = 7.98 | 1.82 nA |
| 27 °C | +0.56 dB at x = 8.04 | 1.93 nA |
| 55 °C | −0.59 dB at x = 5.16 | 2.35 nA |
| 85 °C | −0.74 dB at x = 5.23 | 4.42 nA |
| 105 °C | −0.84 dB at x = 5.31 | 9.73 nA |
| 125 °C | −0.88 dB at x = 5.48 | 27.43 nA |

![model over temperature](model_temperature.png)

Along a 5 ms ramp of Ictl from 44 to 90 uA at 27 °C the output follows the exponential within −0.46 to
+0.56 dB, at a slope of 7.71 to 9.23 dB per unit of x against 8.69 (model, quasi-static; the 173 kHz
control bandwidth adds 0.007 dB of lag on this ramp).

![TGC ramp](model_tgc_ramp.png)

From the loop areas and the kit's 8.2 mV·um, the model puts the squarer loops' share of the mismatch at
58 to 66% of what the matching bench measured for SQa, SQb and SQ2; the rest comes from each cell's IB
sources and output copies. With the bench's own source sigmas (each cell's whole offset, the errors
that grow with its input, the common and own IB errors, the ratios and the output gain) the model's
sensitivities add to 0.439 dB at x = 6.05, against the bench's own sum of 0.446 dB there, and the bench
measures 0.367 dB, which its sources taken sample by sample give within 1%. The trim's half-LSB
residue alone is 0.26 dB per sigma at x = 4.4, since one code moves Iout by about 0.84 dB there. The
figures are in the model record, section Mismatch (`make model`, tt, core extracted).

## Noise

Output current noise from .noise of the whole macro at tt, 27 °C, with the core extracted (model bench,
`make model`). The figures include the flicker noise of the kit's models.

| x | Iout | noise, 30 to 80 kHz | signal to noise |
|---|---|---|---|
| 4.4 | 0.99 uA | 7.7 nA rms | 42.2 dB |
| 6 | 4.88 uA | 8.9 nA rms | 54.7 dB |
| 9 | 104.2 uA | 42.3 nA rms | 67.8 dB |

![noise density](model_noise.png)

## Area and layout

The drawn core is about 723 by 940 um (0.68 mm² in its bounding box, from its layout script's summary).
Its 0.11 mm² of gate and 50 pF of wiring capacitance were read on the core before ua's precharge stop
was added and the d2 precharge sinks taken out. It passes Magic's DRC and matches its schematic in netgen (core configuration,
`signoff run signoff/core.toml`). Each squarer's loop devices, main and replica together, form one
common-centroid array with dummies at the row ends; the matched PMOS sources and mirrors form another.
The other blocks are schematic and not yet drawn.

![drawn core](core_layout.png)
