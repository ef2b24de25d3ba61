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

**Replica drift at ff and -40 C.** SQo's main loop and its replica differed by 0.28% of 2 IB with no
mismatch at ff_cold (+4.3 dB at x = 4.4). The PMOS cascodes at l = 2 um sat in a model bin that draws 1 to
9% of impact-ionisation current at ff and -40 C, and the two loops did not see it alike. Every PMOS
cascode in the core is now 4 um long, and main and replica agree within 0.005% of 2 IB at every corner.

**Step overshoot from the load gates.** With the loads xp2 and xp4 at w = 50n, l = 20 um the small-step
overshoot through the macro reached 13.2% at ff_hot and 10.5% at ss_hot (limit 10%). Their gate on d2 is a
pole inside the input node's loop, and the overshoot grew along the chain (1.1% on ja, 6.8% on jo).
Halving their width gives 0.4 to 2.3% at every corner. Narrowing the ja mirror as well made its feed
leave saturation at 3.0 V (-3.85 dB at ss_hot, x = 9), so that mirror kept its width.

**Headroom at ss_hot and 3.0 V.** At x = 9 the squarer input nodes sit near 2.43 V (the lifted source at
0.65 V plus VGS4 of 1.78 V), so the ja, j2 and jo feeds, the u copy, xp4c and xk1 lose 0.2 to 0.32 V of
saturation margin and the transfer reads -1.60 dB at 3.0 V against -1.28 dB at 3.6 V. Three changes were
tried. Loop devices twice as wide gave positive margins but an expansive law (+2.9 dB at tt). A wider
lifted-source device (xmv 7.5n) with narrower xp2c, xp4c and xk1 gave every margin positive and the two
supplies within 0.1 dB, but raised the own-source cells' zero-input drift at 125 C from -0.04 to -0.11% of
2 IB (-2.0 dB at ss_hot, -1.86 dB at ff_hot). Putting SQb back on a replica to remove that drift drew
821 uA. The cell stays as it was.

**Feeds stopped at pc plus a threshold.** The scaler's feeds (ja, j2, j1) were cascoded from the shared
pc, so their outputs could rise only to about pc plus a PMOS threshold, 2.1 V at ss_hot and 3.0 V, below
the squarers' inputs at 2.44 V; ja ran 0.74% short at x = 9, about -0.45 dB of Iout. An ideal gate swept
against VDD showed the window in which ja stays within 0.15% of its 3.6 V value at 3.0 V and x = 9: 1.35
to 1.45 V below VDD at ff_hot and ss_hot, 1.6 V or more at ss_cold, which a diode follows. The feeds'
cascodes now take a gate of their own, pf, from a w=4 l=4 diode on a w=2 l=2 sink of about two units
(1.44 to 1.64 V below VDD over the corners; ja at 3.0 V within 0.13% of its 3.6 V value at x = 9,
operating points on the schematic), and are w/l 160 to 480 so that they need about 0.1 V. Doubling the ja mirror as well
would lower its overdrive further, but doubles the gate charge that pa slews after a release, and was not
kept. The transfer at ss_hot and 3.0 V went from -1.70 to -1.56 dB (`signoff sim` transfer, extracted
core); its worst point moved from x = 9 to the dip near x = 5.5 below.

**Centring over the corners.** With the feeds mended, ss_hot at 3.0 V still read -1.56 dB near x = 5.5,
while the positive extreme was +1.03 dB at ff_cold, 3.6 V near x = 8 and the typical curve ran -0.77 to
+0.51 dB. The dip is the cells' law at 125 C (at ss_hot each squarer's output is 1 to 2% under its
typical value for the same input) and about 0.2 dB from the cells at 3.0 V, where xk1 and xp4c are short
of saturation at mid span. A flat raise of the output gain would centre the corners but move the mismatch
samples, whose worst lie high near x = 8.3, by the same amount. The linear term tilts the curve instead:
j1 is 2% above the least-squares ratio, which lifts x = 5 by about 0.35 dB and x = 8 by 0.15 dB (operating
points at five corners, schematic, 3% and 5% also run). Transfer on the extracted core, every corner and
supply: worst -1.26 dB (ss_hot, 3.0 V) and +1.14 dB (ff_cold, 3.6 V), typical -0.43 to +0.63 dB. The trim
target follows the design's own error at x = 4.4 at tt and mid-code, now -0.08 dB (it was -0.42), so that
typical still selects mid-code. The stretch row over x from 3.24 grew (tt 1.75 to 2.21 dB), since the lift
is largest at the low end. The mismatch bench's worst sample went from 1.65 to 1.79 dB (30 samples, whose
draws also moved with the redrawn cascodes): the samples' worst lie high near x = 8.3, and the tilt lifts
them by about 0.1 dB. A gain 0.05 to 0.2 dB lower, worked out on the same 30 sweeps, brings the 27 C worst
to 1.74 to 1.59 dB but the 125 C one from 1.65 to 1.70 to 1.85 dB, and leaves every matching row missed;
it was not taken, and the corners keep their 0.24 dB of margin.

**Interstage gates slewed after a release.** The power-down clamps hold ua (the gate of the u mirror,
about 9,600 um^2) and each cell's d2 (the gate of xp2 and xp4) at VDD. After a release only SQa's output
(0.6 to 4 uA) and M2's current took them down, which lasted up to 15 us at x = 4.4, and OUT overshot by
5.3 dB at the cold corners when the hold let go of a chain still moving. The wake block now gives a
precharge phase (pre) from the release until the hold ramp passes one NMOS gate-source voltage, about
half of the hold (end of the precharge phase, below), during which one unit pulls ua down until its stop
(below). Half a unit for each n also pulled each d2 down at first, and was taken out (below). Three units
on ua took it 0.25 V past its final value at x = 6, and the climb back outlasted the hold at x = 4.4.
At ss_cold and 3.0 V the x = 6 release went from 9.0 us and 5.6 dB to 7.3 us and 0.7 dB.

