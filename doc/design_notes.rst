Design notes
============

Each failure met while the first cut was built is kept here with its cause and its fix.
The runs named are ``signoff sim`` runs at the corner given.

Beta helper saturated at the first operating point
---------------------------------------------------

The first bias drew only 75 uA through the reference HBT and 156 uA through each unit tail.
The cascode gate sat at half of VCC, so the helper's collector came down to 0.88 V with its emitter at 0.87 V.
The saturated helper took a quarter of IREF as base current.
The gate divider was moved to 0.7 VCC and the cascode widened to 4 um, which leaves the helper's collector
0.37 V above VBT at typical.

Slice fixture loads of 1.7 kohm
-------------------------------

The first slice fixture gave 3.6 mV of IF for 10 mV of input, 16 times less than the gain budget.
Its load resistors were sized with the rppd head resistance counted per square, which made them 1.7 kohm
instead of 400 ohm, so the switching quads saturated.
The loads are now 1 um by 1.3 um (400 ohm), and the quads keep 0.75 V across them at typical.

Array transient too slow for CI
-------------------------------

The first array transient ran at 43 s of CPU for each nanosecond simulated (tt), about 25 minutes for the
35 ns record.
A run with the DAC switches removed took half the time, so the PSP transistors of the DACs cost more than
the 1,100 HBTs.
The subcell-B offset no longer uses a trim_dac tied to a fixed code: offset_sink (one HBT and its emitter
resistor) replaces it and removes a third of the MOS devices.
The transient benches also use KLU, which cut the time by 40 %.
The noise bench keeps the default solver, because KLU breaks .noise.

Bias settling slower than its 3 ns budget
-----------------------------------------

With 1 pF at the helper base the loop crossed over at 88 MHz with 74 to 79 degrees of margin, and VBT took
7 ns to settle after a 10 % IREF step.
The capacitor was cut to 0.38 pF, which gave 57 degrees at code 31 and 3.2 ns, and then set to 0.5 pF
to keep more margin at the extreme corners.

Beta helper saturated at slow_cold
----------------------------------

The loop gain of the bias mirror was 1.1 at slow_cold, against about 30 at typical, and a 10 % IREF step
moved VBT the wrong way.
The cascode gate divider sat at 0.7 VCC, so at 3.0 V and -40 C the cascode left the helper's collector
12 mV above its emitter.
The window for the gate is narrow: the helper's Vce must stay above 0.2 V at slow_cold and below 1.4 V at
fast_hot, where VBT is 0.14 V lower and the cascode's Vgs 0.15 V lower.
The divider now sits at 0.81 VCC and the cascode is 8 um wide, which gives 0.26 V at slow_cold, 0.61 V at
typical and 0.98 V at fast_hot (bias_sweep operating points, after the VLOB change below).
The helper's pull-down was halved to 20 kohm at the same time, for more helper current and a higher pole
at VBT.

Current sinks of the VLOB generator beyond BVCEO
------------------------------------------------

The first stress run (tt process, 3.6 V, 85 C) found 3.29 V across the sink that set the VLOB offset and
2.58 V across the follower's pull-down, against a BVCEO of 1.4 V.
Both collectors sat within a diode drop of VCC, where no HBT current sink can stand at 3.6 V.
The offset now comes from an rppd divider at 0.967 VCC, which drops 0.10 to 0.12 V over the supply range,
and the follower's pull-down is a 14 kohm rppd.
VLOB is VCC - 0.96 V at slow_cold, VCC - 0.90 V at typical and VCC - 0.85 V at fast_hot (bias_sweep).

Sign-off time
-------------

The first whole sign-off took 53 minutes of wall time on eight cores, set by the array bench: two array
transients of 20 to 23 minutes at each corner, run one after the other.
CI aims at 30 minutes, and a two-core machine would need about 2.5 hours.
The PSP switches of the outer DACs remain the largest cost after the fixes above, so a DAC that needs fewer
MOS devices, or a shorter settling time before the IF window, is the next step.
It stands in signoff/pending.

Outer DAC not monotonic
-----------------------

With emitter resistors in binary steps the bits came out at 15.9, 28.6, 49.7, 84.1 and 134.8 uA (tt): the
small bits run at a lower Vbe and so drop more across their resistors.
Code 15 then sank 43 uA more than code 16.
Each resistor is now sized for its bit's own Vbe, which gives 10.1, 20.2, 40.7, 81.3 and 160.7 uA at tt
(operating point with every bit on).
At slow_cold the MSB step is 1.9 LSB and at fast_hot code 15 sinks 0.06 LSB more than code 16, since the
Vbe differences scale with temperature.
The subcell-B sink was raised from 253 to 284 uA with the larger MSB, so that code 16 sits at 0.707 of
subcell B's weight at every corner (dac_reach).

Time step too small at slow_cold and -3 dBm
-------------------------------------------

In the second whole sign-off the p1db run at slow_cold stopped 3.9 ns into its -3 dBm level, with ngspice
naming the beta helper.
The helper had 0.26 V across it at that corner, and the large RF swing kicks VBT through the base-collector
capacitance of the 68 unit tails and the DAC bits, so the helper saturated.
The cascode gate moved from 0.81 to 0.83 VCC, which gives the helper 0.31 V at slow_cold and 1.04 V at
fast_hot (bias_sweep operating points), still 0.36 V below BVCEO.

Unequal wiring of subcells A and C in the first drawn core
----------------------------------------------------------

The first drawn core (not committed) ran its per-subcell tracks side by side without shields.
Its extraction gave the A and C emitter nets 41.6 and 44.7 fF, and the LO inputs LOAP and LOCP 74.0 and
80.0 fF, because a track's capacitance depended on which tracks lay beside it and on its place in the
channel.
VSS shields now separate the tracks of different subcells, and the A and C nets agree within 0.8 fF.

