# Design notes

Each entry is a failure met while designing, with its cause and the fix now in the circuit or bench.
Figures are from `signoff sim` runs on the schematic unless stated.

## Squarer

**Output copies ran low.** The copies of Ia and Ib sat near 1.1 V while M4 (a diode at 1.5 to 1.9 V)
and M2 (near 2 V) sat higher, so channel-length modulation left the copies about 1% low at high Ia.
M2 and M4 now have the same NMOS cascode as their copies, so each pair sees one drain voltage.

**Cascode gate tracked the threshold.** A cascode gate stacked from VSS followed VT rather than the
overdrive, and M4 left saturation at ff_hot at full input. The gate stack now sits on the lifted source
node, one stack for each loop, scaled with the cell's bias.

**Lifted source too high when cold.** A wide diode on the lifted source gave 0.82 V at ss_cold. A triode
NMOS gated from the input node gives 0.22 to 0.54 V and follows the overdrive. The floating node's sink
keeps at least 0.24 V of margin.

**Law error grew with the cell's bias.** Wide single devices fell into other width bins of the kit model.
Every device that scales with the bias multiple is drawn as fingers of the unit width (nf), and the three
bias levels now agree within 0.2%.

**Law error.** At L = 8 um moderate inversion of M2 at small Ib (input near 2.8 IB) gave +2.5% of full
scale. Longer channels raise the overdrive, and mobility reduction pulls the other way. L = 12 um is the
compromise, which leaves +0.7% at tt and +1.2 to +1.4% at the hot corners. In the whole macro the law
runs about 2% low at mid input and high at the top, which shows as -0.75 dB of circuit error near
x = 5.8 before centring.

**Local loop oscillated.** The path through M2's PMOS mirror and the input node added two poles. About
2 pF of NMOS gate on the loop's control node (d3) compensates it.

**Feedthrough on small input steps.** A step of J reaches M4 at once, and its linear part is cancelled
only after the loop moves Ib, about 0.3 us later. The cell's step bench shows this as 50 to 70% of the
small change of Ix at J = 0.5 IB. It is a spike, not ringing, and the macro's step row (control to OUT)
is below 1%.

## Bias

**Start-up deadlock.** pb needed nc and nc came from a diode fed by a pb unit, so zero current was a
valid state. pc and nc now come from an uncascoded nb sink and a copy of the pc diode.

**IREF pin overshoot.** Until nc rose, the reference cascode was off and the 10 uA charged the pin to
3.3 to 5 V. A diode-connected NMOS from iref to nc carries that current during start-up and is off once
settled. The pin now peaks at 1.9 to 2.5 V.

**Model length limit.** The kit's model bins stop at L = 20.2 um. The constant kd is one seventh of a unit
from an NMOS series stack, then one eighth in unit PMOS devices, within about 2% at every corner.

**pb slewed for 6 us after power-down.** One unit branch drove about 5 pF of PMOS gates across the macro.
pb now has four unit branches in parallel, and pc three.

**Short PMOS cascodes in the scaler.** With L = 2 um cascodes the ratios moved by 0.55% at a 1.3 V output
at ss_cold. The scaler's PMOS cascodes are L = 4 um (0.01%).

## Output stage and trim

**Fixed cascode bias.** A cascode gate from pc cannot cover 0.1 to 12.5 uA at every corner. The output
stage and summer make their own cascode gates from a w = 5, l = 8 diode on a unit sink.

**Series stacks do not divide exactly in the kit model.** A stack of ten units gave 211 nA instead of
255 nA, and PMOS stacks gave 10 to 23% more than 1/n. The DAC bits are parallel units of one size.

**Output spike on release.** The output cascodes were clamped off during hold, so the unit drains charged
to VDD and dumped into OUT when released (21 dB of overshoot at x = 6). The units now steer into VSS
through a second cascode while hold is high.

**Bump at the switch-over.** With a strong switch on the dump cascode's gate, the dump turned off at
once while pcasout was still slewing down from VDD on its 2.55 uA diode, so both cascodes were briefly off
and the unit drains charged up again (2.2 to 3.4 dB of overshoot). A longer hold made it worse, which
pointed at the switch-over rather than the chain. The dump gate is now released by a weak switch
(two w = 1, l = 20 devices in series), so the dump still carries the units while pcasout comes down,
and the dump's own bias sink is cut once hold falls so that the weak switch can take its gate all the
way to VDD. With one weak device and the sink left on, the dump kept 1.7% of the output at ss_hot
(outstage bench), and with one weak device and the sink cut the overshoot came back to 1.96 dB at
ff_hot.

**Slow trim cells.** The DAC's cell gate carries 95 units at 256 nA. With w = 4, l = 4 units it slewed for
microseconds after power-down, while the fixed sink settled at once, which left +0.3 uA on Ix when OUT was
released (6 dB of overshoot at tt). Units of w = 2, l = 2 settle four times faster. A fixed sink mirrored
from the same cell gate was also tried and settles with the bits, but its NMOS mirror at 256 nA moved the
mid-code balance by about 1 LSB (0.95 dB at tt), so it was dropped.

**Release before the chain settled.** The squarer loops' compensation nodes start from VSS and charge at
IB, so SQa's replica came up last and SQa's output was several times too large until about 3 us after
power-down release. The hold capacitor is 18 x 18 um (it was 14.5 x 14.5 um), which releases OUT after the
chain has settled at every corner.

## Matching

**Trim range.** In the first 30-sample mismatch run the chosen code spread over the whole DAC, with five
samples at code 0 or 63, and the worst sample was 14.9 dB off after its trim. SQo's offset comes mostly
from its loop devices (4 x 12 um fingers, 240 um^2 a device at n = 5), about 40 nA a device and 130 nA in
all over main, replica and copies. Four sigma inside the DAC's 256 nA needs about five times that area,
and the law ties the loop devices to L of about 12 um with the model's length bins ending at 20 um, so
the fix is a change of the cell's geometry, not a size tweak. The rows stay pending with their figures.

## Benches and simulator

**DC sweeps fall back to gmin stepping.** Under the compatibility mode that signoff selects for the kit,
every point of a DC sweep of the macro needed gmin stepping (about 1 s a point, 3 minutes a sweep). The
transfer and mismatch benches ramp ICTL over 40 ms in a transient instead. At tt the ramp matched a DC
sweep within 0.003 dB at every x (run in scratch, both on the schematic).

**Trapezoidal ringing.** The current through OUT's ammeter alternated between 4.2 and 5.4 uA from one
time point to the next at x = 6, with every node voltage steady. The benches use gear integration.

**Centring.** With the squarers' measured law the transfer error at tt ran from -1.13 to +0.18 dB.
The output diode is w = 37.88 against 40 for each unit, which makes the output gain 8.45 and centres the
error. The same knob sets the plan's 0.14 dB centring, so this changes no part of the method.