**Summer input gate at x = 4.4.** SQb's output at x = 4.4 is about 0.7 uA, and it slews the t4 mirror's
gate (four w = 160, l = 20 um devices) from its power-down clamp for more than 10 us at ss_cold. At x = 4.4
the output squarer's result is under 0.5% of its subtraction, so ob must settle to about 0.1% before OUT
is within 1 dB. The x = 4.4 wake-up rows are not met at the slow and cold corners.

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

**Bias loss.** With IREF missing the chain sat half on, and when IREF came back nb overshot to 2 V, pc fell
to 0.4 V and the hold ended about 2 us before the chain settled (15.3 dB of overshoot at tt). While the bias
is lost every block but the bias is now powered down, the bias keeps its own power-down from the pin alone
(pdr, pdrb), the pc and nc drivers are four times wider, and the loss sense sinks three units against a
stronger pull-up (a weak one missed a 1 us drop at ss_hot). The hold capacitor is 30 x 30 um. The overshoot
is now 0.7 dB or less at every corner.

## Supervisor, built and taken out

A supervisor block was built to hold OUT as a lost bias does while VDD or the bias is out of range. Its
output ok cut the sink of the wake block's loss sense, so a low supply or a weak bias discharged the
timer ramp, powered the chain down and clamped ICTL. It ran on copies of pc and drew 2.7 to 3.6 uA.

| part | devices | trip over the sign-off corners |
|---|---|---|
| bias window | 0.4 unit into 1.73 MOhm of res_high_po (w=0.35 l=1733), across the gate of a w=0.42 l=20 NMOS fed 0.2 unit | 77.1 to 93.5% of the nominal bias |
| supply detector | 4 um PMOS switch, 2.55 MOhm of res_high_po and an NMOS diode, copied against 0.2 unit, with 0.04 unit more while low | 2.33 to 2.83 V rising, 2.25 to 2.53 V falling |