LO of subcells A and C apart at the switch bases of the drawn core
------------------------------------------------------------------

On the first committed core (commit 447dd06) the core_lo bench at tt read the A and C switch bases
0.44 degrees (0.52 ps) further apart than 90 degrees, against 0.003 degrees on the schematic with its
estimated wire loads (runs core_lo_tt_extracted and core_lo_tt_schematic of
``signoff sim signoff/mixer_core.toml core_lo --corner tt``, the second with
``--schematic -D leaf=build/xschem``).
Subcell phase error may take 0.3 degrees.
Neighbouring slices coupled the switch bases of different subcells, whose cmim bottom plates lay 0.8 um
apart, by 0.6 to 2.8 fF, and their LO leads by several fF.
The slot order gave subcell A other neighbours than subcell C.
An order in which every pair of neighbours appears as often in one order as in the other made those
couplings equal for A and C but read 0.59 degrees (core_lo_tt_extracted_2, not committed), because equal
couplings to B's phase pull A and C towards each other.
Metal5 VSS strips between the slices' cmims brought it to 0.13 degrees (core_lo_tt_extracted_3, not
committed), and TopMetal1 VSS strips between their LO leads to 0.064 degrees (core_lo_tt_extracted_4,
commit 9665ad9).
The core keeps the neighbour-symmetric order and both strips.
Trim DAC switches set the transient time
----------------------------------------

Each bit of the first trim DAC was switched at its base by an inverter and two pass devices, so a slice
carried 160 PSP transistors, and they took about half of every slice and array transient.
Each bit now has one sg13_hv_nmos in its emitter leg with its gate on the bit's pin, which leaves 40 MOS
devices in a slice.
An off bit's emitter floats, so the bit sinks nothing and takes no base current from VBT.
The idle bench at tt, timed with ``/usr/bin/time -v`` on commit 21ce9a0 and on commit 30186ac one after
the other, took 77.3 s and 54.9 s of user CPU time, and 62.7 s and 46.4 s in a second pair run in the
opposite order (schematic, four workers sharing the machine), so the new slice costs 0.71 to 0.74 of the
old.
The idle transient is short and starts from the operating point, so the saving on the long slice and array
transients has not been measured.

Bits at one current density
---------------------------

The first cut's bits used one emitter each and resistors sized for each bit's Vbe, which held the ratios
only near 27 C (see the section on the outer DAC above).
Bit k is now 2^k copies of the LSB cell: the npn13G2 has Nx = 2^k (two Nx = 8 devices for the MSB), and
the switch and the rppd have m = 2^k.
Every bit therefore runs at the same current density and the code steps do not depend on corner.
With no mismatch drawn, every step lies within 0.9999 to 1.0001 LSB at tt, slow_cold and fast_hot
(dac_reach, commit 30186ac).

Equal density has a cost that the first cut did not have.
A bit runs at 11 uA an emitter, about 1/21 of a unit tail's density, so half of the drop across its
emitter resistance is Vt ln 21, which is proportional to absolute temperature.
With an all-rppd emitter resistor and a short switch (1.5 kohm), the full scale fell to 0.89 of its
typical ratio to a unit tail at slow_cold and rose to 1.12 at fast_hot, from operating points of the
dac_reach circuit at code 31 (schematic).
At slow_cold that would have left about 2 % of reach above 1/sqrt(2).
The switch was therefore made 1 um by 2 um (6.8 kohm at tt), about 40 % of the bit's emitter resistance.
Its on-resistance rises with temperature and offsets the PTAT part of the drop, so at tt the full scale's
ratio to a unit tail moves by +1.1 % at -40 C and -1.2 % at 85 C, and by -2.3 % and +1.6 % at 3.0 and
3.6 V, from the same operating points on commit 30186ac.
The full scale was raised from 313 to 340 uA (LSB 11.0 uA at tt), so the reach above 1/sqrt(2) is
3.1 % at slow_cold.
That is 25 % of an outer subcell's current at mid-code instead of about 24 %.
Code 16 stays within 0.7 % of 1/sqrt(2) at every corner, so offset_sink is unchanged.

Bias loop margin with the equal-density DAC
-------------------------------------------

The first version of the new DAC had its switch below the rppd.
The bias loop's phase margin fell from 71.9 to 57.7 deg at tt, to 62.3 deg at slow_cold and to 51.5 deg at
fast_hot (code 0 in each case), and VBT settled after a 10 % IREF step in 4.36, 4.38 and 4.19 ns against
2.73, 3.25 and 2.09 ns before (bias_loop, commit d7fe48d).
An off bit's base-emitter capacitance sat in series with its floating emitter node, which held the rppd and
the switch.
The switch now sits at the emitter with the rppd below it, and the margin is 60.1, 64.7 and 53.8 deg at
tt, slow_cold and fast_hot, with settling in 4.25, 4.19 and 4.08 ns (bias_loop, commit 30186ac).
At 160 MHz one DAC at code 0 loaded VBT with 95 fF with the switch below the rppd and loads it with 73 fF
with the switch at the emitter, against 69 fF at code 31 and 3 fF for a unit tail (AC admittance of one
cell at VBT, tt, schematic).
What remains is mostly the base-collector capacitance of 31 emitters, and a switch from 0.3 to 1 um wide
changes it by under 5 fF.
It is set by the equal-density rule, so the settling stays above the 3 ns that the plan allows for the
bias network.
Bringing it back needs the helper-base compensation of the bias cell to be tuned again for the larger
load at VBT.

Antenna resistors noisy at 317 K
--------------------------------

