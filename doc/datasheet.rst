fathom-beam-mixer datasheet
===========================

fathom-beam-mixer is one antenna slice of a four-antenna 2.4 GHz receiver in IHP SG13G2.
It downconverts the antenna's 2.40 GHz signal to a 40 MHz IF in four harmonic-rejection Gilbert mixers,
one for each of four fixed beams.
The LO tap of each mixer is also the antenna's phase shift in that beam, so the IF currents of four slices
on four shared beam buses form four orthogonal beams at u = -0.75, -0.25, +0.25 and +0.75.
Each mixer rejects the third and fifth LO harmonics with three subcells weighted 5:7:5, and the weight of
each outer subcell is trimmed by a 5-bit current DAC.
The slice runs from a 3.0 to 3.6 V supply over -40 to 85 C.

Most figures here come from run J, the whole sign-off of commit d6570c9 (``taskset -c 0,1 bash .ci/run``
in a fresh clone), whose transients drive the LO from tanh-limited sines with the slope of a 30 ps edge.
Run L, the same of commit 8cd8afc, printed every figure of run J to the last digit except the pre-trim
rows, which come from run L.
Every other figure names its own run and says where it ran on the trapezoid driver of the earlier runs.
An extracted core is the leaf cells' schematics with the extracted layout of mixer_core, and a schematic
core is the same with the schematic of mixer_core and its estimated wire loads.
The drawn mixer_core is described in the mixer_core layout document.

Block diagram
-------------

.. image:: img/block_diagram.png

The slice contains the RF termination (rf_term), the bias (bias), the four mixers with their trim DACs
and the fixed sinks on subcell B (offset_sink).
The beam bus loads (bus_load) lie outside the slice, and each is shared by the same mixer of all four
slices.
The diagram is drawn by ``python3 doc/diagram.py``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFP, RFN
     - input
     - differential RF input from a 50 ohm source, terminated on chip
   * - LO0 to LO7
     - input
     - eight CML LO phases at 2.36 GHz, high level VCC, 0.5 V swing, line p lagging LO0 by p times
       45 degrees
   * - IREF
     - input
     - 100 uA bias reference current into the slice
   * - IF1P, IF1N to IF4P, IF4N
     - output
     - IF current of mixer m into beam bus m, from the collectors of its switching quads, which take their
       DC current from the bus load
   * - T1A0 to T4C4
     - input
     - static trim codes, T<m>A<k> and T<m>C<k> setting bit k of the DAC on subcell A or C of
       mixer m, bit 0 the LSB, high at VCC
   * - VCC
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground

The slice subcircuits slice0 to slice3 have 61 ports in this order: RFP, RFN, LO0 to LO7, IREF, IF1P to
IF4N, the trim pins of mixers 1 to 4 (T<m>A0 to T<m>A4 followed by T<m>C0 to T<m>C4), VCC
and VSS.
The four subcircuits differ only in their LO wiring (see LO taps).

Absolute maximum ratings
------------------------

The ratings below are the ones that have a source.
The slice has been simulated only inside its operating conditions, so no rating is given for a supply
above 3.6 V or a temperature outside -40 to 85 C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rating
     - Source
     - Highest in the slice at 3.6 V and 85 C
   * - Collector-emitter voltage of any npn13G2
     - 1.4 V
     - BVCEO minimum, SG13G2 Process Specification, section 3.1
     - 1.119 V (ff)
   * - Collector-base voltage of any npn13G2
     - 3.8 V
     - BVCBO minimum, SG13G2 Process Specification, section 3.1
     - 0.463 V (ff)
   * - Reverse emitter-base voltage of any npn13G2
     - 1.0 V
     - BVEBO minimum, SG13G2 Process Specification, section 3.1
     - none reversed, highest Veb -0.290 V (ff)
   * - Supply voltage VCC
     - 3.6 V, highest operating supply
     - fathom-beam-mixer specification, introduction
     -
   * - Temperature
     - -40 to 85 C, operating
     - fathom-beam-mixer specification, introduction
     -

The specification requires every HBT to stay below its breakdown at 3.6 V and 85 C, and the sign-off holds
every npn13G2 of the slice to the three junction ratings (rows hbt_vce, hbt_vcb and hbt_veb).
The process specification gives them as minima, measured on an emitter of 0.07 um by 0.9 um.
The highest voltages come from the stress bench of run J on the extracted core, with an in-beam signal of
-12 dBm on the slice fixture at 3.6 V and 85 C, for each of the tt, ss and ff processes with its corner's
passives.
The process that gives each figure is in parentheses.