(supervisor bench at 3.0 and 3.6 V, schematic.) On the sign-off corners it did its job: the 100 us ramp's
peak fell from +10.5 to 0.29 dB at ff_hot, 3.0 V, a 20 us dip to 1.6 V peaked at most 0.59 dB and was back
within 1 dB in 5.3 to 7.2 us, and a sag of IREF to 75% gave 10.27 dB at ss_hot, 3.0 V against 16.7 dB
(start-up, supply_dip and bias_partial benches, schematic, before the release's new timer). The 100 us
ramp still peaked 3.62 dB at ff_cold, 3.0 V, where the hold ended near 2.7 V on a rising supply, and a
window near 85% cannot keep a sag under 2 dB, since OUT follows the bias as IB^-5.5 at x = 6 until the
trip.

**Window above the nominal bias at the crossings.** The window's trip is the resistor's drop at 0.4 unit
against an NMOS threshold, and the sign-off corners pair slow devices with high resistance and fast ones
with low, so the two trends cancelled there. At ss with the resistors at their low corner (ss_hot_rc_low,
ss_cold_rc_low) the trip lies above the nominal bias, ok never rose, and the hold never ended: the
supervisor bench found neither edge, and the wake, trimdac and start-up benches of `make crossings` found
no end of the hold. At fs, -40 C (3.0 and 3.6 V) and fs, 125 C, 3.0 V the wakeup bench at x = 6 read OUT
near zero after every release, and the wake bench at fs_cold found no end of the hold, while the same
bench without the supervisor ends it 6.16 us after the release (wake bench, fs_cold and ss_hot_rc_low,
schematic, with and without the supervisor). A window whose trip moves with the resistor against a
threshold cannot sit near 85% at every crossing, so the supervisor was taken out of the macro; its next
form needs a reference that does not set the resistor against a device threshold, or a trip low enough
to clear the nominal bias at the worst crossing.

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

**Power-down entry kicked OUT.** The fast pd, pdb and hold edges and the pb boost switching on at entry
pushed OUT up by 8 to 11% for about a nanosecond, through the output cascodes' gate-drain capacitance and
channel charge. The entry is now sequenced: holdb falls first on a slow edge and takes the dump gate down
gently, hold follows, and pd reaches the blocks last, about 0.48 us after the pin. The boost runs only
from a release to the end of the hold. A 0.1 us pulse on the pin reached the dump at ff_cold and brought
OUT back 24% high, so holdb's filter capacitor is 9 x 9 um.

**Trim DAC of PMOS units.** The binary-weighted PMOS units at w = 2, l = 2 sat in weak inversion, about
18% apart each, so a quarter of the samples were not monotonic at the mid-code step. The DAC is now a
string of 63 res_high_po units fed 0.51 uA, a binary tap tree set by the pins, and an NMOS pair at SQo's
loop density between the selected tap and tap 32. It is monotonic by construction, and its steps stay
within 0.95 to 1.07 LSB in every sample. res_xhigh_po was not used, because ngspice loses its
temperature coefficient and can give it a false operating point.

**DAC tracking by accident.** The pair's tail first ran at the edge of saturation, so its current and the
step's temperature ratio came from that edge. A foot diode at 2.04 uA now raises the pair's common source,
and the step follows gm times the string's drop: x1.245 at -40 C and x0.80 at 125 C against SQo's offset
at x1.17 and x0.83, about 6% too large cold and 3% too small hot.

**Slow DAC release.** The string recharged through its junctions on 0.51 uA, 4.5 us after a release
against a 2.5 us hold. Shorter units and a four times larger foot current settle it in about 1.5 us.

**Release before the chain settled.** The squarer loops' compensation nodes start from VSS and charge at
IB, so SQa's replica came up last and SQa's output was several times too large until about 3 us after
power-down release. The hold capacitor was raised from 14.5 x 14.5 um to 18 x 18 um, and later to
30 x 30 um for the bias-loss case.

**Wake-up at ff with the extracted core.** At ff the hold lasts about 7.3 us, and with the dump released
through an l = 16 device OUT was still rising 2.4 us after it (ff_hot, 3.6 V, schematic), which read
10.7 us with the core extracted. An l = 8 device gives 9.7 us on the schematic; l = 6 gained nothing more
and let the entry ratio grow to 1.0025 at ss_cold. With the core extracted (about 50 pF of wiring
capacitance) the release still takes 10.3 to 10.7 us at ff_hot and ff_cold, 3.6 V, so the slower
interstage nodes and not the dump set it there, and wakeup_time is not met.

**ob slewing after the hold (not kept).** With the core extracted the x = 6 release at ff_hot and 3.6 V took 10.69 us.
A diagnostic run of that case to 16 us with the internal nodes saved (scratch, from the sign-off run's own
deck) showed the hold ending 7.3 us after the pin, and OUT then rising for another 3 us at a nearly
constant slope while ob, the gate of the t4 mirror (about 13,000 um^2 of PMOS gate), was still coming down
from its power-down clamp at VDD on SQb's own current: 3.19 V at the end of the precharge, 2.78 V when the
hold ended, 2.65 V settled. A switched sink on ob while pre is high was tried at 1, 1.5, 2, 2.5 and 3 units
(2.55 uA each) on the same decks, each to 22 us: at ff_hot, 3.6 V, x = 6 the release moved from 11.05 to
9.42 us (2 units, by the diagnostic's own measure); at tt, 3.6 V, x = 4.4 from 20.6 us to 16.9 (1.5 units),
12.95 (2), 8.56 (2.5) and 8.61 us (3), but 2.5 and 3 units overshot by 2.85 and 2.97 dB, because the t4
copies overcharge jo while pre lasts; at ss_hot, 3.6 V, x = 9 the release was 10.25 us without the sink and
10.29 us with 2 units. With two units the wakeup bench gave 8.62 us at ff_hot, 3.6 V and 8.13 us at tt
(schematic blocks, core extracted, `signoff sim ... wakeup`), and x = 4.4 settled at both corners but
overshot 10.9 dB at tt, 3.0 V and 3.4 dB at ff_hot, 3.0 V. The whole sign-off run on a clean clone then
met wakeup_time at every corner and supply (worst 9.76 us, ss_hot, 3.6 V), but wakeup_overshoot rose
from 1.85 to 2.07 dB at ff_cold, 3.0 V, on the release after the 1 us pulse, a row that was met before,
and x = 4.4 still missed its rows (15.6 us at ff_cold, 3.6 V; 12.1 dB of overshoot at ss_cold, 3.0 V).
The sink is not kept, so the design stands as before it, with wakeup_time open. Fewer units trade the
overshoot against ss_hot's 0.24 us of margin; a sink that stops at the diode's level, or one timed
apart from pre, is the next thing to try.

**Precharge of ob and o2 with a stop.** The sink on ob now runs while hold is high and stops itself: a
replica of the t4 unit with its gate on ob compares its current with a small reference from nb, and an
inverter cuts the sink once the replica draws more. o2, the gate of the x2.5 mirror (about 5,600 um^2),
has the same stop with a one-unit sink, because with ob brought to its level o2's own slew showed: x =
4.4 overshot 9.4 dB at tt, 3.0 V (diagnostic decks cut from the sign-off wakeup bench, run to 22 us
without signoff's ngspice start-up file, so their figures show the trend only). The block bench
precharge_stop puts the stops 65 to 103 mV (ob) and 68 to 89 mV (o2) above the x = 4.4 levels at the
five corners and both supplies. Three replicas were tried on ob. A w=80 l=20 replica (1,600 um^2)
tracked the t4 diode, but its gate coupled ob's fall into q, which turned only near the x = 6 level at
ff_cold, 3.0 V; with a cascode on pcas its drain was dragged to VSS while it was off and had to be
recharged before q moved; w=16 l=4, the same w/l at a 25th of the gate, keeps the spread and turns in
time. Gated by pre in place of hold, the sink ran out at ff_hot before ob arrived (10.2 us on such a
deck). With the stops, the wakeup bench at every corner and supply (`signoff sim signoff/gainlaw.toml
wakeup`, core extracted) gave wakeup_time 9.77 us worst (ss_hot, 3.6 V) and x = 4.4 settled everywhere
(wakeup_settled_ends 0.995 to 1.003), but wakeup_overshoot rose from 1.85 to 2.10 dB at ff_cold, 3.0 V,
on the release after the 1 us pulse: ua's pull-down, which runs for as long as pre, took ua about 100 mV
under its level there, so u and SQb overshot and pushed ob 13 mV under its level when the hold ended.
ob's slow arrival from above had hidden that before.

**End of the precharge phase.** pre ended when the ramp passed the threshold of an inverter with a wide
NMOS (w=14 l=1 against a w=0.42 l=20 PMOS), near the NMOS VT, and the hold ended on a plain inverter
whose threshold follows VDD. pre then lasted 0.40 to 0.43 of the hold at the hot corners and 0.62 to 0.68
at the cold ones, and at ss_hot the hold grew from 6.57 us at 3.0 V to 7.65 us at 3.6 V (wake block
bench, schematic), so the time left after pre was shortest at 3.0 V and cold, where the overshoot was
worst, and the hold longest at 3.6 V and hot, where the time was. A wider NMOS ended pre earlier
everywhere (w=40: 1.46 dB, but ua's precharge cut short and 10.13 us at ss_hot, 3.6 V), and a second ramp
with an inverter like the hold's gave 3.24 dB at ff_hot, 3.0 V, where pre then ran longer; both were
tried while ua's sink had no stop.

Both ends now sense the same ramp against the same pull-up, a tenth of a pb unit (w=1 l=8). pre ends
when the ramp passes one NMOS gate-source voltage (xmp1n, w=1 l=4), and the hold when it passes two: a
follower (xmsf, w=1 l=4, on a w=0.42 l=8 sink from nsense) takes one off the ramp ahead of a sense
device like pre's (xms1n), so pre takes a fixed share of the hold and neither follows VDD. With that
threshold higher than the old inverter's at 3.0 V, the ramp's source went from w=2 to w=2.63. The first
version stacked the sense device on a diode, so sx fell only to the diode's voltage, about 1 V, and the
inverter after it drew 21 uA once the hold had ended (supply bench at tt, x = 9: 796.1 against 774.5
uA). The wakeup runs below were made with that version, whose hold was within 1% of the present one at
every corner; with the follower the same bench gives 8.93 us and 0.82 dB at ss_hot, 3.6 V and 9.45 us
and 0.75 dB at ss_cold, 3.0 V (x = 6, extracted core), against 8.95 us and 9.50 us with the diode. The wake block bench (`signoff sim benches/schematic.toml wake --corner C --at
vdd=3.0,3.6`, schematic) gives:

| corner | hold at 3.0 V | hold at 3.6 V | pre's share |
|---|---|---|---|
| tt | 6.51 us | 6.28 us | 0.48 to 0.50 |
| ss_cold | 7.66 us | 7.40 us | 0.48 to 0.50 |
| ss_hot | 6.99 us | 6.87 us | 0.49 |
| ff_hot | 5.22 us | 5.04 us | 0.49 to 0.51 |
| ff_cold | 5.78 us | 5.44 us | 0.48 to 0.51 |

A shorter hold was tried for x = 4.4 at ss_cold, 3.0 V, which takes 10.86 us with this one (wakeup
bench, extracted core): with the ramp's source at w=3.2 (hold 6.78 us there) it took 9.68 us, and at
w=3.6 (6.20 us) 8.83 us, both with the diode version above. But w=3.6 let OUT go before the
chain had settled at the fast corners (hold 4.0 to 4.7 us there): 9.94 dB at x = 4.4 and 4.19 dB at
x = 6 at ff_hot, 3.6 V, and 3.54 dB at x = 4.4 at ff_cold, 3.6 V. An NMOS threshold makes the hold 1.5
times longer at ss_cold than at ff_hot, more than the chain's own settling moves, so w=2.7 stays. At
x = 4.4 the hold is then too long at ss_cold and too short at ff_hot, where the release after the long
power-down takes 11.03 us and overshoots 3.36 dB at 3.6 V (x = 6 there: 6.76 us, 0.33 dB). A hold that
follows the chain's PMOS gates as well as the NMOS threshold is the next thing to try.

Both sense nodes are held at VDD in power-down, while pb is off, so the hold cannot end at the release.
After the hold the two sense devices carry their pull-ups and the follower its sink, since the ramp is
then at VDD: the supply bench reads 775.5 uA at tt, x = 9, 1.0 uA more than with the old timer.

**Stop on ua's precharge.** ua's sink ran for the whole of pre however close ua already was, so after a
0.6 to 1 us pulse, which leaves the u mirror's gate near its level, it took ua about 100 mV under it, and
u and SQb overshot (wakeup_overshoot_x44 3.95 dB at ff_cold, 3.0 V, after the 1 us pulse, in the
sign-off run of the previous design). ua now has a stop like ob's: a replica of the diode (w=10 l=4,
about half of its w/l) with its gate on ua draws against a w=0.42 l=20 unit from nb while pre is high,
and an l=2 inverter cuts the sink once the replica draws more. With the timer above, and the d2 sinks
still in (taken out below), the wakeup bench on the extracted core (`signoff sim signoff/gainlaw.toml
wakeup --corner C --at vdd=V --at ictl=I -j 1`) gives:

| corner, supply | x | release time | overshoot |
|---|---|---|---|
| ff_cold, 3.0 V | 4.4 | 8.12 us | 0.27 dB |
| ss_hot, 3.0 V | 4.4 | 9.25 us | 0.84 dB |
| ff_cold, 3.0 V | 6 | 7.45 us | 0.04 dB |
| ss_hot, 3.6 V | 6 | 8.95 us | 0.80 dB |
| ss_cold, 3.0 V | 6 | 9.50 us | 0.75 dB |
| ss_hot, 3.6 V | 9 | 8.43 us | 0.01 dB |

The previous sign-off run had read 11.16 us and 3.95 dB at x = 4.4 (ss_hot and ff_cold, 3.0 V), 9.70 us
and 1.36 dB at x = 6 (ss_hot, 3.6 V and ff_cold, 3.0 V) and 9.13 us at x = 9, as worst over the corners.
The 0.75 to 0.84 dB figures come from the release after the new 0.5 us pulse, which is shorter than pd's
delay (0.70 to 0.77 us), so only the dump moves and OUT comes back within 0.1 us.

**Mixed-process corners.** sf at -40 C and 3.0 V had overshot 2.41 to 2.43 dB at x = 6 before ua's
stop and the timer above. The wakeup bench at x = 6 at the four mixed corners of benches/crossings.toml
(`signoff sim benches/crossings.toml wakeup --corner C -j 1`, schematic, with the diode version of the
hold sense; its rows run each corner at 3.0 and 3.6 V) gives:

| corner | 3.0 V | 3.6 V |
|---|---|---|
| sf, -40 C | 7.42 us, 0.02 dB | 7.30 us, 0.04 dB |
| fs, -40 C | 7.83 us, 0.01 dB | 7.69 us, 0.01 dB |
| sf, 125 C | 8.11 us, 0.56 dB | 8.09 us, 0.01 dB |
| fs, 125 C | 8.91 us, 0.73 dB | 8.89 us, 0.00 dB |

The entry reads 1.0025 at fs, -40 C, 3.0 V (kick at the start of the dump, below) and 1.0000 elsewhere.

**d2 precharge taken out.** Each loop's d2 had a sink of half a unit for each n, gated by pre with no
stop, like ua's. With ua's stop and the timer above, the wakeup bench on the extracted core was run with
and without those sinks (`signoff sim signoff/gainlaw.toml wakeup --corner C --at vdd=V --at ictl=I -j 1`,
the second from a copy of the design without xpd2 and xpd2s), at the worst corner of each row:

| corner, supply, x | with the d2 sinks | without |
|---|---|---|
| ss_hot, 3.0 V, 4.4 | 9.25 us, 0.84 dB | 9.42 us, 0.67 dB |
| ff_cold, 3.0 V, 4.4 | 8.12 us, 0.27 dB | 8.25 us, 0.15 dB |
| ss_hot, 3.6 V, 6 | 8.95 us, 0.80 dB | 9.00 us, 0.82 dB |
| ss_cold, 3.0 V, 6 | 9.50 us, 0.75 dB | 9.49 us, 0.75 dB |
| ss_hot, 3.6 V, 9 | 8.43 us, 0.01 dB | 8.42 us, 0.01 dB |

No row needs them, and the release moves by 0.17 us at most, so they are taken out with the pre port
of the squarer cells, ten devices fewer in the drawn core. A stop on each d2 would have added seven
devices to each of the five loops.

**Precharge sinks on nb, and OUT during a bias drop.** With the ob and o2 sinks at w=8 l=8 and w=4 l=8
(about 100 um^2 of gate on nb), the biasloss bench at ss_hot read 7.05 dB on the return after the 1 us
drop, against 0.13 dB before. The ngspice deck of that case with the internal nodes saved showed the
cause, and a behaviour no row measures: during the 1 us drop OUT rises from 4.2 to about 10 uA with the
hold still low, since the loss sense trips only at the end of the drop; which of the chain's currents
falls first was not looked at. The extra gate slowed nb's fall so that the sense tripped about 20 ns
later, which moved OUT's peak past the return, where biasloss_overshoot starts to look; in the design
before the peak, about 10 uA, fell just before it. The sinks are now w=2 l=2 and w=1 l=2, with the same
w/l, and the row reads 0.10 dB at ss_hot again (ss_hot, ss_cold and ff_cold run). Their switches were
l=0.5 at first, and their leakage at ff_hot moved the summer bench's x3 ratio at 0.3 uA from 0.05 to
0.19%; they are l=2 now, and it reads 0.053%. The rise during the drop was listed in signoff/pending
under biasloss_drop, since no row measured OUT before the reference returned.

**The loss sense tripped at the end of a 1 us drop.** The sense's pull-up is a stack of four long PMOS
gated from VSS, and was about one unit: 1.0 uA at ss_hot, 3.0 V to 2.7 uA at ff_cold, 3.6 V against
the sink's three units of 2.55 uA, so at ss_hot nb had to fall to 13% before the hold started again,
which took the whole 1 us drop. With the feeds on pf (above), the chain kept more of its input while the
bias fell, OUT rose to 13 uA instead of 10 uA before the hold came, and its fall was still under way at
the return edge: biasloss_overshoot read 5.02 dB at ss_hot. A pf sink of less gate on nb (w=2 l=2) did
not change it. The pull-up is now twice as wide (2.0 to 5.35 uA), so the sense trips at about 27 to 70% of nb's units over
the corners; at ss_hot the hold is up 0.1 us or more before the drop ends. The drop now has a row of its
own, biasloss_drop: OUT's peak while IREF is away, above its settled value before the drop, at most
2 dB. The biasloss bench at all five corners (schematic with the extracted core) reads 1.01 to 1.89 dB
there (tt worst) and 0.12 to 0.79 dB on the arrivals. The wider pull-up adds 1 to 2.7 uA of supply
current while running, and none in power-down, where nb's sink is off.

**Kick at the start of the dump.** The entry row had been put down to a slow tail of the trim string.
A deck cut from the wakeup bench at ss_cold, 3.0 V, x = 6 (extracted core, internal nodes saved, run in
scratch) shows OUT, the string and ga flat to 1e-6 before every entry, and the kick inside the entry.
holdb falls about 0.25 us after the pin at about 30 V/us there, and xkpde, a PMOS follower with its well
at VDD, takes pcasdump down with it until it stalls at holdb plus its threshold, 1.93 V with the body
effect. That is above where the dump devices conduct (the unit drains sit at 2.64 V), so nothing is
dumped, but the fall couples through the dump devices' overlap capacitance into the unit drains: OUT dips
by 25% for about 0.1 us and comes back 0.15% above its value before hold rises (about 0.5 us after the
pin) and starts the dump, so the entry reads 1.0015. The entries into the 0.5, 1 and 10 us pulses show it,
since the 0.1 us pulse ends before holdb moves. The 1 us window after the entry had also taken in the
release of the new 0.5 us pulse (1.0968 at ss_hot, 3.6 V), so the window now ends at the next release.

Tried and not kept: xkpde with its well on pcasdump, so that it follows holdb down past the dump's
threshold, and holdb's pull-down at l=8 in place of l=2 for a slower edge. The entry read 1.0000 at
ss_cold, 3.0 V, x = 6, but the release after the 0.5 us pulse, which the deeper dump now reaches before
PD falls again, overshot 1.62 dB there against 0.75 dB without the change (wakeup bench, extracted core,
from a copy of the design). pd_entry and pd_entry_ends stay listed.

**Release after a 0.5 us pulse.** A pulse shorter than pd's delay (0.70 to 0.77 us) raises holdb and
hold but never powers the blocks down, so the dump starts and is let go again without the precharge and
the hold that follow a full power-down. OUT comes back within 0.1 to 0.3 us and overshoots: 0.75 to 0.84
dB at x = 6 (ss_hot, 3.6 V; ss_cold, 3.0 V) and 2.64 dB at x = 4.4 at ss_cold, 3.0 V, where OUT is about
1 uA (wakeup bench, extracted core). No other release in the bench overshoots by more than 0.3 dB. The
cause inside the output stage was not looked at, and wakeup_overshoot_x44 is listed with it.

## Matching

**Offsets through the chain.** The first 30-sample run missed the mismatch row by far (15.3 dB), with
the chosen code spread over the whole DAC. The decomposition showed that SQa's and SQb's offsets act like
a gain error that peaks near x = 6 and passes the one-point trim untouched. Four resizing attempts
(every matched device at L = 20 um, subtraction from each cell's own IB sources in SQa, SQb and SQ2, more
current in SQa and SQb, narrower loads) took the residual sigma from 2.0 to 0.50 dB and the worst trimmed
sample to 1.29 dB from the nominal design, with the table in the Matching record (Resizing attempts).
The budget needs about 0.30 to 0.34 dB. Current lowers the variance only as 1/I, which would take the
chain far past 800 uA, and stacks would cut only the PMOS share while tripling the gate on pb, which the
wake-up cannot slew in 10 us. The mismatch rows stayed unmet after these four attempts. The fifth, on
the bias master below, met the row at 27 C.

**Common error of the bias master.** Every cell's IB is a copy of pb, so the mismatch of the
reference diode, the pb master and the pb diode moves every IB together, and the one-point trim at
x = 4.4 leaves it at the top of the span, where Iout goes as about IB^-7. With those devices at
L = 8 um the bias_master bench read 0.66% sigma of IB (30 samples, tt, schematic). They are now 20 um
units, in stacks of three (w = 15) for the reference diode and its twelve master branches, and the
pb diode is twelve units of the cells' own IB source and cascode, which keeps the copy ratio within
0.02% at the five corners without a trimmed width. The bench now reads 0.14% (30 samples) and 0.13%
(150 samples). Stacks of two gave 0.16% over 150 samples.

The first resize kept the reference diode's gate on nb. Its 16,800 um^2 of added gate had to be charged
from zero by the 10 uA reference after every power-down, and the hold ended 3.4 us later (ss_hot, 3.6 V,
x = 6). The reference diode and the master now have a gate of their own, nm, which stays up in
power-down on the reference current, with the diode's cascodes bypassed until about 2 us after a
release. nb is a cascoded unit diode fed by four copies of the cells' IB unit, and the loss sense and
the pb boost take nsense, a unit diode fed from pc, because nb comes up only after pb. The boost now
ends with the precharge phase. Cut when the ramp tripped, its old unit geometry left pb 1 mV off the
master's level, and OUT came out of the hold 14% high at x = 9 (wakeup_time_x9 10.1 us at ss_hot, 3.6
V). With the large capacitance on nm a 1 us drop of the reference sagged nm by only 0.2 V, which the
loss sense did not see, and OUT overshot by 31 dB on the return (biasloss, ss_hot). The pin now reaches
nm through 60 kOhm, so a lost reference pulls the pin 0.6 V below nm at once, and a small inverter on
the pin clamps nsense. A clamp on nb itself kicked OUT up by about 13 dB before the hold started (a deck
cut from the biasloss bench, ss_hot), and cutting nb's feed instead read 2.07 dB at tt. With nsense
clamped, biasloss_drop reads 0.24 to 0.72 dB at the five corners. This departs from the specification's
power-down of the bias distribution, which clamps every gate to a rail: nm is held near its level by the
reference's own current instead, while every branch from VDD is still cut (powerdown_current 0.044 uA at
ff_hot).

**Centring after the bias resize.** The old pb diode (w = 10, l = 8) let the cells' sources run about
0.2% above their design current, and the law had been centred on that. With the master's copy ratio
exact the typical error at tt moved from -0.40 to +0.61 dB to -0.26 to +0.85 dB (transfer bench, tt,
core extracted), which would have eaten the margin of the mismatch row at the top of the span. The
master's stacks are 0.3% wider and the output diode 1% wider (gain 8.36 in place of 8.45), which gives
-0.47 to +0.56 dB at tt, -1.16 dB at ss_hot and 3.0 V and +0.87 dB at ff_cold and 3.6 V. The trim
target follows the design's own error at x = 4.4, now -0.15 dB.

**SQo's offset against the trim range.** With SQo's devices at L = 20 um its offset sigma is 87 nA, and
the DAC's 8 nA step gave only -261 to +253 nA, 2.9 sigma. Over the 30 mismatch samples the chosen codes
spread with a sigma of 9.21 codes (21 to 55). The string current is now 0.86 uA, a copy of 0.32 of the pb
unit in place of 0.2, so the step is 12.1 nA and the DAC spans -387 to +376 nA at tt (trimdac block bench,
schematic), which holds four sigma (348 nA) in the half range. A longer unit resistor was not tried,
because it adds both resistance and junction capacitance to a string that recharges on the same current
after a release. The trim search alone on the same 30 samples (tt, core extracted) now picks codes 24 to
47 with a sigma of 6.14 codes, and the largest step is 1.08 LSB. The cost is resolution at the trim point,
where one code moves Iout by 0.78 to 0.89 dB against 0.55 to 0.62 dB before, so the trim's residue at
x = 4.4 reaches 0.42 dB. The pair's wider swing compresses the end codes a little more (smallest step 0.91
LSB at ss_cold, 0.96 before), and the step over the whole range moves x1.22 at -40 C and x0.82 at 125 C,
against x1.24 and x0.80 before. The string settles within 1.4 to 2.2 us of a release at the five corners,
inside the 4.95 us hold.