The first noise bench gave its antenna resistors temp=16.85 to make them noisy at 290 K.
ngspice here takes a resistor's instance temp as an offset from 300.15 K, not as an absolute temperature,
so they made noise at 317 K at every corner and the noise figure read 0.39 dB low (11.17 dB).
The termination alone then read 2.87 dB, which had been put down to rppd noise below 4kTR.
The antenna and check sources now carry temp=-10.15, which is 290 K whatever the circuit's temperature.
The termination alone reads 3.058 dB at tt (``signoff sim`` noise on commit f399258), as 50.6 ohm at 300 K
behind a 50 ohm source at 290 K should, and the noise post fails the run unless it reads within 0.05 dB of
3.06 dB at 27 C.
The estimate of four slices rose from 11.17 to 11.53 dB on the first cut's circuit.

Resistor bodies floating in the extracted core
----------------------------------------------

Once the main configuration simulated the extracted core, signoff's extraction of it held 95 nets with
no DC path, each tied to ground through 1e15 ohm, and the operating points of a slice converged slowly.
They are no drawn metal.
Magic gives the body of every rsil and rppd a node of its own that carries the body's capacitance and no
terminal, and the core holds 95 such resistors (five in each of its 19 slices).
No change of the layout removes these nodes, and signoff's extraction still writes them.
The project's copy of the extraction now joins each body to its own resistor and puts half of the body's
capacitance on each terminal, as the layout manual describes, so the copy holds no Rfloat line.

One operating point of the dac_reach deck (the deck of
``signoff sim signoff/beam_mixer.toml dac_reach --corner tt`` cut after the forcing check's op, extracted
core) took 63.3 s of user CPU time on commit 3f0e192 (run op_reach_before) and 5.2 s on commit aeb5c8a
(run op_reach_after), with the same forcing currents to ten digits.
The whole dac_reach bench at tt did not finish within its 10 minutes on commit 3f0e192 (before_dac_reach,
8 of its 33 operating points, 601 s of CPU) and took 207 s on commit aeb5c8a (after_dac_reach).
The idle bench took 99.1 s and 104.6 s (before_idle, after_idle), since its 10 ns transient sets its time
and its operating point took 4.0 and 4.5 s on either commit.
The body capacitance raises the tail from 12.5 to 16.3 fF a unit and the switch bases from 21.2 to
22.5 fF a unit.
core_conv_gain moved from +2.98, +4.89 and +1.53 dB to +2.99, +4.90 and +1.56 dB at tt, slow_cold and
fast_hot, and lo_ac_deg at tt from 0.063 to 0.064 degrees (extracted core, commit aeb5c8a).

Array operating point lost with the new DAC
-------------------------------------------

The first array run on the extracted core with the new DAC stopped in its null-direction operating point:
dynamic and true gmin stepping and source stepping all failed, with ngspice naming the emitter of an off
DAC bit (``signoff sim`` array at tt, commit 5177399).
An off bit's switch leaves its emitter floating by design, so that the bit draws no base current, and the
array holds 128 such nodes at mid-code.
The same operating point, cut from that deck, failed after 219 s of CPU as it stood and converged in 17 s
with ``rshunt=1e12``, which gives every node 1 Tohm to ground (at most 3.6 pA at 3.6 V, far below the
11 uA LSB).
Both configurations set it in their simulator options.

With the balance capacitors in, the first whole sign-off of the extracted core (commit 3aafe37) lost the
array again: the main-lobe transient at tt stopped 0.03 ps after its start with a time step too small in the
bias mirror's reference HBT, and the operating point at fast_hot failed, while the null run at tt completed.
Cut from those decks, both started cleanly with ``rshunt=1e9`` and failed or stalled in gmin stepping with
1e12 (0.4 ns runs of the same decks), so the shunt is now 1 Gohm, at most 3.6 nA a node.

Subcell B switched ahead of A and C
-----------------------------------

With no mismatch drawn, the first cut read HR3 50.2 dBc and HR5 51.0 dBc at mid-code at tt (trim bench
with ``--samples 0``, commit 21ce9a0, schematic), although its frozen-LO weight was 0.707.
The residual was split on the slice fixture by feeding the units of some subcells from a second, quiet
termination instead of the antenna, so that every subcell kept its LO, its load and its operating point.
With A and C driven in every mixer, and then B alone, the two parts added up to 2.11 % of B's own
third-harmonic term, against 1.94 % for the whole mixer (diagnostic decks at 7.12 GHz, tt, commit 21ce9a0).
The residual was almost wholly in quadrature: the weights were right within 0.06 %, and B's output led
the outer subcells' by 1.2 degrees of the third harmonic, the equivalent of 0.48 ps.
Frozen-LO AC puts only 0.1 ps of that in the RF path, so the rest comes from switching.

Two ways of splitting the subcells gave wrong answers and should not be used for the model's calibration.
Holding a quad's bases at fixed levels loads the LO lines through the coupling capacitors, so the LO at the
bases left running ranged from 0.46 to 0.51 V, against 0.51 V in the slice.
A slice whose four mixers are driven differently does not cancel what the mixers put back on the RF input
and the LO lines, and a whole mixer there read its residual anywhere from 0.7 % to 2.2 %.
Every mixer of the slice must therefore be treated alike.

Changes made in a diagnostic deck, each on its own (7.12 GHz, tt, commit 21ce9a0), moved the residual as
follows.
The changes were ideal sources and capacitors, used only to find the cause.

.. list-table:: Third-harmonic residual of mixer 1 against B's own term
   :header-rows: 1

   * - Change
     - Quadrature
     - In phase
   * - none
     - 1.94 %
     - 0.01 %
   * - 42 uA more on TA and TC, so that every unit carries the same current
     - 0.28 %
     - -1.08 %
   * - 100 fF more on TB
     - 1.15 %
     - 0.09 %
   * - 10 fF more on each emitter net of B
     - -5.45 %
     - -0.77 %