Operating conditions
--------------------

The slice is characterised under these conditions, which are those of the sign-off's fixtures.
It has not been characterised at other LO levels, edges or source impedances.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Notes
   * - Supply voltage VCC
     - 3.0 V
     - 3.3 V
     - 3.6 V
     -
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
     -
   * - Reference current IREF
     -
     - 100 uA
     -
     - constant over temperature, 1 Mohm across the source
   * - LO frequency
     -
     - 2.36 GHz
     -
     -
   * - LO levels
     -
     - high level VCC, low level VCC - 0.5 V
     -
     - CML, 50 ohm a line, the slope of a 30 ps edge at each crossing; the benches drive a tanh-limited
       sine (earlier records a 30 ps trapezoid, named with their runs)
   * - RF frequency
     -
     - 2.40 GHz
     -
     - wanted signal, -30 dBm an antenna for the gain
   * - RF source
     -
     - 50 ohm
     -
     - differential
   * - IF
     -
     - 40 MHz
     -
     -
   * - IF load
     -
     - one bus_load a beam bus, shared by four slices
     -
     - 100 ohm rppd to VCC and 2.4 pF cmim to VSS on each side
   * - Trim pin levels
     -
     - VSS for a low bit, VCC for a high bit
     -
     - static, tied through 1 kohm in the fixtures

Electrical characteristics
--------------------------