## Benches and simulator

**DC sweeps fall back to gmin stepping.** Under the compatibility mode that signoff selects for the kit,
every point of a DC sweep of the macro needed gmin stepping (about 1 s a point, 3 minutes a sweep). The
transfer and mismatch benches ramp ICTL in a transient instead, first over 40 ms and now over 20 ms (ramp
length, below). At tt the 40 ms ramp matched a DC sweep within 0.003 dB at every x (run in scratch, both
on the schematic).

**Slow fallback of every operating point.** No operating point of the macro converges by the direct
Newton iteration (still open after 2000 iterations at tt, x = 3.2), so each one falls back to dynamic
gmin stepping. With every node given its solution as a .nodeset the iteration converges in 5 steps. With
the nodes of the core, the scaler or the trim DAC left free and every other node set it still fails, and
with those of the bias, wake, summer or output stage left free it converges in 19 to 36 steps, so the
trouble lies in the squarer loops, the scaler's mirrors and the trim DAC. The cost came from itl2, which
caps every gmin step and was set to 500 for the DC sweeps of the block benches. The stepping then took
3102 iterations at tt (14 s), and 805 (4.8 s) with the default. The sign-off configuration no longer sets
itl2, and benches/schematic.toml, whose block benches sweep DC, keeps it. The new operating points are
the old ones within 19 uV at every node and within 2e-7 of Iout, at x = 3.2 at tt and at x = 4.4, 6 and 9
at tt, ss_hot and ff_cold (the largest differences on the wake block's boost columns, whose sinks are
cut). Gmin stepping starts from zero whether or not the direct iteration ran first, so these figures hold
with and without noopiter. The other benches printed the same figures at tt within 0.1% (biasloss
settle_us 7.2726 to 7.2774 us the largest), and the wake-up and model benches the same at ss_hot. Tried
and not kept, at tt and x = 3.2: noopiter (704 iterations, but the powered-down start of the wake-up
bench converges directly in 43 iterations and took 548 under it, and the wake-up figures moved by up to
0.2% and 0.01 dB), gminsteps=10 (the spice3 ladder failed and fell to source stepping), gminsteps=0
(source stepping, 14,091 iterations), rshunt=1e12 (2329 iterations, and it moved Iout by 0.003 dB), KLU
(1156 iterations in 3.3 s, but only 5% faster on the wake-up transient) and .nodeset on one block at a
time. A start from uic was not tried again.