The weight of 1/sqrt(2) needs a unit of B to carry about 3 % more current than a unit of A or C, because
the units are alike.
The emitter nets dip at every LO crossing, and the charge that their capacitance gives up then moves the
switching instant by about C dV/I.
B's nets carry the same capacitance per unit as A's, so B switched early by about 3 % of that delay.
The delay is large: each fF on B's nets moves B by about 0.17 ps, six times what the net's small-signal pole
would give.
The tails add a smaller part of the same sign.
The first cut's DAC put 18 fF on TA against 3 fF of the offset sink on TB, and the DAC with bits at equal
current density puts 81 fF there (AC admittance at 4.72 GHz, tt), so a unit of A saw up to 16 fF more on
its tail than a unit of B.
The quad's wire loads were fixed at 3 fF on each switch base and 10 fF on each IF lead whatever its size,
which gave A and C 0.6 fF a unit on their bases and B 0.43 fF.

The fix makes every load per unit alike and then matches the emitter nets' delay to the current:

* The quad's wire loads are 0.6 fF on each switch base and 2 fF on each IF lead for every unit.
* offset_sink carries a 110 fF cmim (8.5 um square) from TB to VSS, so that a unit of B sees on its tail
  what the DAC's 31 collectors give a unit of A.
* Each emitter net of B carries a cmim in mixer_core, 2.2 fF (1.16 um square, near the smallest that can
  be drawn) with the schematic's estimated wire loads.
* The offset sink's emitter resistor is 0.8 um long instead of 0.94 um, which raises the sink from 284 to
  309 uA with the new DAC's MSB of 175 uA, and puts the in-phase residual at -0.02 %.

Two steps came before, on the merged DAC (trim bench, ``--samples 0``, tt, not committed).
With the wire loads and the tail balance alone HR3 was 55.9 dBc and HR5 57.1 dBc.
With 1.3 fF on B's emitter nets and the sink at 309 uA they were 59.2 and 59.5 dBc, because the higher
sink made B faster again.

The balance capacitance is fixed, while the current ratio that the weight needs is not.
At code 16 a unit of B carries 3.4 % more current than a unit of A at tt, 4.2 % at slow_cold and 2.1 % at
fast_hot (operating points of the slice fixture, commit 1edc28c).
B is therefore still about 0.1 ps early at slow_cold and about 0.1 ps late at fast_hot (third-harmonic
residual in quadrature +0.43 % and -0.48 % of B's own term, diagnostic decks at 7.12 GHz), and at fast_hot
the outer weights are also 0.32 % heavy.
These set HR3 and HR5 at the extremes, 60.7 to 63.3 dBc (see Results, Mid-code harmonic rejection
without mismatch).

On the schematic, B's emitter nets must carry 2.2 fF more than 7/5 of A's, within about 0.8 fF for HR3 to
stay above 60 dBc.
The extraction replaces the estimated wire loads, so the drawn core is balanced with the mismatch-free
trim bench on the extracted core (next section).

Balance capacitors short on the extracted core
----------------------------------------------

The balance cmims were first drawn at the schematic's 2.2 fF (commit 7d2696a).
On the extracted core the mismatch-free trim bench then read HR3 55.8 dBc and HR5 57.6 dBc at tt, so B
still switched about 0.24 ps ahead of A and C.
The balance capacitance scales with the whole load of a unit's emitter net, because B's extra current
must charge B's extra capacitance in the same time.
The drawn emitter nets carry 12.9 fF of wire a unit against the schematic's estimated 2 fF, which more
than doubles that load.
The cmim's via stack and top-plate lead add a further 1.1 fF to each net.

Only the cmim size was changed between the runs, and the layout followed it.
The sign of B's shift came from the phase of the bench's third-harmonic IF against B's own term (taken
from the diagnostic deck of commit 21ce9a0 at tt).
The second size added 1.1 fF, from the part of the first run's residual in quadrature to B's term (0.20 ps)
at the schematic's 0.17 ps a fF.
That moved B by less than expected, so the third size took the slope between the first two runs, 0.12 ps a
fF on the extracted core, and added 0.85 fF.

.. list-table:: Attempts at tt, ``signoff sim signoff/beam_mixer.toml trim --samples 0 --corner tt``, extracted layout
   :header-rows: 1

   * - Run
     - cmim
     - Added on each net, cmim and lead
     - HR3
     - HR5
     - B ahead of A and C
   * - tt_1
     - 1.16 um
     - 2.20 fF and 1.08 fF
     - 55.8 dBc
     - 57.6 dBc
     - 0.24 ps
   * - tt_2
     - 1.44 um
     - 3.34 fF and 1.11 fF
     - 62.9 dBc
     - 63.7 dBc
     - 0.10 ps
   * - tt_3
     - 1.62 um
     - 4.20 fF and 1.16 fF
     - 74.7 dBc
     - 75.3 dBc
     - 0.00 ps

HR3 and HR5 are those of the worst of the four mixers, which agree within 0.6 dB.
The shift is the part of mixer 1's third-harmonic residual that lies along the line through the three
runs, at 0.225 ps for each percent of B's own term.
The part across that line is 0.12 % of B's own term in all three runs.
It is a weight error, which the cmim does not move, and it sets HR3 near 75 dBc at tt.
On the extracted core HR3 stays above 60 dBc at tt while the balance lies within about 1.1 fF of 4.2 fF.
1.62 um (4.20 fF) is kept.
With it the extremes read HR3 59.3 dBc and HR5 60.7 dBc at slow_cold and HR3 56.8 dBc and HR5
61.9 dBc at fast_hot (runs slow_cold_1 and fast_hot_1, commit 446d0c7), against at least 55 dBc.
Their residuals lie mostly along the direction in which the cmim moves the residual at tt, and put B about
0.15 ps early at slow_cold and 0.2 ps late at fast_hot.
That is about twice the spread of the schematic (0.1 ps either way), because a fixed capacitance balances
a current ratio that changes with the corner, and the drawn emitter nets carry more than twice the load.

