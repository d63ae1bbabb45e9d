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
     - The model bench prints cg_error_db (corner set, the row model_gain) and cg_error_27c_db (the 27 C
       set) at every corner (results document, Production trim and mixer model).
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
     - Each bit is switched in its emitter leg by one sg13_hv_nmos, so an off bit's emitter floats and it
       draws no base current (the first cut switched each base with four MOS devices).
     - idle at full code; bias_loop at codes 0 and 31 at every corner; dac_reach prints a code-0 sink
       under 0.1 nA.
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
       the results document and signoff/pending). Since run L the pre-trim figures come from the
       calibration tones on transistors again, since one tone near 5 LO costs less than the 24 model runs
       of the corner set (row 22).
   * - 7
     - Self-heating stalls transients at -40 C where the switches carry almost no current.
     - medium
     - Every npn13G2 with selft=0; method=gear, reltol=1e-4.
     - idle and stress complete at slow_cold in the sign-off runs, and no report note names a run whose
       operating point fell back to a transient. p1db at slow_cold stopped once at -3 dBm with a time step
       too small in the beta helper, a headroom fault fixed in the bias (design notes); its rerun is in
       the results document.
   * - 8
     - Subcell phase carried as a rotation of the LO inputs moves a trapezoid edge by a quarter of the
       phase, so the trim writes a false skew onto the transistors.
     - medium
     - A first-order time shift in the model, tanh((v - dt dv/dt)/Vsw), with dt from the switch-base
       crossings and, for the codes, from the switching-operation step.
     - ``make trim-skew`` (run trim_skew6): the LO1 and LO5 pair 1 ps late, the model fitted without the
       skew and run with it against the transistors, and HR3 after the trim 12 to 29 dB above its value
       before it. The model overstates the skew's change of HR3 by 21 to 27 % and misses the 1 dB
       agreement by up to 6.4 dB (results document). With the model's RF input load, RF and switch poles,
       LO line pole and common switching delay (run trim_skew7, commit 165bbb8) the miss falls to
       3.14 dB at worst, three of eight mixers outside 1 dB, and HR3 after the trim is 12.3 to 29.3 dB
       above its value before; open in signoff/pending after three attempts.
   * - 9
     - The noise budget referred the output to one antenna's source, which reads 17.5 dB.
     - medium
     - Source noise of all four antennas, averaged over the eight frozen LO states.
     - noise at tt (estimate), see the results document. The first cut read 11.17 dB with its antenna resistors at
       317 K; finding 14 corrects it. The noise-figure arithmetic has a unit test with four equal synthetic
       sources.
   * - 10
     - A 1 degree subcell skew needs 5.2 % of an outer weight; the 0 to 18 % DAC reached only 2.4 to 2.7 %.
     - low
     - DAC span 0 to 24 %, subcell-B offset 15.5 %.
     - dac_reach (make sweeps), a record bench rather than the trim bench, because it forces the switch
       bases: outer-to-centre weight 0.678 to 0.730 at tt, 0.683 to 0.726 at slow_cold and 0.673 to 0.736
       at fast_hot, 0.707 at code 16 everywhere. The 0.3 degree phase-error case waits for the production
       trim.

Review of the first landing
---------------------------