**Ramp length.** The ramp lags the static transfer in proportion to its speed. The reference is a deck on
the same netlist (core extracted) that holds ICTL at x = 3.24, 4.4, 4.8, 5.5, 6.2, 7, 8, 8.8 and 9 for 1
ms each and reads Iout at the end of each hold. The middle and the end of every hold agree to seven
digits. A 10 ms ramp with 5 us steps read -0.0134, -0.0111 and -0.0162 dB at x = 4.4 at tt, ss_cold and
ss_hot (corner supply), and -0.0039 to -0.0047 dB at x = 9, and the 40 ms ramp a quarter of that. The
transfer and mismatch benches now ramp over 20 ms with 50 us steps (424 points against 2018). Their worst
difference from the static points is -0.0075 dB at tt, -0.0064 dB at ss_cold and -0.0088 dB at ss_hot,
each at x = 4.4 (`signoff sim` transfer at the corner's supply, core extracted). At x = 3.24, the low end
of the stretch span, it is -0.0104 dB at tt. Steps of 100 us added 0.003 dB at tt. Points 0.015 apart in
x left the first point of the stretch span up to 0.015 above x = 3.24, where the error is steep, and
moved that figure by 0.03 dB, so the ramp has corners at x = 3.241, 4.401 and 9 that put a point at each
end of the spans. The transfer figures moved by at most 0.004 dB (err_peak_db 0.6096 to 0.6076 dB at tt,
1.2631 to 1.2667 dB at ss_hot and 3.0 V, 0.6768 to 0.6749 dB at ss_cold and 3.0 V, 1.1411 to 1.1392 dB at
ff_cold and 3.6 V). The mismatch bench with two samples kept its codes (30 and 55), trim steps and
residues, and its errors at 27, 125 and -40 C grew by 0.003 to 0.004 dB.

**Cost of a sign-off run.** The table gives one run of each bench at tt (`signoff sim
signoff/gainlaw.toml BENCH --corner tt -j 1`, core extracted, two runs at a time on a machine shared with
other jobs; the mismatch bench with --samples 2), as ngspice's time in the run folder, before and after
the changes in this section. The model bench and the transfer bench at tt run again under the faults.

| bench | runs | s a run, before | s a run, after | CPU s, before | CPU s, after |
|---|---|---|---|---|---|
| transfer | 11 | 53 | 12 | 583 | 132 |
| mismatch | 30 | 207 | 91 | 6210 | 2730 |
| wakeup | 30 | 103 | 72 | 3090 | 2160 |
| powerdown | 5 | 19 | 9 | 95 | 45 |
| supply | 1 | 23 | 10 | 23 | 10 |
| startup | 5 | 155 | 86 | 775 | 430 |
| step | 5 | 84 | 38 | 420 | 190 |
| model | 5 | 119 | 75 | 595 | 375 |
| bandwidth | 1 | 25 | 6 | 25 | 6 |
| biasloss | 5 | 112 | 79 | 560 | 395 |
| all | 98 | | | 12376 | 6473 |

`signoff run` hands the 98 runs, in the order of the rows, to as many workers as the machine has cores.
On 8 cores that gives 1579 s for the rows before and 837 s after if every corner ran as fast as tt, and
the faults add about 270 and 180 s (model_mirrors reruns the model bench at five corners on four cores).
The slow corners take 15 to 30% longer than tt (transfer, 61 to 69 s against 53 s before). The rows of
the recorded clean-clone run of ed3b7ea took 2688 s with another job on the machine, 1.7 times this
estimate. At that ratio the whole `.ci/run` comes to about 30 minutes, and to about 20 minutes at the
speed of tt. No whole run has been made since. The mismatch sample now spends about 50 s of its 91 s in
the trim search, and steps of 1 us there gained 5 s while moving Iout at some codes by 0.1%, so it keeps
0.5 us. At the wake-up bench the operating points are now a small share of the 72 s, and saving only
the vectors that the post reads changed no figure. Steps of 40 ns cut its points from 5653 to 3562 but not
its time (tt, 3.0 V) and moved the overshoot by 0.04 dB, so its steps stay at 20 ns. In the model bench
80 us steps on the block and macro ramps moved agree_db by 1.1% at tt and 2.9% at ss_hot and were not
kept. A whole `signoff run signoff/gainlaw.toml` of the design with the resized bias master then took
2058 s for its rows with two 30-sample runs and other wake-up runs on the same 8 cores (load about 13),
so the idle figure is still an estimate.

**CI time on a shared machine.** A clean-clone `.ci/run` of cea877c started on an idle machine, with
two helpers' niced runs joining it a few minutes later, was stopped after 118 minutes, inside its wake-up runs and before its verdict. Each
mismatch sample took 666 to 1067 s in it against about 220 to 350 s alone (copies of sample 1's deck run
outside CI while the machine was loaded), and each wake-up run 993 to 1712 s against 314 to 475 s, so eight
runs at once share the machine at about a third of their own speed. A deck holds about 1.1 GB and takes
about 70 s to load before its first analysis. KLU in place of Sparse cut the mismatch sample's transient
time from 138 to 102 s with every figure equal to 1e-6 dB, and the wake-up run's from 290 to 196 s with
the settling time 0.007 us shorter (ss_hot, 3.6 V), so the transfer, mismatch and wakeup benches use it. 100 us
steps on the three sweeps and a 4 us hold in the trim search moved the worst error by 0.003 dB and the trim
residue by 0.013 dB, and 50 ns steps at the wake-up bench moved the settling time by 0.025 us; none of
these was kept.

**Start-up bench read a wrong state as settled.** A trim pin source written as
`v(vdd) * {floor(code/1)-2*floor(code/2)}` is pasted without parentheses, so TRIM0 to TRIM4 sat at 73.6 to
4.6 V and the start-up settled 7.3 dB low, and the post settled each case against its own end. The bits
have parentheses, and every start-up case is now judged against a reference run at a steady supply.

**Loop bench bias too weak.** With one 2.55 uA unit as the bias stand-in, the pb net (about 36,000 um^2 of
gate) recovered from the release kick with a 10 us time constant and every cell read a 14 us settle. The
loop bench's stand-in is ten units at the same density, as the bias block's drivers are.

**Matching bench clipped.** A sample with SQo's offset at -157 nA clipped the output to zero below
x = 5 at code 32, and the bench's trim after the sweep could not restore it. The matching bench now
cancels SQo's zero-input offset before each sample's sweep, so that it measures the chain's offsets.

**Operating points of the trim search.** Each transient of the mismatch bench starts with an operating
point that falls back to gmin stepping (about 19 s at first, 5 s since itl2 is no longer set), and
raising itl1 or gminsteps did not help. A start from uic ended in a wrong state at 1.5 mA. The search
steps every code in one transient, so a sample costs four operating points.

**Trapezoidal ringing.** The current through OUT's ammeter alternated between 4.2 and 5.4 uA from one
time point to the next at x = 6, with every node voltage steady. The benches use gear integration.

**Centring.** With the squarers' measured law the transfer error at tt ran from -1.13 to +0.18 dB.
The output diode is w = 37.88 against 40 for each unit, which makes the output gain 8.45 and centres the
error. The same knob sets the plan's 0.14 dB centring, so this changes no part of the method.

**Core bench ratios.** After the resize the core bench still fed SQa with the old ja ratio (0.079 of
ICTL against 0.316) and SQb with a square scaled for the old IB, and read 30 to 49% of law error at four
corners. The bench now takes the scaler's present ratios and SQb's input as ja^2 / 20.4 uA.

**Scaler and summer bench ratios.** The same resize left the scaler bench judging ja against 0.079 of ICTL
and the summer bench judging t4 as x6, so `make blocks` printed 300% and 50% ratio errors at every corner
while the macro's transfer was right. The benches now take the drawn ratios (ja 0.316 of ICTL, t4 x3, with
ob swept to 13 uA, its value at x = 9), and read 0.007 to 0.020% and 0.03 to 0.06%.