The schematic's own estimate of the emitter-net wire is still 2 fF a unit, so the schematic view now
carries about 2 fF more on B than it needs.
At the schematic's 0.17 ps a fF that would put B about 0.3 ps behind A and C there.
No trim run has been made on the schematic view with the new size.

HR3 step per code larger than the DAC's weight step
---------------------------------------------------

The trim bench first took each outer DAC's HR3 step per code from its frozen-LO weight step alone (0.249 %
of the subcell's weight a code at tt, an HR3 step of 2.9e-4 of the wanted output).
Runs one code up on A and on C in switching operation (``make trim-slope``, tt, no mismatch) moved HR3 by
7.9e-4, 2.71 times as far, and 73 degrees from the direction that the weight alone gives.
The extra current of a code also speeds up the subcell's emitter nets, so the subcell switches earlier by
about 0.1 ps a code, and a time shift moves the third-harmonic term across the weight's direction.
Frozen-LO AC at 7.12 GHz caught only part of it (1.35 times at 33 degrees), because the switching instant
itself moves.
With the uncorrected step, the null codes of tt's first seed spread from 1.9 to 29.5.
The trim bench now scales and turns each step by the ratio that the switching runs measured at its corner
(records/trim_steps.csv, 2.2 to 3.6 times at 66 to 81 degrees), and the four mixers agree within 0.05 %.

Idle bench figure lost in a control block
-----------------------------------------

To set one thread a run, the idle bench's transient moved into a control block, first with ``run`` ahead of
the deck's ``.meas`` lines.
The average supply current was then measured, but the derived ``icc_ma`` read ``failed``, because a
``.meas ... param=`` line is not evaluated after ``run`` from a control block, so the row had no value
(``signoff sim`` of idle at tt).
The bench now runs ``tran``, ``meas`` and ``let icc_ma`` inside the control block and prints it, and reads
21.299 mA at tt as before.

Model decks at the sign-off's tolerance
---------------------------------------

The first model runs used the sign-off's options (gear, reltol 1e-4).
At slow_cold the corner set's residual fit then asked 49 % of an outer weight and 34 ps of time shift on
mixer 2, and the pre-trim HR3 it gave read 27.7 dBc (trim bench, slow_cold, sample 1).
Two model runs whose subcell-B time differed by 0.1 ps moved HR3 by 3.1e-4 in a direction unrelated to the
shift, against 7.6e-4 at right angles to the weight once the tolerance was tightened, so the step-to-step
noise of the model at reltol 1e-4 was about 1e-3 of the fundamental.
The same noise had hidden an error in the code's time basis, which was set at 4e-12 s an ampere (0.2 fs for
four LSBs) in place of 4e-9 (0.18 ps), so the slope fit had read its time column from noise.
Model decks now run at reltol 1e-6, vntol 1e-9 and abstol 1e-15 (4.5 s of CPU a run against 2.1 s), the
time basis is 4e-9 s an ampere, the slope runs step four LSBs, and the fits take steps of 1 % of a weight
and (then) 0.1 ps.
The model's slopes then match the switching-operation targets within 2 to 7 %, the residual fit's second
pass moves a weight by less than 1e-3 of itself, and the corner set reproduces the transistors at the held
codes within 0.1 dB.
The residual fit now stops with an error if it asks more than 10 % of a weight or 2 ps.

Model array sum against its direct runs in the nulls
----------------------------------------------------

The first model_beams run (``signoff sim records/records.toml model_beams`` at tt with no mismatch, run
beams_dbg, model from the extracted core) compared every bus of the two direct runs with the sum of the
four single-antenna runs in dB.
Bus 1 of the run from u = -0.75 agreed within 1e-7 dB, but bus 2 read 22 dB below the sum and bus 4 2.2 dB
above it, so the bench failed.
Those buses lie in their beams' nulls, 145 dB below the lit bus, where the residue of each transient is the
simulator's own error and two runs never agree in dB.
With no mismatch nothing else sets them, because every slice carries the same model cards.
Each bus is now judged by its error vector against the run's lit bus: the sum must reproduce every bus to
within 0.1 dB of the lit bus's amplitude, which is an error vector at least 38.7 dB below it.
In run model_beams the errors lie 138 to 201 dB below the lit bus at every corner and seed.

Model compression stronger than the transistors'
------------------------------------------------

In the desensitisation record at tt with no mismatch (run desens_dbg, extracted core), bus 1's wanted output
on the model array dropped by 1 dB with the interferer at -12.31 dBm an antenna.
At that level one slice with both tones on its antenna lost 0.30 dB of its wanted IF on transistors and
0.99 dB on the model.
The model compresses as vc tanh(v / vc), with vc fitted by the characterisation to the frozen-LO DC sweep
across the termination, from -0.25 to +0.25 V (vc = 0.156 V at tt).
The degenerated input pairs stay more linear than a tanh near zero and limit more sharply, so a fit over the
whole sweep gives the model about three times the transistors' small-signal curvature.
At 50 mV the sweep's gain lies 1.0 % below its small-signal value and the fitted tanh's 3.3 %.
With vc fitted to the sweep within 0.1 V of zero (terms in v, v^3 and v^5, vc = 0.33 V), the model slice
dropped by 0.23 dB at -12.31 dBm (run exp_vc, the same cards otherwise).
The characterisation now fits the tanh only within 0.1 V of zero (about -10 dBm at the antenna), with the
sweep's step cut to 10 mV so that 21 points lie there.
In the desens record on the new fit (run desens, seed 1) the model array's 1 dB point moved to -7.64 dBm,
and at that level one slice dropped by 1.04 dB on transistors and 0.88 dB on the model.

Model time step at a late LO edge
---------------------------------

