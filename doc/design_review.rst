Design review
=============

The architecture was reviewed before circuit work against the specification's
corners, budgets and start-up cases. Each row is a failing case that the review
showed for the first plan, the fix carried into the design, and the bench or
run that now covers it. A second review added the rows marked R2. Rows 10 to 19
came from a review of the first whole-macro schematic, 20 to 25 from a review of
the revised plan, 26 and 27 from slips planted in copies of the schematic,
28 to 35 from a review of the closed schematic with the drawn core, 36 and 37
from slips planted in copies of that design, and 38 from a check of the
datasheet and README against the recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - SQb needed an input of 2.27 IB and a directly fed SQa 3.7 IB at x = 9,
       past the 2 IB limit of the square law.
     - serious
     - Interstage gains (x8 after SQa, x6 and x2.5 into the summing node) keep
       every cell's input J at or below 2.8 IB, which is 1.39 IB in the plan's
       terms (J is twice the plan's Iin).
     - squarer bench, input swept to 1.4 IB at three bias levels; transfer at
       every corner
   * - 2
     - With both grounded loop devices on VSS, the floating node sat 23 mV
       above VSS in SQo and its sink had no headroom.
     - serious
     - The grounded devices share a lifted source node, so the floating node
       stays at or above it and its sink keeps saturation margin.
     - squarer bench prints margin_mv at every corner; transfer at ss_cold and
       ss_hot
   * - 3
     - SQo's offset sigma of 113 to 254 nA left the 10 nA, six-bit trim at 1.2
       to 2.8 sigma, and NMOS DAC cells in weak inversion add their own error.
     - serious
     - LSB of 8 nA over -256 to +248 nA, PMOS DAC cells, large SQo devices.
     - mismatch bench prints each sample's trim code; a code of 0 or 63 is a
       range failure
   * - 4
     - On power-down release the chain followed ICTL before the bias settled,
       giving 2 dB of overshoot at a bias level of 0.96.
     - serious
     - The wake block holds the output cascode off until a bias-derived
       current has charged a MIM capacitor past an inverter's threshold.
     - wakeup bench at x = 6 (rows) and x = 9 (recorded), every corner
   * - 5
     - At L = 4 um and 0.5 V of overdrive the squaring law moved by 2% from tt
       to ff_hot, 0.5 to 0.9 dB through the chain.
     - serious
     - Loop devices of long channel at about 0.35 V of overdrive; ss_hot
       corner added.
     - squarer bench prints the law error per corner; transfer at every corner
   * - 6
     - No bench showed that the cells' local loops are stable.
     - serious
     - Stability row on small ICTL steps, and a step bench for the cell loop.
     - step bench (row stability); squarer step bench
   * - 7
     - A 10 M ohm source on ICTL takes about 0.11 uA at x = 9, where the pin
       sits at 1.07 to 1.18 V (scaler block bench), and moves Iout by about
       0.1 dB, which a bench would charge to the circuit.
     - minor
     - Bench sources of 1 G ohm and 1 pF, and x taken from the measured pin
       current.
     - bench fixture; transfer reads the ICTL pin current
   * - 8
     - The output constant was 0.32 dB high instead of the 0.14 dB that
       centres the polynomial.
     - minor
     - G = 8, Iu = 0.2 uA, IBo = 12.75 uA.
     - transfer at tt
   * - 9
     - The supply budget left out the interstage mirrors and replicas and
       came to 720 to 800 uA.
     - serious
     - Iu = 0.2 uA and G = 8 halve the chain's currents.
     - supply bench at tt
   * - R2-1
     - A trim set at 27 C leaves SQo's offset uncancelled at 125 C and -40 C,
       because the offset follows SQo's gm while the DAC's LSB stays fixed.
     - serious
     - The DAC's step is now gm of a pair at SQo's loop density times a poly
       string's drop, and follows the offset within about 6% cold and 3% hot.
       The rows still miss, mostly from the offsets of the chain.
     - mismatch bench, rows error_mismatch_hot and error_mismatch_cold
   * - R2-2
     - The DAC's -256 to +248 nA misses 4 sigma of SQo's offset once every
       replica and mirror device is counted, and no row checked it.
     - serious
     - SQo's devices are 20 um long. Its offset sigma is 87 nA, so trim_sigma
       misses (about 9 codes against 8), while every code of the 30 samples
       stays inside the range.
     - mismatch bench, rows trim_range and trim_sigma
   * - R2-3
     - The offsets of SQa, SQb and SQ2 pass through the chain untrimmed and
       can alone exceed the mismatch row.
     - serious
     - Separated by the matching bench and reduced in four recorded attempts,
       see rows 10 and 21.
     - mismatch bench, row error_mismatch; matching bench
   * - 10
     - Mismatch: 15.3 dB worst of 30 after the trim, about 2 dB of residual sigma near x = 6.2. SQa's offset is 70% of the variance, SQb's 16%, the ja copy 7%, and they act as a gain error that the trim at SQo cannot remove.
     - serious
     - Partly fixed. Four recorded resizing attempts (L = 20 um, subtraction from each cell's own IB sources, more current in SQa and SQb) bring the residual sigma to 0.50 dB and the worst sample to 1.29 dB from nominal. The budget of 0.30 to 0.34 dB needs about three times more current than 800 uA allows. error_mismatch stays unmet.
     - error_mismatch; matching bench (make matching, Matching record)
   * - 11
     - With the 27 C code held, SQo's offset moves x1.16 at -40 C and x0.85 at 125 C while the fixed LSB moves the other way.
     - serious
     - The DAC's step is gm of a pair at SQo's loop density times a poly string's drop: x1.245 and x0.80 against the offset's x1.17 and x0.83. The rows still miss, mostly from the 27 C samples.
     - error_mismatch_hot and error_mismatch_cold
   * - 12
     - At ss_hot, 3.0 V and x = 9 the squarer input nodes sit near 2.4 V and the feeds, xp4c and xk1 are in triode: -0.86 dB at 3.0 V against +0.06 dB at 3.6 V.
     - serious
     - In part. The scaler's feeds now have a cascode gate of their own and stay within 0.15% of their 3.6 V values; xp4c and xk1 inside the cells are still short of saturation, about 0.2 dB at mid span, since three cell changes that restore it cost more at 125 C than they save. The linear term's 2% centring takes up the rest, and error_corners is met (design notes, Feeds stopped at pc plus a threshold; Centring over the corners).
     - error_corners at both supplies; headroom bench at ss_hot and ss_cold
   * - 13
     - ff at -40 C gives +4.25 dB at x = 4.4.
     - serious
     - ff_cold corner added. The PMOS cascodes moved out of the l = 2 um model bin whose impact-ionisation current split main and replica.
     - error_corners at ff_cold; squarer bench at ff_cold
   * - 14
     - Release after a short power-down overshoots 2.0 to 2.6 dB, and 11 dB at x = 4.4.
     - serious
     - The release is the same for any PD history: the chain is clamped and the hold restarts on every power-down, and a precharge phase pulls the interstage gates down during the hold; the gates of the two summing mirrors are pulled down until a replica of each mirror's unit stops the sink above its x = 4.4 level.
     - wakeup_time and wakeup_overshoot; wakeup_time_x44, wakeup_overshoot_x44, wakeup_time_x9, wakeup_overshoot_x9
   * - 15
     - Entering power-down kicks OUT to 45 to 49 uA for about 5 ns at x = 6.
     - serious
     - The entry is sequenced: holdb first on a slow edge, then hold, then pd about 0.48 us after the pin. pcasout is never clamped.
     - pd_entry
   * - 16
     - IREF missing or dropped, then back: OUT spikes to 0.57 to 0.79 mA, and an ideal ICTL source drives the pin to 45 to 150 V.
     - serious
     - A bias-loss sense powers the chain down and restarts the hold, and clamps ICTL to VSS. The bench's control source has a compliance clamp.
     - biasloss_overshoot, biasloss_drop and biasloss_ictl
   * - 17
     - The supply bench counted the load mirror's copy as the macro's current.
     - minor
     - The load's copy has its own bench supply.
     - supply_current
   * - 18
     - Wire loads sat only on the top-level nets.
     - minor
     - Estimated loads inside the scaler, bias and wake blocks. The core is extracted from its layout in every sign-off bench.
     - every bench; core_law on the extracted core
   * - 19
     - The self-biased bias block's start-up had no row, and a VDD ramp passed 8.8 dB over final at ff_hot.
     - minor
     - Row startup: 10 us ramp, zero state and a 100 us ramp, each against a reference at a steady supply.
     - startup
   * - 20
     - The matching target left only 0.3 dB for the systematic error.
     - serious
     - Target taken as a peak sigma of 0.30 to 0.34 dB. Not reached, see 10.
     - error_mismatch; matching bench
   * - 21
     - With VT-only mismatch width cancels in a current offset.
     - serious
     - Levers from sigma I/I proportional to 1/(L sqrt(I)): length, current and fewer devices, each attempt recorded.
     - matching bench, Matching record
   * - 22
     - Working the cells nearer their law's range drops the low device to 4% of IB.
     - serious
     - Inputs stay within 1.4 IB at x = 9.
     - squarer bench; transfer at ss_hot and 3.0 V
   * - 23
     - The DAC's PMOS units are non-monotonic in about a quarter of samples, and longer PMOS sources make pb six times heavier.
     - serious
     - String DAC, monotonic by construction, with every step within 1.07 LSB in 30 samples; the trim search tries every code. pb has a boost of sixteen unit branches during the hold.
     - trim_step; wakeup and startup
   * - 24
     - At ff_cold SQo's main and replica differ by 0.28% of 2 IBo.
     - serious
     - PMOS cascodes at 4 um. The difference is 0.0041% of 2 IB or less at every corner.
     - squarer bench at every corner; error_corners at ff_cold
   * - 25
     - About 140 uA counted as free against 800 uA with no margin.
     - minor
     - The resize kept the supply under 780 uA.
     - supply_current
   * - 26
     - With a squarer loop's compensation left out, OUT oscillates at 8 to 11 MHz after a release, seen only as a slow wake-up.
     - serious
     - The wakeup bench compares the settled current with the same x held from the operating point, and the loop bench releases every loop from power-down at every corner (ripple 150 to 270% with the compensation removed, none with it).
     - wakeup_settled; loopstep bench (make blocks)
   * - 27
     - Removing the bias block's start-up device moved no figure.
     - minor
     - The startup bench also starts from the zero state and at a 100 us ramp.
     - startup
   * - 28
     - The worst mismatch sample (1.79 dB) carried a flat gain error from x = 6.5 to 9.
       The bias master (IREF diode, pb master and pb diode at L = 8 um) gave every IB
       a common error of about 0.70% sigma, and Iout goes as IB^-7 at the top of the
       span, which the one-point trim at x = 4.4 does not see.
     - serious
     - Reference diode and pb master in stacks of three 20 um units, pb diode of
       twelve units of the cells' own IB source, on a gate of their own (nm). The
       bias_master bench reads 0.14% of IB (30 samples, tt, schematic), and the
       matching bench's common IB term fell from 0.64% to 0.14%. The worst of 30
       samples after the trim was 0.98 dB in the sign-off run of cea877c and
       1.41 dB on the samples that the release's devices redrew (clean-clone run
       of c417e86), core extracted in both.
     - error_mismatch (lock); bias_master and matching benches (matching record,
       attempt 5)
   * - 29
     - Each cell's error that grows with its input (M4 against M4c where M2 runs near
       0.1 IB) was not read by the zero-input offsets, so the record's sources
       explained 0.37 of the 0.50 dB measured.
     - serious
     - The matching bench reads every cell's error at its input of x = 8.8 against
       J^2 / (8 IB) with the sample's own IB, the common IB, each cell's own IB and
       the output gain, and predicts every sample from its own readings. The sources
       taken together are 100 to 107% of the measured sigma over x = 5 to 9. No resize
       of M4 and M4c was made.
     - matching bench (make matching), matching record
   * - 30
     - The trim covered +-256 nA against SQo's offset sigma of 87 nA (+-2.9 sigma), and
       the chosen codes spread with a sigma of 9.21 codes.
     - serious
     - The string current is 0.32 of the pb unit, so the step is 12.1 nA and the DAC
       spans -387 to +376 nA (trimdac bench, tt, schematic), +-4.4 sigma. The step at
       x = 4.4 is printed in dB (trim_step_db), 0.78 to 0.91 dB in the sign-off run, so the
       residue at the trim point reaches about half of that.
     - trim_sigma, trim_range, trim_step (project rows)
   * - 31
     - A clean-clone .ci/run took 47 to 53 minutes against the 30 aimed at.
     - minor
     - The transfer and mismatch ramps are 20 ms with 50 us steps, within 0.0088 dB of
       static points at tt, ss_cold and ss_hot, and the sign-off configuration no
       longer sets itl2, which tripled every gmin-stepping fallback.
     - CI time recorded in the README
   * - 32
     - The ua and d2 precharge sinks ran for the whole of pre however close the
       gate already was, pre ended on an NMOS threshold and the hold on one that
       followed VDD. After a 0.6 to 1 us pulse ua ended 100 mV and ob 203 mV
       under their levels, and sf at -40 C and 3.0 V overshot 2.41 to 2.43 dB
       at x = 6.
     - serious
     - ua's sink has a replica stop like ob's and o2's, and the d2 sinks are
       taken out. pre ends when the timer ramp passes one NMOS gate-source
       voltage and the hold when it passes two, against the same pull-up, so
       pre is 0.48 to 0.51 of the hold and the hold no longer grows with VDD.
       x = 6 releases in 8.93 us at ss_hot, 3.6 V and overshoots 0.04 to 0.82
       dB (single-corner wakeup runs, extracted core), and within 8.91 us and
       0.73 dB at sf and fs. x = 4.4 still misses at ss_cold and ff_hot, since
       an NMOS-threshold hold is 1.5 times longer at ss_cold than at ff_hot.
     - wakeup rows at x = 4.4, 6 and 9; wake block bench; mixed corners in
       benches/crossings.toml
   * - 33
     - No supply supervision: the loss sense read "bias present" from about
       0.5 V, so OUT followed a slow supply ramp (+25.6 dB at ff_hot, 3.0 V)
       and a dip to 1.6 V never restarted the hold.
     - serious
     - Open. A supply detector with hysteresis was built and taken out with
       its bias window (row 34); listed as supply_supervision.
     - signoff/pending
   * - 34
     - A partial loss of IREF was not seen: 75% gave +16.7 dB, 50% 2.6 times
       full scale, and the sense tripped at 26 to 70% of the bias.
     - serious
     - Open. A window of a poly resistor against an NMOS threshold tripped at
       77 to 93% over the sign-off corners but above the nominal bias at ss
       with low resistance and at fs, -40 C, where it held OUT off, so it was
       taken out. A window near 85% would still let a sag to 75% lift OUT by
       about 10 dB, since OUT follows the bias as IB^-5.5 until the trip.
     - signoff/pending (bias_window, bias_partial)
   * - 35
     - In power-down the pins sank the receiver's sources (44 uA from ICTL and
       10 uA from IREF at x = 4.4) while the VDD current read 0.03 uA.
     - minor
     - Kept in the circuit: IREF holds the reference gate for the wake-up, and
       the ICTL clamp keeps the pin inside the rails. The datasheet states both
       currents and what the receiver must do with its sources, and the
       powerdown bench prints the pin currents beside the supply current.
     - powerdown bench; datasheet, pins in power-down
   * - 36
     - The bias block's start-up device could be taken out and no row moved.
     - serious
     - Open. Runs with the supervisor in showed no zero-current state while
       IREF flows, and the start-up within 0.1 us without the device; with the
       supervisor taken out the device stays in.
     - signoff/pending (startup_device)
   * - 37
     - Taking out the d2 precharge improved the x = 4.4 release, so the
       precharge as drawn was not justified by its rows.
     - minor
     - Taken out (row 32); with ua's stop the release moved by 0.17 us at most
       at x = 4.4, 6 and 9 without it.
     - wakeup rows at x = 4.4, 6 and 9
   * - 38
     - Datasheet and README gave the earlier design's results, 0.7 dB for a
       10 M ohm ICTL source, no flicker noise and an unrecorded short-pulse time.
     - minor
     - Figures from the clean-clone run of c417e86; the rest corrected or
       withdrawn.
     - datasheet; README