Typical figures are at tt (typical devices, passives and HBTs, 3.3 V, 27 C).
Minimum and maximum are the least and greatest figures over the three sign-off corners, tt, slow_cold
(ss, 3.0 V, -40 C, worst-case resistors, capacitors and HBTs) and fast_hot (ff, 3.6 V, 85 C, best-case
resistors, capacitors and HBTs), and over the kit's mismatch samples 1 and 2 where the row draws mismatch.
The corner or sample of each extreme is given in parentheses.
The trim codes are 16 unless a row says otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Specification
     - Source
   * - Conversion gain, terminated input to a loaded beam bus
     - four slices, beam 1 at u = -0.75, -30 dBm an antenna
     - +1.53 dB (fast_hot)
     - +2.99 dB
     - +4.91 dB (slow_cold)
     - at least 0 dB
     - array, run J, extracted core
   * - Conversion gain of one mixer, referred to a loaded bus
     - one mixer on its share (4 R_L) of the bus load
     - +1.55 dB (fast_hot)
     - +2.99 dB
     - +4.90 dB (slow_cold)
     - at least 0 dB
     - core, run J of the mixer_core configuration, extracted core
   * - Beam 1 null, no mismatch
     - interferer at u = -0.25, equal power, in a separate run
     - 96.1 dB (slow_cold)
     - 105.4 dB
     - 105.4 dB (tt)
     - at least 20 dB, stretch 30 dB
     - array, run J, extracted core
   * - Beam 1 null with the kit's mismatch
     - as above, tt only
     - 47.8 dB (sample 2)
     -
     - 50.2 dB (sample 1)
     - at least 20 dB, stretch 30 dB
     - array_beams (``make beams``), commit 2c11980, run beams_ext, extracted core with every unit device, tanh LO driver
   * - Cross-talk between beams with the kit's mismatch, worst of the four beams
     - tt only
     - 40.9 dB (sample 1)
     -
     -
     - none
     - array_beams (``make beams``), commit 2c11980, run beams_ext, extracted core with every unit device, tanh LO driver
   * - Input P1dB of one slice
     - in-beam, available power from 50 ohm, worst of four mixers; a lower bound, interpolated linearly in
       dB between the -9 and -3 dBm runs, which places the 1 dB point early
     - -7.17 dBm (slow_cold)
     - -6.11 dBm
     - -5.49 dBm (fast_hot)
     - at least -12 dBm
     - p1db, run J, extracted core
   * - DSB noise figure at a beam output, estimate
     - four slices, .noise with the switches frozen in each of the eight LO states, tt only
     -
     - 11.52 dB
     -
     - at most 17 dB at typical
     - noise, run J, extracted core
   * - Supply current of one slice
     - 3.3 V, 27 C, LO on, no RF, every DAC at full code
     - 21.25 mA (ff)
     - 21.30 mA
     - 21.34 mA (ss)
     - at most 22 mA
     - idle, run J, extracted core
   * - Bias loop phase margin
     - loop broken at the helper, worse of codes 0 and 31
     - 51.8 deg (fast_hot)
     - 58.1 deg
     - 62.8 deg (slow_cold)
     - at least 45 deg
     - bias_loop, run J, extracted core
   * - HR3 after trim, worst of four mixers
     - samples 1 and 2, codes held from the search at 27 C and 3.3 V
     - 58.4 dBc (slow_cold, sample 1)
     - 65.9 dBc and 65.4 dBc (samples 1 and 2)
     - 65.9 dBc (tt, sample 1)
     - at least 40 dBc (50 dBc stretch)
     - trim, run J, transistors, extracted core
   * - HR5 after trim, worst of four mixers
     - as above
     - 54.4 dBc (slow_cold, sample 2)
     - 55.2 dBc and 55.5 dBc (samples 1 and 2)
     - 61.5 dBc (fast_hot, sample 2)
     - at least 40 dBc
     - trim, run J, transistors, extracted core
   * - HR3 before trim, worst of four mixers
     - samples 1 and 2, mid-code
     - 45.8 dBc (slow_cold, sample 1)
     - 47.4 dBc and 52.2 dBc (samples 1 and 2)
     - 52.2 dBc (tt, sample 2)
     - printed
     - trim, run L, transistors at mid-code, 27 C and 3.3 V, extracted core
   * - HR5 before trim, worst of four mixers
     - samples 1 and 2, mid-code
     - 50.0 dBc (slow_cold, sample 1)
     - 51.7 dBc and 55.5 dBc (samples 1 and 2)
     - 56.9 dBc (fast_hot, sample 2)
     - printed
     - trim, run L, transistors at mid-code, 27 C and 3.3 V, extracted core
   * - Held trim codes, both outer DACs of every mixer
     - samples 1 and 2
     - 9
     - 10 to 22
     - 23
     - 0 to 31
     - trim, run J, extracted core
   * - Model conversion gain against the transistors, magnitude of the difference
     - one mixer at mid-code, -30 dBm
     - 0.079 dB (slow_cold)
     - 0.099 dB
     - 0.115 dB (fast_hot)
     - at most 0.5 dB
     - model, run J, model against transistors

   * - HR3 without mismatch, worst of four mixers
     - no mismatch drawn
     - 56.8 dBc (fast_hot, trapezoid driver)
     - 72.9 dBc
     - 72.9 dBc (tt)
     - none
     - tt: ``make source-study``, commit b366d85, run source_study; extremes: ``make trim-nominal``, commit b733cd4, run trim_nominal, trapezoid driver; extracted core
   * - HR5 without mismatch, worst of four mixers
     - no mismatch drawn
     - 60.7 dBc (slow_cold, trapezoid driver)
     - 75.5 dBc
     - 75.5 dBc (tt)
     - none
     - as above
   * - Area of the drawn mixer_core
     - bounding box, 361.0 um by 159.6 um
     -
     - 58,336 um2
     -
     - reported
     - run J of the mixer_core configuration, drawn layout

Without mismatch the array's null is set by the simulator's accuracy, not by the circuit, so the figures
with the kit's mismatch are the ones to design with.
The supply current row is judged at 3.3 V and 27 C at each process.
With ff transistors and HBTs and worst-case resistors and capacitors it reaches 21.81 mA (crossed-corner
record, commit b6dfa93, schematic core).
The 60 dBc at tt and 55 dBc at the extremes that HR3 and HR5 should reach without mismatch, and the 2 to 29
window for the null codes, are targets of the architecture (Budgets section), not limits of the
specification.
Trimmed harmonic rejection (HR3 and HR5 after trim, at least 40 dBc at every corner with the kit's
mismatch) is met at every corner with both seeds on transistors at the held codes (run J, extracted
core), with 14.4 dB of margin on HR5 at slow_cold.

Operation
---------

The RF input is terminated in rppd, 25 ohm from each pin to a centre tap.
The centre tap sits at 0.55 VCC from an rppd divider with a Thevenin resistance of about 1 kohm, which also
biases the bases of the input pairs.