With the model decks at reltol 1e-6, the first trim runs at fast_hot stopped in the corner set's first model
run with "Timestep too small" at an LO edge (run trim_all, fast_hot, both seeds), and so did every model
run of the skew record when one LO line started 1 ps after its partner.
The same decks ran at reltol 2e-6 or 5e-6, while other decks stalled at 2e-6 and ran at 1e-6, so the stall
is a matter of where the step control lands near an edge, not of the circuit.
Moving the time shift onto a node of its own, so that the derivative is integrated as a charge, removed the
stalls but made HR3 move by up to 1e-2 between runs that differ by 0.1 fs, so that form was dropped.
The first retry ran only the stalled deck again at reltol 2e-6 or 5e-6, so a fit compared runs at two
tolerances, and at fast_hot sample 1 the corner set's residual fit then asked 169 % of a weight and 22 ps
(run G, the whole sign-off of commit 89ddf45, which was stopped there).
A batch of model runs that stalls now runs again whole at the next looser tolerance, the runner keeps that
tolerance for its later batches, and the bench's output says so.
The residual fit's time step was raised from 0.1 to 0.5 ps at the same time, so that its time columns stand
further above the looser runs' noise.
The skew record moves both lines of the pair; its run trim_skew5 set its model decks to 2e-6 by hand, which
the runner's retry now does for it.

Planted model fault stopped a bench instead of failing a row
------------------------------------------------------------

The fault dac_gates_crossed was first declared as failing the model_gain row, and the model bench stopped
on it at every corner with the code-map message.
The post-stop CI of commit 95bd3b9 failed its faults check on that: a bench that stops leaves the row
without a value, and the sign-off counts a stopped run as no catch.
The bench keeps its stop, since a model built on a wrong code map must not give a figure, and the code-map
check now also runs alone as the short bench model_codemap (make check-codemap, about 14 s at tt), which
the fault names as its own test: it passes on a clean copy and, with the patch, exits with "DAC 1a carries
175.32 uA at code 8, its bits make 87.65 uA, so the model's code map is wrong".
A sign-off configuration holding only this fault, run in a copy of the project, passed its faults check in
27 s; the whole sign-off of the final commit runs it again.

Corner set's residual fit out of reach at fast_hot
--------------------------------------------------

At fast_hot the corner set's residual fit asked 12.6 % of an outer weight and 3.81 ps for HR3 and HR5, and
27.9 % of a weight for HR3 alone, in sample 1 (run trim_fh), so the bench printed the frozen-LO model's
pre-trim figures (39.9 and 35.9 dBc).
The model itself was not the cause.
Moving subcell B's time by 0.1, 0.2 and 0.3 fs moved the corner set's HR3 and HR5 at mid-code by up to
6.4e-3 of the fundamental, where the shift accounts for about 2e-6.
The code-slope fit read its columns from that scatter: it scaled the weight step per code by -3.0 to
+14.0 and set the time step from -2.6e-9 to 4.5e-8 s an ampere over the eight outer subcells, against
0.69 to 0.88 and 1.0e-8 to 1.3e-8 s an ampere for the same sample's search set at 27 C.
The residual fit started from those slopes, and its own columns (7e-4 to 3.7e-3 of the fundamental for a
1 % weight or a 0.5 ps shift at the held codes) lay below the scatter of its runs there (6e-3 to 1.2e-2).

The scatter came from the Fourier measurement, not from the runs (model decks of the corner set of sample 1,
extracted core, on the transistor logs of run trim_fh).
At reltol 2e-6 the fast_hot model runs cut their time step to 0.15 fs at a few LO edges inside the IF
window, at 14.33 ns for instance, and double it back to 2 ps over a dozen steps.
The output prints time and voltage to 10 digits, so such knots carry percent errors in their spacing, and the
cubic spline that the measurement integrates rings between them.
Two runs whose waveforms agreed within 1e-7 V gave third-harmonic IF phasors 1e-4 V apart, against a
third-harmonic IF of 3e-4 V.
At 27 C the model runs at reltol 1e-6 took no step shorter than 19 fs inside the window, and the transistor
runs none shorter than 0.4 ps, so neither was affected.

The measurement now drops every knot that lies closer than 2 % of the record's mean sample spacing to the
knot kept before it (16 fs on a model run), and then fits the spline.
On the same runs the 0.1 fs moves then change HR3 and HR5 by at most 2.3e-6, which is what the shift itself
accounts for, and the transistor figures and 27 C model figures are unchanged.
The fast_hot code-slope fit then scales the weight step by 0.75 to 0.98 with 1.05e-8 to 1.31e-8 s an
ampere (sample 1), close to the 27 C set.
Before the residual fit the corner set still misses the transistors at the held codes by up to 1.2e-2 of
the fundamental (HR3 38.5 to 56.1 dBc on the model against 63.0 to 82.2 dBc), which is the frozen-LO
model's own residual and as large as the search set's at 27 C.
The residual fit now carries it within its reach in both samples, and the worst mixer's pre-trim HR3 and
HR5 that it gives lie within 2.0 dB of transistor runs at mid-code at 85 C (results, Production trim and
mixer model).

Model's response to a late LO line
----------------------------------

The skew record (results, LO phase 1 ps late) found the model's change of the HR3 response 1.21 to 1.27
times the transistors' and 6 to 12 degrees behind it (run trim_skew6).
The model lacked four effects that the fit without skew cannot see, and each was measured on transistors
at 27 C and 3.3 V with the extracted core (char_search and term_search decks of the skew record's folders,
both seeds).

.. list-table::
   :header-rows: 1

   * - Effect
     - Measurement
     - Value
   * - RF input load
     - frozen-LO AC at 2.40 and 7.12 GHz, the transistor slice's input admittance less the model slice's
     - 89.2 and 89.8 fF with 66 uS a mixer, differential (0.3 % more at 2.40 GHz)
   * - RF path
     - Norton IF current per RF voltage, 7.12 GHz over 2.40 GHz, every subcell forced
     - 0.977 to 0.985 and -10.0 to -10.7 degrees, a pole of 4 to 5 ps
   * - Switch pair
     - IF current per balanced base voltage, 7.08 GHz over 2.36 GHz
     - 0.9996 to 0.9998, a pole of 0.48 to 0.64 ps
   * - LO lines
     - line crossings of the tone run cal1 against the model slice's own lines
     - 27.1 ps later on transistors, a pole of 37.8 and 37.9 ps on the model's lines