## Layout

**Latch-up tap distance.** Fingers of 50 um (xp2, xp4, xr1, xr2) and 40 um (replica cascodes) failed
Magic's LU.2 and LU.3 (diffusion within 15 um of a tap), since the taps run above and below each row.
Every device of the core has fingers of 24 um or less, set by nf in the schematic.

**Core area.** Placed in a single stack of rows with one spine column per net, the core came to 1.2 by
1.2 mm for 0.13 mm^2 of gate. Rows are now folded at 300 um (a matched array is cut into an even number of
rows that mirror each other), nets whose spans do not overlap share a spine column, and the cells sit in
two banks joined by a bus below them. The core of this design is 717 by 968 um for
0.11 mm^2 of gate, and its extraction adds about 50 pF of wiring capacitance across all nets.

## Model

**A vector named like a node.** The model's block deck first made the vector oo, SQo's output current,
and read SQo's node voltage as v(oo) after it; ngspice then took v(oo) to be the new vector, so the trim
run was set to a level of microvolts. The deck now copies the voltage into voo before any current
vector is made.

**No AC value on the noise input.** .noise needs an AC magnitude on its input source, and the fixture's
ICTL source has none, so the first noise run failed. The noise deck sets it with
`alter @ictl_src[acmag] = 1` before the analysis, which leaves the fixture as the other benches use it.