Each mixer is built from 17 transconductance units.
A unit is an npn13G2 pair with 400 ohm rsil on each emitter and its own 230 uA tail.
The units form three subcells of 5, 7 and 5 units (A, B and C), and each subcell drives its own switching
quad.
The quads of subcells A, B and C take the LO phases theta - 45, theta and theta + 45 degrees, so the 5:7:5
weights approximate a sampled sine LO and reject the third and fifth LO harmonics.
The LO reaches the switch bases through cmim coupling and rppd bias to VLOB, both scaled with the subcell's
size, so every subcell sees the same LO amplitude and edge.

The weight of each outer subcell is trimmed by a 5-bit binary current DAC on its tail.
Each bit is an npn13G2 sink on VBT with an sg13_hv_nmos in its emitter leg, whose gate is the bit's pin.
A low bit's emitter floats, so the bit sinks nothing and draws no base current.
Bit k is 2^k copies of the LSB cell, so every bit runs at the same current density and the DAC stays binary
at every corner.
The LSB is 11.0 uA at typical and the full scale 340 uA.
A fixed 309 uA sink on subcell B sets code 16 to the weight that nulls HR3 in switching operation at
typical.
A unit of B then carries about 3 % more current than a unit of A or C, so each emitter net of B carries a
4.2 fF cmim that gives it the switching delay of the outer subcells, and B's tail carries a 110 fF cmim
that matches the DAC's collector capacitance per unit.

The bias mirrors IREF into VBT through a beta-helper loop.
The helper's collector is cascoded by an sg13_hv_nmos whose gate sits at 0.83 VCC, and the helper base has a
port of its own (HB), which the slice ties to IREF.
VLOB, the switch-base bias, is an emitter follower from an rppd divider at 0.967 VCC, about VCC - 0.9 V.

Each beam bus is loaded by 100 ohm rppd to VCC on each side and 2.4 pF cmim to VSS on each side.

LO taps
-------

The tap tool (``python3 -m beammixer.taps``) computes the taps, checks them and writes the four slice
netlists.
Element k of the array is reached k times 180 u degrees late by a wave from direction u, and the IF phase is
the RF phase plus the tap, so beam b at u_b takes the tap k times 180 u_b plus a common offset.
The offsets 0, 45, 90 and 135 degrees put the four mixers of a slice on different LO lines, so every LO line
of every slice carries exactly 17 units.

.. list-table:: Taps in degrees
   :header-rows: 1

   * - Slice
     - Beam 1 (u = -0.75)
     - Beam 2 (u = -0.25)
     - Beam 3 (u = +0.25)
     - Beam 4 (u = +0.75)
   * - 0
     - 0
     - 45
     - 90
     - 135
   * - 1
     - 225
     - 0
     - 135
     - 270
   * - 2
     - 90
     - 315
     - 180
     - 45
   * - 3
     - 315
     - 270
     - 225
     - 180

A tap of 180 degrees or more uses the tap less 180 degrees with LOP and LON crossed, which selects the same
lines.

The beam patterns below are those of the model array at tt with both mismatch seeds (``make model-beams`` on
commit a7639a2, run model_beams2, model from the extracted core).
Every slice carries slice0's model cards, so the nulls show only the terminations' mismatch.
The null with the mixers' own mismatch is the transistor row of the electrical characteristics.

.. image:: img/model_beams.png

Trim procedure
--------------

Each mixer has two trim DACs, one on the tail of subcell A and one on the tail of subcell C, set by the
static pins T<m>A0 to T<m>A4 and T<m>C0 to T<m>C4.
A code runs from 0 to 31, and every pin is high at VCC and low at VSS.
The slice holds no register and no pull-up or pull-down on these pins, so the code is the one that the
pins are tied to.
Until a trimmed code is known the pins are tied to code 16 (bit 4 high, bits 0 to 3 low), which is
therefore also the code at power-on.
At code 16 the sink on subcell B puts the outer-to-centre weight where HR3 is nulled in switching
operation at typical with no mismatch, so an untrimmed slice sits at the centre of both DACs' range.

One code adds one LSB to the outer subcell's tail current and raises its weight against subcell B.
The added current also makes the subcell switch earlier, by about 0.1 ps a code at tt, so a code moves the third-harmonic
residual further than the weight step alone predicts, and at an angle to it.
Both effects are given below at each corner, with no mismatch drawn.

