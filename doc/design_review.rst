Design review
=============

The architecture was reviewed before any design work by reviewers who had no part in it and were given only
the requirements and the plan.
They worked concrete cases through it by hand from the kit's model cards and the process specification.
The table keeps each failing case they showed, the fix taken into the plan, and the run that covers it in
this project.
Runs named ``sim`` are ``signoff sim signoff/beam_mixer.toml BENCH --corner CORNER`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The model, characterised only at 27 C and 3.3 V, misses the transistors' conversion gain by 1.35 to
       1.9 dB at slow_cold and fast_hot, against 0.5 dB allowed.
     - high
     - Two characterisation sets per corner and sample on one deck: 27 C and 3.3 V for the trim search, the
       corner's own supply and temperature for the model's gain, patterns and desensitisation.
     - The model bench (not built yet, listed in signoff/pending) prints the error of both sets at
       slow_cold and fast_hot.
   * - 2
     - The reference HBT of the beta-helper mirror sits at two Vbe, 1.39 to 1.45 V at 3.6 V and 85 C,
       against a BVCEO of 1.4 V.
     - high
     - 3.5 kohm rppd between the helper base and the reference collector.
     - stress at 3.6 V and 85 C on every process names the HBT with the highest Vce: an off DAC bit,
       1.11 to 1.20 V. The reference sits at 1.11 V at fast_hot (bias_sweep operating point).
   * - 3
     - The uncompensated helper loop has 5 to 13 degrees of phase margin.
     - high
     - cmim at the helper base makes the reference collector the dominant pole.
       The capacitor is 0.5 pF rather than the planned 1 pF, which settled in 7 ns
       (see the design notes).
     - bias_loop at every corner, codes 0 and 31: 66.5 to 80.4 degrees.
       Its 10 % IREF step settles in 2.7 ns (tt), 3.2 ns (slow_cold) and 2.1 ns (fast_hot), slower than
       3 ns at slow_cold.
   * - 4
     - DAC bits switched in their collectors saturate when off and draw up to 1.66 mA from VBT.
     - medium
     - Each bit is switched at its base; an off bit's base is pulled to VSS.
     - idle at full code; bias_loop margins at codes 0 and 31 differ by 5 to 8 degrees; the helper
       carries 62 to 68 uA (bias_sweep operating points).
   * - 5
     - No resistor in the helper's collector keeps its Vce between 0.2 V (3.0 V, -40 C) and 1.2 V
       (3.6 V, 85 C).
     - medium
     - sg13_hv_nmos cascode on the helper's collector, gate at 0.83 VCC.
     - bias_sweep (make sweeps), VCC from 3.0 to 3.6 V: helper Vce 0.31 to 0.74 V at slow_cold and 0.60 to
       1.04 V at fast_hot; unit tail 245 to 247 uA and 224 to 225 uA.
   * - 6
     - The locked rows need 265 to 290 CPU-minutes, more than CI's time on two cores.
     - medium
     - Run-count table, pre-trim from the model, three P1dB levels, a 10 ns idle run, selft=0.
     - Measured here: a 35 ns slice transient takes 5 to 6 CPU-minutes and an array transient 20 to 23
       (KLU). Applied savings: KLU for every transient, the subcell-B offset as one HBT instead of a DAC,
       three P1dB levels, a 10 ns idle run. Pre-trim is still taken on transistors until the model exists.
       The whole sign-off took 53 to 59 minutes on eight cores; on two it would exceed CI's time (see
       doc/results.rst and signoff/pending).
   * - 7
     - Self-heating stalls transients at -40 C where the switches carry almost no current.
     - medium
     - Every npn13G2 with selft=0; method=gear, reltol=1e-4.
     - idle and stress complete at slow_cold in the sign-off runs, and no report note names a run whose
       operating point fell back to a transient. p1db at slow_cold stopped once at -3 dBm with a time step
       too small in the beta helper, a headroom fault fixed in the bias (design notes); its rerun is in
       doc/results.rst.
   * - 8
     - Subcell phase carried as a rotation of the LO inputs moves a trapezoid edge by a quarter of the
       phase, so the trim writes a false skew onto the transistors.
     - medium
     - A first-order time shift in the model.
     - The model bench (not built yet, listed in signoff/pending).
   * - 9
     - The noise budget referred the output to one antenna's source, which reads 17.5 dB.
     - medium
     - Source noise of all four antennas, averaged over the eight frozen LO states.
     - noise at tt: 11.18 dB (estimate). The termination alone from its own 50 ohm source reads 2.87 dB,
       so the kit's rppd does make noise in .noise, about 7 % below 4kTR of an ideal resistor.
       The noise-figure arithmetic has a unit test with four equal synthetic sources.
   * - 10
     - A 1 degree subcell skew needs 5.2 % of an outer weight; the 0 to 18 % DAC reached only 2.4 to 2.7 %.
     - low
     - DAC span 0 to 24 %, subcell-B offset 15.5 %.
     - dac_reach (make sweeps), a record bench rather than the trim bench, because it forces the switch
       bases: outer-to-centre weight 0.678 to 0.730 at tt, 0.683 to 0.726 at slow_cold and 0.673 to 0.736
       at fast_hot, 0.707 at code 16 everywhere. The 0.3 degree phase-error case waits for the production
       trim.