The switch bases load each LO line through the driver's 50 ohm, which the model's pins do not, so the
transistors' lines cross 27 ps after the model's.
With the input load the termination voltages of model and transistor runs agree within 0.5 % and 0.3
degrees at both tones, where they differed by 9.3 % and 21.8 degrees at 7.12 GHz.

The model then switched at the bases' mean crossing (2.7 ps ahead of the loaded lines), and its wanted IF
output led the transistors' by 7 to 9 degrees in every mixer of both seeds, which is 8 to 11 ps of switching
time.
Run with the skew (folder skew_c), its HR3 change was 1.07 to 1.14 times the transistors' and 19 to 25
degrees ahead of it, so the misses fell to 0.7 dB or less in seed 2 but grew to 5.5 dB in mixer 3 of seed 1.
The turn is three times the wanted output's phase error, as a common delay gives.
The switch currents therefore turn over about 9 ps ahead of the base crossings, which the small-signal
measurement of the balanced pair cannot show.
The common delay tsw now starts at the base crossings and is moved until the model's wanted output takes
the tone run's phase (two model runs), which leaves 1 degree or less after the residual fit.
The choice between the crossings and the wanted output's phase was made after run skew_c; no parameter is
fitted to the skew record's own HR3.

With this model (commit 53e6588, the skew record's Python run again on copies of run trim_skew6's folders,
its transistor decks taken from their logs and the characterisation decks run anew, folder skew_d) the
miss falls in every mixer of both seeds, from 6.41 to 3.14 dB at worst (table in results, LO phase 1 ps
late); the whole record run from the start on commit 165bbb8 (run trim_skew7) gives the same misses.
The change of the HR3 response now lies within 7 degrees of the transistors' but is still 1.08 to 1.14
times as large in mixers 1 to 3.
That excess is not in the RF input, the RF path or the switch pair as measured here, and it costs most where
the skew brings HR3 near a null (mixer 2 of seed 1, 56.0 dBc on transistors, 52.8 dBc on the model).
Mixer 4, which no late line feeds, moves by 1.2 dB on transistors and not at all on the model, because the
model carries no coupling between mixers other than the RF input.
The model bench's conversion-gain error at tt falls from 0.129 dB (run model_base, commit 555b5bb) to
0.101 dB (run model_tt_new, commit cfcc169), both against the transistor tone run (extracted core) of their
own folders.
On commit 28fde13 the model bench gives 0.101, 0.085 and 0.113 dB at tt, slow_cold and fast_hot (runs
model_rf), against 0.120, 0.095 and 0.144 dB before.
The trim bench at the three corners (runs trim_rf) meets HR3 and HR5 after trim everywhere; the worst
figures move by -1.2 to +8.2 dB against the model before, and the search set's HR3 at the held codes lies
nearer the transistors' at tt (results, Production trim and mixer model).

Repeated time in a model run's wave file
----------------------------------------

