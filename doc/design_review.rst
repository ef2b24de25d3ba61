Design review
=============

The architecture was reviewed before circuit work against the specification's
corners, budgets and start-up cases. Each row is a failing case that the review
showed for the first plan, the fix carried into the design, and the bench or
run that now covers it. A second review added the rows marked R2.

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
     - A 10 M ohm source on ICTL moves Iout by 0.7 dB at x = 9, which a bench
       would charge to the circuit.
     - serious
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
     - Not fixed. The mismatch bench now holds each sample's 27 C code and
       sweeps again at 125 C and -40 C. Both rows miss (3.9 and 93.6 dB) and
       are pending, mostly because the offsets themselves are too large.
     - mismatch bench, rows error_mismatch_hot and error_mismatch_cold
   * - R2-2
     - The DAC's -256 to +248 nA misses 4 sigma of SQo's offset once every
       replica and mirror device is counted, and no row checked it.
     - serious
     - Confirmed. Over 30 samples the chosen code spreads with a sigma of 19
       codes and six samples end at code 0 or 63. SQo's loop devices need
       about five times their gate area. Pending.
     - mismatch bench, rows trim_range and trim_sigma
   * - R2-3
     - The offsets of SQa, SQb and SQ2 pass through the chain untrimmed and
       can alone exceed the mismatch row.
     - serious
     - Not fixed. The 30-sample run misses error_mismatch by far (15.3 dB),
       and the share of each cell has not been separated yet. Pending.
     - mismatch bench, row error_mismatch