The first cut was read as netlists and benches and run again in a fresh clone.
The findings below were taken into the plan and built in the second landing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 11
     - The whole sign-off took 53 to 59 minutes on eight cores, and the DACs' 160 PSP devices a slice took
       half of every transient.
     - high
     - One MOS device a DAC bit, the IF window from 5 ns in 30 ns records, the bias fault aimed at
       bias_loop, the layout fault at LVS.
     - The array bench at tt timed against the first cut's, and the whole sign-off's CPU and wall time, in
       the results document (Sign-off time).
   * - 12
     - With no mismatch at tt and mid-code, HR3 is 50.2 dBc and HR5 51.0 dBc: a time shift of about
       0.33 degrees between subcell B and subcells A and C.
     - high
     - Removed in the design (design notes), with the subcell-B offset set so that mid-code nulls HR3.
     - ``make trim-nominal``: the trim bench with no mismatch at every corner (results document).
   * - 13
     - Frozen-LO weights miss the transistors by 2 % in switching operation.
     - medium
     - Calibration runs in switching operation carried by the model. The trim range check takes its
       HR3 step per code from runs in switching operation, because the frozen-LO step missed by 2.2 to
       3.6 times (design notes).
     - ``make trim-slope`` for the step per code at every corner, and the trim bench, which prints the
       search set's HR3 at the held codes beside the transistors' at every corner and seed.
   * - 14
     - The antenna resistors made noise at 317 K, since ngspice takes a resistor's instance temp as an
       offset, so the noise figure read 0.39 dB low and the termination 2.87 dB.
     - medium
     - The antenna and check sources carry temp=-10.15, which is 290 K at every circuit temperature.
     - The noise bench's post reads the termination alone from a 290 K source in the same run and fails
       unless it is within 0.05 dB of 3.06 dB at 27 C (unit test with the 2.87 dB case).
   * - 15
     - The array carries no mismatch, so its null measures only the simulator.
     - medium
     - A record of the four beams with the kit's mismatch; README gives both figures.
     - ``make beams``: array_beams with two mismatch draws at tt and its cross-talk matrix.
   * - 16
     - The DAC bits hold their ratios only at 27 C.
     - low
     - Every bit at one current density, 2^k copies of the LSB cell.
     - dac_reach at every corner prints all 32 codes, the smallest and largest step and monotonicity.
   * - 17
     - signoff's extraction writes every npn13G2 with nx alone, so self-heating returns.
     - high
     - The project signs off on its own copy with selft=0 on every npn13G2 (the extracted key).
     - tests/test_extracted.py on the built copy; the core bench ran at slow_cold first.
   * - 18
     - Extraction renames the nets inside mixer_core, so a forcing source on a schematic name drives a new,
       empty node.
     - high
     - beammixer.nets writes every forced or probed net inside the core for the view in use.
     - The noise, dac_reach, model and trim benches print the current of every forcing source and fail if
       one drives none; tests/test_nets.py checks the names of both views.
   * - 19
     - The run count comes to 260 to 330 CPU-minutes against 200.
     - medium
     - The run-count table with measured costs.
     - the results document (Sign-off time).
   * - 20
     - core_conv_gain over one mixer's 4 R_L share reads 12 dB high.
     - medium
     - The core bench takes a quarter of the IF across 4 R_L.
     - The core bench in signoff/mixer_core.toml at every corner.
   * - 21
     - Equal wiring to the subcells recreates the time shift of finding 12.
     - medium
     - Identical per-unit leads joined at each quad in the layout, and the schematic's estimated loads per
       unit.
     - The mixer_core layout document gives the extracted per-unit loads; ``make trim-nominal`` on the extracted core.
   * - 22
     - The whole sign-off takes 315 to 344 CPU-minutes, about 160 to 175 minutes on two cores against CI's
       120.
     - high
     - The whole ``.ci/run`` pinned to two cores within 100 minutes, the sign-off as it stands within 150
       CPU-minutes: the LO driver without breakpoints, the trim's search by a refitted plane, the
       residual fit's second pass on the first pass's sensitivities, and the pre-trim figures from the
       calibration tones in place of the model's corner set.
     - Run L, the pinned two-core ``.ci/run`` of commit 8cd8afc on the otherwise idle machine: 134
       CPU-minutes and 69.6 minutes, SIGNOFF PASS in both configurations (results document, Sign-off
       time), with the lever timings beside it. Run J (252 CPU-minutes, 131.7 minutes) ran beside six
       cores of records, when the same decks cost nearly twice what they cost for run L. Run M, the
       same commit on eight cores, took 19.9 minutes, and run N, the pinned run of commit eb77099,
       145 CPU-minutes and 76.4 minutes.
   * - 23
     - Each quad position of the schematic is one Nx=N device with the full area sigma, so the schematic
       overstates the quads' mismatch by sqrt(N), and the README quoted its beam null.
     - medium
     - Every mismatch figure quoted for the IP comes from the extracted core with every unit device.
     - ``make beams`` on the extracted core at tt with both seeds (run beams_ext), quoted in the README and
       the datasheet.
   * - 24
     - One array run with the kit's mismatch (seed 1, wave from beam 2) lost its operating point under KLU.
     - medium
     - The LO driver starts every line at VCC, as the trapezoid did, and the command benches' runner takes a
       deck whose operating point KLU loses once more on the default solver; node sets, a supply ramp and
       the sparse solver were tried on the failing draw.
     - The record over the failing draw (runs op_study and op_tanh) and ``make beams-op`` over all eight
       draws and directions (run beams_op); tests/test_runner.py for the second run.
   * - 25
     - The shared deck runner lives in stress.py, and model.py mixes deck writing, reading, fitting and the
       bench's flow.
     - low
     - runner.py holds the runner; model.py is split into model_decks, model_reading and model_fitting.
     - The tests, and the trim and model benches at tt without mismatch before and after the split (runs
       trim_before, trim_after, model_before, model_after): every log and wave file byte for byte the same.
   * - 26
     - A power-down that pulls VLOB to VSS puts 3.82 V on the quads' Vcb with the LO running.
     - high
     - VLOB and the RF centre tap held by high-value dividers in power-down; only VBT goes to VSS.
     - Later work: the stress bench through power-down with the LO running. No lever chosen here constrains
       it, since the sign-off keeps every unit device and the LO driver may keep running.
   * - 27
     - A disabled mixer's tail collectors float above BVCEO with their bases at VSS, and no stress run
       covers the mode.
     - medium
     - The stress bench runs each mode and judges each off device against the limit that applies.
     - Later work: the stress bench with mixer 1 alone enabled.
   * - 28
     - The power-down current would read the 1 Gohm node shunts and the fixture's 1 Mohm across IREF.
     - medium
     - The fixture opens the IREF branch with PD; the row reads the slice's own VCC pin and prints the
       shunts' current beside it.
     - Later work: the pd_current bench.
   * - 29
     - The merge alone leaves the existing rows near 190 CPU-minutes, and the modes and drawn blocks add
       about 80.
     - high
     - The existing sign-off first to at most 150 CPU-minutes; the mode rows on the slice fixture and short
       benches.
     - The run-count table and run J (results document, Sign-off time); the merged view was timed and not
       taken (design notes, Merged view and the trim's frozen-LO weights).
   * - 30
     - An isolation row on the array compares two numerical floors.
     - medium
     - Both single-beam rows on the slice fixture, two slice transients a corner.
     - Later work: one_beam_gain and off_beam_isolation at every corner.
   * - 31
     - The runner's pool reads os.cpu_count(), which ignores the CPU affinity, so a two-core run held up
       to sixteen ngspice processes.
     - medium
     - The pool follows the CPUs that the process may use.
     - tests/test_runner.py runs the pool under a two-CPU affinity; run J records the pinned run's peak
       memory.