.. list-table:: What one code moves
   :header-rows: 1

   * - Corner
     - LSB
     - Weight span, codes 0 to 31, of the weight at code 16
     - HR3 step per code, A and C
     - Ratio to the frozen-LO step
   * - tt
     - 10.96 uA
     - 7.8 %
     - 7.9e-4 and 8.0e-4
     - 2.71 and 2.72 at +73 deg
   * - slow_cold
     - 10.96 uA
     - 6.4 %
     - 8.5e-4 and 8.6e-4
     - 3.53 and 3.56 at +80 deg
   * - fast_hot
     - 11.19 uA
     - 9.6 %
     - 7.9e-4 and 7.9e-4
     - 2.20 and 2.21 at +66 deg

The LSB and the span of subcell A's frozen-LO weight against subcell B come from the dac_reach bench on
commit 30186ac (schematic core), before the subcell-B sink was raised to 309 uA.
The HR3 step is the move of the third-harmonic IF of a 7.12 GHz input, as a fraction of the wanted IF of
a 2.40 GHz input, for one code up on the A or C DAC of every mixer, and the last column is its ratio to
the step that frozen-LO AC predicts and the angle between them.
Both come from ``make trim-slope`` on commit b733cd4 (run trim_slope3, extracted core), and the four mixers
agree within 0.05 %.

With the kit's mismatch (samples 1 and 2) and without it, the codes that null HR3 lie between 9.4 and
22.2 at every corner (see Electrical characteristics), at most 6.6 codes from code 16.

The production trim finds both outer codes of every mixer in three steps.

1. Calibration. With the codes at 16, a tone at 2.40 GHz and one at 7.12 GHz (near the third LO
   harmonic, so both give a 40 MHz IF) are applied at -30 dBm, and each bus is read at 40 MHz.
   This is done at the corner's process, 27 C and 3.3 V.
   The same slice also gives the DAC bit currents, the subcells' frozen-LO weights and the switch-base LO
   crossings, which set the mixer model's parameters.
2. Search. The mixer model, fitted to the calibration, is driven at 7.12 GHz and every bus is read at
   40 MHz.
   Each mixer's HR3 response is solved for both outer codes from runs at code 16 and four codes up on A and
   on C, rounded, and checked over the 3 by 3 neighbouring codes until the best lies inside (at most three
   rounds).
   All four mixers are searched at once, because each drives its own bus.
3. Storage. The codes are held on the trim pins across supply and temperature.
   The slice stores no code, so the codes must be stored outside it and driven onto the pins.

The trim bench runs these steps on transistors and the model, then measures HR3 and HR5 on transistors at
the held codes and at the corner's own supply and temperature.
The mixer model document gives the model's equations and how each parameter is taken.

Typical curves
--------------

The curves are drawn by doc/plots.py and doc/beam_patterns.py from the records and runs named in their
titles.
The beam patterns and the desensitisation come from the model array, whose parameters come from
transistor runs of slice0 with the extracted core, and the trim sweep from the model slice with three
transistor checks beside it.

.. image:: img/model_beams.png

.. image:: img/trim_sweep.png

.. image:: img/desens.png

The compression of one slice on transistors with the extracted core, from the p1db bench of run J:

.. image:: img/p1db.png

The drawn mixer_core (mixer_core layout document):

.. image:: img/mixer_core.png

Operating points
----------------

The operating points come from the bias_sweep bench (``make sweeps``) on the first cut's schematic
(commit 12dc049), with the slice on its fixture's loads, the LO at rest and no RF.
They were not taken again after the trim DAC and the subcell-B sink were changed.

.. list-table:: Operating points of slice0
   :header-rows: 1

   * - Node or device
     - slow_cold (ss, 3.0 V, -40 C)
     - tt (3.3 V, 27 C)
     - fast_hot (ff, 3.6 V, 85 C)
   * - VBT
     - 0.994 V
     - 0.914 V
     - 0.838 V
   * - VLOB
     - 2.044 V
     - 2.399 V
     - 2.749 V
   * - unit tail current
     - 245 uA
     - 235 uA
     - 225 uA
   * - helper Vce
     - 0.31 V
     - 0.67 V
     - 1.04 V
   * - reference Vce
     - 1.33 V
     - 1.22 V
     - 1.11 V
   * - input pair Vce
     - 0.43 V
     - 0.63 V
     - 0.81 V
   * - switching quad Vce
     - 0.76 V
     - 0.75 V
     - 0.75 V
   * - helper collector current
     - 67 uA
     - 68 uA
     - 62 uA