The trim bench at fast_hot with the model above (run trim_rf on commit 28fde13) stopped in sample 2: the
wave reader found the time of a search-set model run (27 C, 3.3 V) at 15.92 ns printed twice, and took
the file for garbled.
The run had taken a step shorter than an attosecond, below the 10 digits of the printed time, so two rows
carried the same time and voltages that differed in the tenth digit.
Sample 1 and the other corners took no such step.
The reader now drops a row whose time repeats the row before it and keeps the earlier one; time that goes
back still fails as garbled (commit 02adb85, with its test).
The measurement already drops knots closer than 2 % of the mean spacing before the spline (design note
above, Corner set's residual fit out of reach at fast_hot), so the figures do not change.
Run again on that commit, the fast_hot trim bench passed in both samples, with the same range of held
codes and the same worst HR3 and HR5 after trim as run trim_fh2 (the folders of run trim_fh2 were not kept,
so the codes were not compared mixer by mixer).

Record labels read a dirty tree
-------------------------------

The trim sweep and model beam plots of runs trim_sweep3 and model_beams2 came out labelled with a commit
marked dirty.
The Makefile asked git for the commit in the recipe's last step, after the record had copied its own CSV
into records/, so the record's output made its own tree read dirty; the model beams' label also caught the
trim sweep's outputs, which were not yet committed.
The Makefile now reads the commit once when make starts and names the record's run folder beside it, and
the three plots of this session were redrawn from their run folders with the commit each run started on.

Settle record's LO-period means
-------------------------------

Run again with the tanh-limited LO driver on commit 318f498, the settle record's emitter nets still
wandered by up to 1.3 mV between 7.5 and 15 ns, against about 0.1 mV on the tails, and the record read
1.75 mV at the window's start (first pass of run settle_tanh, tt).
The post took a plain mean of the samples in each LO period and took the final level over the last
2.5 ns.
Without the trapezoid's breakpoints the time steps are uneven, so a plain mean weighs the emitter nets'
ripple at twice the LO (about 140 mV peak to peak) unevenly, and 2.5 ns holds 5.9 LO periods, so the final
level carried part of a ripple period.
The post and the plot now take time-weighted means over whole LO periods and the final level over the
last six periods (commit f56d4ee), and the same run reads 1.20 mV at tt with the emitter nets settling as
smoothly as VLOB.

Model bench entry lost in the module split
------------------------------------------

When model.py was split into model_decks, model_reading and model_fitting, the first cut of the new
model.py lost its ``if __name__ == "__main__"`` guard.
The split moved the module's definitions one by one, and the guard is a statement, not a definition.
``python3 -m beammixer.model`` then imported the module, printed nothing and exited 0, and a test that
called main() directly still passed.
The guard was restored before the split was committed, and a test now starts ``python3 -m beammixer.model``
in a subprocess, bare and with ``codemap`` as the sign-off configuration calls it, and expects the
bench's own error outside a sign-off run.

LO driver's delays with the wrong sign
--------------------------------------

The first tanh-limited LO driver put line 0's falling crossing at 409 ps instead of 15 ps and line 1's at
37 ps instead of 69 ps, with its 1 ps skew (a 1 ns transient of the driver alone into its 50 ohm lines).
Each B source's time argument was written as ``time-{delay}``, and the subcircuit parameters in braces were
not taken as one bracketed value, so part of each delay came out with the wrong sign.
Every brace expression of the B sources is now in parentheses, ``(time-({delay}))``, and the same run puts
lines 0, 1 and 2 at 15.0, 69.0 and 120.9 ps, their nominal edge centres.

Merged view and the trim's frozen-LO weights
--------------------------------------------

With the quads' parallel unit devices merged into one npn13G2 each (m set to 5 or 7), the trim bench at tt
stopped in both seeds: the search set's residual fit asked 31.9 % of an outer weight of mixer 1, against the
10 % it may move (run trim_tt, commit 396e756).
The model's HR3 at mid-code read 30.8 to 41.4 dBc before the fit, while the transistors read 51.3 to
63.5 dBc.
The kit draws one area factor for an instance, so a merged quad device carries the full 10 % area sigma in
place of the average of its five or seven units.
In switching operation that is an offset of a few mV against a 0.5 V LO, but the frozen-LO characterisation
holds the bases at the switching states, where the split between a pair follows the area: subcell A and C
of mixer 1 read 0.654 and 0.541 of subcell B's weight, against about 0.707 in switching operation.
Without mismatch the merged view equals the unit view, and on the tanh-limited driver it saved only 6 % of
a slice tone transient (results, Sign-off time), so the sign-off keeps every unit device.

Operating point of the tanh-limited driver
------------------------------------------

On the failing draw of finding 24 (array with mismatch, seed 1, wave from beam 2), the trapezoid driver
lost its operating point under KLU, and node sets of VBT, VLOB and the RF centre tap brought it back only
through gmin stepping (results, Operating point on a mismatch draw).
The tanh-limited driver as first written put each line at its own phase at t = 0, so every deck started
from an operating point that no sign-off run had solved before: on a copy of run trim_tt's
characterisation deck of seed 1 with the unit view of the core (run char_units), gmin and source stepping
failed, and only ngspice's fall-back to a transient operating point converged.
Every line of the driver now starts at VCC, as the trapezoid's did, and its swing grows with a 30 ps time
constant, so the operating point of every sign-off deck and draw is the one that the trapezoid driver gave.
The same draw of finding 24 then converges under KLU after dynamic gmin stepping in 12.8 CPU-seconds to its
first time step (run op_tanh), while the node sets on the new driver were still stepping gmin after two
minutes and were dropped.
As a further guard, the deck runner of the command benches runs a deck once more on the default solver when
KLU loses its operating point (gmin and source stepping failed and the run stopped), and says so in the
bench's output; the first log stays beside it.

Operating point lost on one mismatch draw
-----------------------------------------

``make beams`` on commit c711e5c lost the array's operating point in sample 1 with the wave from beam 2's
direction: under KLU, gmin stepping, source stepping and the transient operating point all stopped on a
singular matrix or 'Timestep too small'.
The draw converges or not by a narrow margin, since the same draw converged in the other three
directions, whose antennas start at other values.
On that draw, node sets of the bias nodes converged only through gmin stepping and a supply ramp stalled
at 1.64 ns, while the default sparse solver converged by plain Newton iteration, and did so on all eight
draws (results, Operating point on a mismatch draw).
The sparse solver took 1.6 to 1.8 times KLU's CPU on the slice and array decks, which the two-core budget
does not have, so the sign-off keeps KLU: the LO driver starts every line at VCC (Operating point of the tanh-limited driver), and
the command benches' runner takes a deck whose operating point KLU loses once more on the default solver.
The beams record itself (run beams_ext) ran on the sparse solver.

Search comparison without the simulator's start-up file
-------------------------------------------------------

The first ``make search-compare`` on run trim_tt2 stopped at its first model deck with "Unable to find
definition of model xslice.xterm.xr1:res_rppd".
The comparison runs outside signoff, and ngspice then read no start-up file, so the kit's compiled
resistor and PSP models and the mixer model were never loaded.
signoff points ngspice at the run's own start-up file through SPICE_USERINIT_DIR, so the target now sets it
to the run folder's spice/ before the comparison, and the same run compared both seeds.

Operating point record without its probe
----------------------------------------

The first ``make beams-op`` (run beams_op) reached the operating point in all eight runs but printed no
figure, because the deck saved only the buses and the antennas and VBT was not there to print.
The deck writer now adds VBT of slice 0 to the deck's saved vectors, and the second run printed it for
every draw and direction.

Sign-off time measured beside other runs
----------------------------------------

Run J, the pinned two-core ``.ci/run`` of commit d6570c9, read 252 CPU-minutes and 131.7 minutes, and
the lever study took its per-run costs from decks run while other runs shared the machine.
The same decks cost nearly twice as much then as on the idle machine a session later: the trim's ver3
deck of run J took 127 s beside other work (run cost_tone), 69.4 s alone and 62 s as one of two copies on
cores 0 and 1 (runs idle_tone and pair_tone).
The number of busy cores alone is not the cause, since the whole sign-off on all eight cores (run M) cost
only 5 % more CPU time than on two (run L), and what else loaded the machine during run J is not known.
The pinned run is therefore made with nothing else running (run L, 134 CPU-minutes and 69.6 minutes), and
levers are timed one after the other on the same cores with nothing else running (runs trim_corner_set
and trim_cal5).