**Cost of a noise point.** Each .noise point starts from an operating point that falls back to gmin
stepping (about 1 min 45 s under load); itl1 did not shorten it, and dropping itl2 did (11 s for the
noise deck at tt, Benches and simulator). The model bench takes one point (x = 6) in CI and `make model`
three (x = 4.4, 6 and 9).

**Mirror-ratio row.** The polynomial's coefficients as made differ from the design's ones (now the
least-squares ones with the linear term 2% higher) by 2.9 to 10.4% over the corners (quartic term, evaluated at x = 6.7), mostly through the squarer laws, which the
output gain and trim partly absorb; a limit on them would have been chosen after the fact. The model's
row is instead its mirror-ratio term against the plan's 0.10 dB budget for mirror ratios at every corner.

**A fault aimed at a row that already fails.** The summer fault was first aimed at model_ratios, which
fails without it at ss_hot and 3.0 V (0.54 dB, the ja copy of Ictl out of saturation), and the fault
check refused it: a row that fails on the clean design can catch nothing. The model now also prints the
term of the summing mirrors and the output gain alone, with the scaler's copies as measured (0.004 to
0.011 dB over the corners), under the row model_mirrors, and the fault is aimed there. model_ratios
stays; since the feeds took their own cascode gate it is met (0.095 dB at ss_hot, 3.0 V), with little
margin, so the fault stays on model_mirrors.
