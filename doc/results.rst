Results
=======

mixer_core is drawn, and every bench of both configurations simulates its extracted layout: the project's
copy of signoff's extraction, with selft=0 on every npn13G2 and each resistor body's capacitance on its
resistor's terminals (mixer_core layout document).
The other blocks are xschem schematics with the kit's estimated wire loads, and the levels above them are
SPICE.
Records marked schematic simulate the core's schematic instead.
The Verilog-A mixer model takes its parameters from transistor runs of slice0 with the extracted core, and
the records marked model simulate it in place of the mixers.

Sign-off run
------------

The figures of this section come from run L: one ``.ci/run`` of commit 8cd8afc in a fresh clone with an
empty HOME on 2026-12-21, pinned to two cores of this machine (Sign-off time below), in which both
configurations ended SIGNOFF PASS.
Run L printed every figure of run J (the same pinned run of commit d6570c9) to the last digit, except the
pre-trim rows, which now come from transistors (Production trim and mixer model).
Every transient of both drives the LO from the tanh-limited driver (LO driver below), and every figure was
taken again on it.
Against run H2 (commit caf8ae3, trapezoid driver), every figure without mismatch stays within the
differences that the source study gives at tt, and the trim rows move by the mismatch draws' response to
the new edge, as the production trim section gives.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors, HBTs
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 3.6 V
     - 85 C
     - bcs

.. list-table:: Rows of the specification (run L, extracted core)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Margin at the worst corner
   * - Conversion gain, terminated input to a loaded beam bus (array)
     - at least 0 dB
     - +2.99 dB
     - +4.91 dB
     - +1.53 dB
     - 1.53 dB
   * - Beam 1 null, interferer at u = -0.25, no mismatch (array)
     - at least 20 dB
     - 105.4 dB
     - 96.1 dB
     - 98.7 dB
     - 76.1 dB
   * - Input P1dB of one slice (p1db)
     - at least -12 dBm
     - -6.11 dBm
     - -7.17 dBm
     - -5.49 dBm
     - 4.83 dB
   * - DSB noise figure of four slices, estimate (noise)
     - at most 17 dB
     - 11.52 dB
     - not specified
     - not specified
     - 5.48 dB
   * - Supply current, 3.3 V, 27 C, every DAC at full code (idle)
     - at most 22 mA
     - 21.30 mA
     - 21.34 mA (ss process)
     - 21.25 mA (ff process)
     - 0.66 mA
   * - Highest HBT Vce, 3.6 V, 85 C (stress)
     - at most 1.4 V
     - 1.107 V
     - 1.104 V (ss process)
     - 1.119 V (ff process)
     - 0.281 V
   * - Highest HBT Vcb, 3.6 V, 85 C (stress)
     - at most 3.8 V
     - 0.391 V
     - 0.361 V
     - 0.463 V
     - 3.34 V
   * - Highest reverse HBT Veb, 3.6 V, 85 C (stress)
     - at most 1.0 V
     - -0.298 V
     - -0.308 V
     - -0.290 V
     - 1.29 V
   * - Bias loop phase margin, worse of codes 0 and 31 (bias_loop)
     - at least 45 deg
     - 58.1 deg
     - 62.8 deg
     - 51.8 deg
     - 6.8 deg
   * - HR3 after trim, worst mixer, seeds 1 and 2 (trim, transistors at the held codes)
     - at least 40 dBc
     - 65.9, 65.4 dBc
     - 58.4, 62.1 dBc
     - 62.8, 63.8 dBc
     - 18.4 dB
   * - HR5 after trim, same runs
     - at least 40 dBc
     - 55.2, 55.5 dBc
     - 54.4, 54.4 dBc
     - 55.2, 61.5 dBc
     - 14.4 dB
   * - HR3 before trim, mid-code, transistors at the corner's process, 27 C and 3.3 V (trim)
     - printed
     - 47.4, 52.2 dBc
     - 45.8, 50.6 dBc
     - 47.1, 50.8 dBc
     -
   * - HR5 before trim, same
     - printed
     - 51.7, 55.5 dBc
     - 50.0, 53.4 dBc
     - 50.7, 56.9 dBc
     -
   * - Held trim codes, both DACs of every mixer, seeds 1 and 2 (trim)
     - inside 0 to 31
     - 10 to 22
     - 10 to 23
     - 9 to 20
     - 8 codes
   * - Model conversion gain against the transistors, worst mixer (model)
     - within 0.5 dB
     - 0.099 dB
     - 0.079 dB
     - 0.115 dB
     - 0.39 dB

The trim rows are transistor figures at the held codes, with the pre-trim rows from the calibration tones
at mid-code, and the model row the model against the extracted core, as the section below gives.
The array rows take beam 1 at u = -0.75 and an interferer at u = -0.25 in two runs at -30 dBm an antenna,
side by side.
No mismatch is drawn in the array, so the null is limited only by the simulator's accuracy; the record
with mismatch is below.
The conversion gain is the bus-1 amplitude over the sum of the four terminated input amplitudes.
The P1dB is interpolated in dB between -9 and -3 dBm against the gain at -30 dBm, so it is a lower bound of
the 1 dB point.
The noise figure is an estimate from .noise with the switches frozen in each of the eight LO states, since
ngspice has no periodic noise analysis; the antenna resistors make noise at 290 K, and the termination
alone reads 3.058 dB from a 290 K source in the same run (3.06 dB expected at 27 C).

.. image:: img/bias_loop.png
.. image:: img/array_if.png
.. image:: img/p1db.png

The plots are written by ``python3 doc/plots.py build/signoff/beam_mixer/spec "run J, commit d6570c9"``
from the folders of run J.

Production trim and mixer model
-------------------------------

The trim bench runs the production trim (datasheet, Trim procedure) at every corner and both seeds, on
the extracted core.
Its calibration tones and characterisation run at the corner's process, 27 C and 3.3 V (the search
set), and the held codes are verified on transistors at the corner's own supply and temperature.
The pre-trim figures (hr3_pre_db, hr5_pre_db) are the calibration tones' own, on transistors at mid-code
at 27 C and 3.3 V, the conditions at which production reads a part before trimming it.
Up to run J they came from the model's corner set at the corner's own supply and temperature, fitted at
the held codes and carried back to mid-code by the DAC's slope, which took 24 model runs a corner and seed
and, at the extremes, a characterisation of its own.

.. list-table:: Production trim, worst of the four mixers (runs L and J, extracted core)
   :header-rows: 1

   * - Corner, seed
     - HR3 and HR5 at mid-code, transistors, 27 C, 3.3 V (the pre-trim rows, run L)
     - HR3 and HR5 at mid-code, model's corner set, corner's supply and temperature (run J)
     - Held codes, lowest to highest
     - HR3 after trim, transistors
     - HR5 after trim, transistors
     - Search set's HR3 at the held codes less the transistors', per mixer
   * - tt, 1
     - 47.4 and 51.7 dBc
     - 47.5 and 49.6 dBc
     - 10 to 22
     - 65.9 dBc
     - 55.2 dBc
     - -0.7 to +8.3 dB
   * - tt, 2
     - 52.2 and 55.5 dBc
     - 52.0 and 54.4 dBc
     - 13 to 19
     - 65.4 dBc
     - 55.5 dBc
     - +0.1 to +2.8 dB
   * - slow_cold, 1
     - 45.8 and 50.0 dBc
     - 45.9 and 47.6 dBc
     - 10 to 23
     - 58.4 dBc
     - 54.4 dBc
     - -2.9 to +15.3 dB
   * - slow_cold, 2
     - 50.6 and 53.4 dBc
     - 50.2 and 51.7 dBc
     - 13 to 20
     - 62.1 dBc
     - 54.4 dBc
     - -0.4 to +7.4 dB
   * - fast_hot, 1
     - 47.1 and 50.7 dBc
     - 47.9 and 49.7 dBc
     - 9 to 20
     - 62.8 dBc
     - 55.2 dBc
     - -6.2 to +6.5 dB
   * - fast_hot, 2
     - 50.8 and 56.9 dBc
     - 51.0 and 55.8 dBc
     - 12 to 17
     - 63.8 dBc
     - 61.5 dBc
     - -10.6 to +2.9 dB

The plane search ran 7 model runs in every corner and seed, and the neighbour grid that it replaced, run
on the same search sets, ran 12 to 17 and held the same codes in all six (``make search-compare`` on run
J's trim folders, and on run trim_tt2 at tt, which printed run J's tt figures to the last digit).
In run J each corner and seed ran 45 model runs in all, and the corner set carried the residual HR3 and
HR5 of the held codes at every corner, fast_hot included, with no model run stalling its time step.
Run L ran 21 a corner and seed, and held the same codes with the same HR3 and HR5 after trim as run J.
The transistors' pre-trim HR3 lies within 0.8 dB of the corner set's and their HR5 1.0 to 2.4 dB above it,
at tt too, where both are taken at 27 C and 3.3 V.
On the trapezoid driver (runs trim_rf) HR3 after trim read 65.5, 64.3, 58.0, 61.2, 63.0 and 63.9 dBc in
the order of the table, and HR5 54.7, 59.9, 53.9, 55.3, 54.7 and 61.5 dBc.

The search set's prediction at the held codes and the transistors sit near 60 to 80 dBc there, where
residuals of 1e-4 of the fundamental decide the figure, so the last column spreads by several dB.
HR5 is not searched.
The rest of this section describes runs trim_rf, on the trapezoid driver.
Runs trim_rf carry the model's RF input load, RF and switch poles, LO line pole and common switching delay
(mixer model document); against the model before them (run G at tt and slow_cold, run trim_fh2 at
fast_hot, commits 89ddf45 and 5b6cb15) the worst HR3 after trim moves from 57.3 to 65.5 dBc at tt seed 1,
from 65.5 to 64.3 dBc at tt seed 2 and from 59.8 to 61.2 dBc at slow_cold seed 2, and the worst HR5 from
53.0 to 54.7 dBc and from 57.4 to 59.9 dBc at tt and from 53.8 to 55.3 dBc at slow_cold seed 2.
Slow_cold seed 1 and fast_hot give the same figures after trim to the digit given, the held codes' range
narrows by at most one code at each end, and the search set's HR3 at the held codes of tt seed 1 lies
-2.6 to +4.7 dB from the transistors' where it lay -0.1 to +11.5 dB.
The first trim_rf run at fast_hot stopped in sample 2 on a wave file whose printed time repeated (design
notes, Repeated time in a model run's wave file), and the table gives the run after the fix.
The three corners took 9.7, 8.4 and 11.4 minutes with both seeds side by side (2,822, 2,458 and 3,635
CPU-seconds).
At fast_hot the model runs of the corner set stall at reltol 1e-6 and go on at 2e-6.
In run trim_fh the corner set's residual fit did not hold there: in sample 1 it asked 12.6 % of a weight for
HR3 and HR5 and 27.9 % for HR3 alone, so its pre-trim figures are those of the frozen-LO model without
residual (sample 1's model part was run again from its transistor logs on the commit that falls back so),
and sample 2's fit, on the commit before, rested on the same unsound columns.
Those fast_hot pre-trim figures in the table are not to be used; the trimmed rows are transistor figures and
do not depend on them.
The cause was the Fourier measurement of model runs that take attosecond steps (design notes, Corner set's
residual fit out of reach at fast_hot).
With the measurement fixed (commit 30f37ac), the model part of run trim_fh, run again from its transistor
logs (run trim_fh_fit), carries the residual HR3 and HR5 in both samples, and its pre-trim figures are set
below against transistor runs at mid-code at the corner's own 85 C and 3.6 V on the same seeds.
Run trim_fh2, the trim bench at fast_hot with both seeds on commit 5b6cb15 (which holds the fix), gave the
same transistor figures as run trim_fh and the same pre-trim figures as run trim_fh_fit.
The two seeds took 12 minutes side by side, against about 30 for run trim_fh before the measurement read
each file once.

.. list-table:: fast_hot corner set after the measurement fix, worst of the four mixers (run trim_fh_fit, model; transistor tones at mid-code, 85 C, extracted core)
   :header-rows: 1

   * - Seed
     - Largest residual correction, first pass
     - HR3 and HR5 at mid-code, model
     - HR3 and HR5 at mid-code, transistors, 85 C
     - HR3 at mid-code, transistors, 27 C
   * - 1
     - 8.3 % of A's weight and 0.52 ps (mixer 2)
     - 47.5 and 48.1 dBc
     - 45.5 and 49.2 dBc
     - 46.3 dBc
   * - 2
     - 8.9 % of C's weight (mixer 4) and 0.31 ps (mixer 3)
     - 50.7 and 53.1 dBc
     - 49.1 and 54.9 dBc
     - 50.0 dBc

The fit's second pass moves a weight by less than 0.1 % and a time by less than 0.03 ps in either seed.
Mixer by mixer the model's pre-trim HR3 lies 0.0 to 2.0 dB above the transistors' and its HR5 0.0 to
5.7 dB below.
With the model's frequency response (runs trim_rf) the worst mixer's pre-trim HR3 and HR5 at fast_hot are
47.4 and 49.0 dBc (seed 1) and 50.5 and 54.9 dBc (seed 2), against 45.5 and 49.2 dBc and 49.1 and
54.9 dBc on those transistor runs; the mixers were not compared one by one again.

The model bench characterises slice0 at the corner's own supply and temperature and at 27 C and 3.3 V,
runs one transistor tone at 2.40 GHz at mid-code, and runs the model of each set at the corner's own supply
and temperature.

.. list-table:: Mixer model against the transistors, conversion gain of one mixer into its 4 R_L share, worst mixer (model bench at each corner on commit 28fde13, runs model_rf; model and extracted core)
   :header-rows: 1

   * - Corner
     - Transistors
     - Model, corner set
     - cg_error_db (row model_gain, at most 0.5 dB)
     - 27 C set's error
     - cg_error_db before (runs model_tt and model_x)
   * - tt
     - +14.97 dB
     - +15.07 dB
     - 0.101 dB
     - 0.10 dB
     - 0.120 dB
   * - slow_cold
     - +16.89 dB
     - +16.97 dB
     - 0.085 dB
     - 1.92 dB
     - 0.095 dB
   * - fast_hot
     - +13.52 dB
     - +13.63 dB
     - 0.113 dB
     - 1.66 dB
     - 0.144 dB

On the tanh-limited driver (run J) the model bench reads cg_error_db 0.099, 0.079 and 0.115 dB at tt,
slow_cold and fast_hot, and the 27 C set's error 0.10, 1.93 and 1.66 dB; the transistors give +14.97 dB at
tt, as before.

Runs model_tt (commit 29b7d17) and model_x (commit 8fd3801) ran the model before its frequency response.
The 27 C set misses the extremes by 1.7 to 1.9 dB, because the subcells' transconductance moves with
temperature, so the row is judged on the corner set.
The fault dac_gates_crossed (the switch gates of the trim DAC's two top bits crossed) is caught by the
short bench model_codemap (make check-codemap), the model bench's code-map check run alone: the DAC's
current at code 8 then misses the sum of its bits by a whole top bit.
The model bench stops on the same check at every corner; a stopped bench leaves its row without a value,
which the sign-off does not count as a catch (design note "Planted model fault stopped a bench instead of
failing a row").

mixer_core configuration
------------------------

The drawn core is judged alone in signoff/mixer_core.toml, whose core bench holds one mixer with the
extracted core, its two DACs at code 16, its offset sink, the slice's bias and termination and its 4 R_L
share of the bus load, and refers the gain to a loaded bus as the array does.
In run J its DRC found no violation, LVS matched, the layout fault was caught, and the core bench read
+2.99 dB at tt, +4.90 dB at slow_cold and +1.55 dB at fast_hot (at least 0 dB), against +3.01, +4.92 and
+1.57 dB on the trapezoid driver (run E).
The drawn core measures 58,336 um2 (mixer_core.area_um2).

Records
-------

Records are make targets outside CI.
The records configuration (records/records.toml) includes the main configuration and adds the crossed
corners, the array lit from each beam's direction with mismatch, the settling record and the time-step
candidates.
The model records (model beams, desensitisation, trim sweep and the LO skew record) were first run on the
model before its frequency response (commits before 28fde13) and were all run again on the model as it
stands: the desensitisation (run desens3), the LO skew record (run trim_skew7) and the trim sweep (run
trim_sweep3) on commit 165bbb8, and the model beams (run model_beams2) on commit a7639a2, which differs from
it in documents only; each section gives the earlier run's figures beside the new.

Mid-code harmonic rejection without mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make trim-nominal`` runs the trim bench at every corner with no mismatch drawn and the outer DACs at
code 16.
The architecture's Budgets section asks for at least 60 dBc at tt and 55 dBc at the extremes.

The figures come from the trim bench with ``--samples 0``, worst of the four mixers, which agree within
0.4 dB: on the extracted core (``make trim-nominal`` on commit b733cd4, run trim_nominal), on the
schematic (``make trim-nominal`` on commit 1edc28c, before the balance capacitors were sized for the drawn
core), and for the first cut (commit 21ce9a0, schematic, tt).

.. list-table:: HR3 and HR5 at code 16, no mismatch, worst of four mixers (trim)
   :header-rows: 1

   * - Corner
     - Extracted core
     - Schematic, balance for the schematic
     - First cut, schematic
   * - tt
     - 74.7, 75.4 dBc
     - 85.0, 73.2 dBc
     - 50.2, 51.0 dBc
   * - slow_cold
     - 59.3, 60.7 dBc
     - 63.3, 63.0 dBc
     - not run
   * - fast_hot
     - 56.8, 61.9 dBc
     - 60.7, 63.1 dBc
     - not run

On the extracted core, subcell B's timing is nulled at tt, and a weight error of about 0.12 % of B's term
sets HR3 near 75 dBc.
At the extremes B is about 0.15 ps early (slow_cold) and 0.2 ps late (fast_hot), because the current ratio
that the weights need moves with temperature while the balance capacitors are fixed.
The balance capacitors are sized for the drawn core (4.2 fF), whose emitter nets carry about 12.9 fF a unit
against the schematic's estimated 2 fF, so a ``--schematic`` run now carries about 2 fF more on B than it
needs; the schematic column was taken with the 2.2 fF that balanced the schematic.
With the kit's mismatch drawn the trim rows' pre-trim figures are in the sign-off table above.
At tt the two seeds give the following on either view (trim bench, commit b733cd4, runs trim_seeds2 and
trim_seeds_schem, the latter with ``--schematic`` and the balance capacitors sized for the drawn core).

.. list-table:: HR3 and HR5 at code 16 with the kit's mismatch, tt, worst of four mixers (trim)
   :header-rows: 1

   * - Seed
     - Extracted core
     - Schematic
   * - 1
     - 46.9, 50.8 dBc
     - 48.9, 49.8 dBc
   * - 2
     - 51.6, 54.6 dBc
     - 51.1, 49.5 dBc

Mismatch sets these figures on both views, 20 to 25 dB below the mismatch-free ones.
The seeds do not draw the same devices on the two views, because the extracted core holds each quad
transistor as one device a unit where the schematic has one device a quad, and the kit draws an HBT's area
once for each instance.
So the layout's own part is the mismatch-free difference above, and with mismatch the two views agree to
within the spread of two draws.

Trim range
~~~~~~~~~~

The trim bench prints, for every mixer, the codes of the outer DACs that null its HR3, from its own
mid-code runs.
The residual is the third-harmonic IF of the 7.12 GHz run over the wanted IF of the 2.40 GHz run, as a
phasor.
One code on A or C moves it by a step whose size comes from that DAC's frozen-LO weight a code up (an AC
run with the switches held, on the same netlist and seed), and whose direction lies 135 degrees behind or
ahead of subcell B's third-harmonic term.
The code also moves the subcell's switching time, which the frozen-LO weight misses, so each step is scaled
and turned by the ratio that runs in switching operation measured at the corner (design notes).
``make trim-slope`` measures that ratio with the 7.12 GHz run repeated one code up on A and on C, with no
mismatch, and writes records/trim_steps.csv, which the trim bench reads.
The bench checks that its runs drew the same mismatch by comparing every DAC's bit current across them.

.. list-table:: HR3 step per code in switching operation over the frozen-LO prediction (make trim-slope on the tree of commit b733cd4, run trim_slope3, extracted core)
   :header-rows: 1

   * - Corner
     - Subcell A
     - Subcell C
   * - tt
     - 2.71 at +73.1 deg
     - 2.72 at +73.4 deg
   * - slow_cold
     - 3.53 at +80.3 deg
     - 3.56 at +80.6 deg
   * - fast_hot
     - 2.20 at +66.3 deg
     - 2.21 at +66.6 deg

The four mixers agree within 0.05 % at each corner.
With the ratio applied, the null codes of every mixer lie between 9.4 and 22.2, inside the 2 to 29 that
the specification's trim range must cover, with no mismatch and with both seeds at every corner.
The largest distance from code 16, 6.6 codes, is less than half of the DAC's reach either side.

.. list-table:: HR3 null codes of the four mixers, least and greatest of both DACs (trim bench, commit b733cd4, extracted core)
   :header-rows: 1

   * - Corner
     - No mismatch (run trim_nominal)
     - Seed 1 (run trim_seeds2)
     - Seed 2 (run trim_seeds2)
   * - tt
     - 15.8 to 16.1
     - 10.3 to 21.4
     - 12.6 to 18.6
   * - slow_cold
     - 16.5 to 17.1
     - 11.0 to 22.2
     - 13.6 to 19.5
   * - fast_hot
     - 14.7 to 14.7
     - 9.4 to 20.2
     - 11.2 to 17.3

Operating point on a mismatch draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On commit c711e5c (unit extracted view, trapezoid LO driver, ``.options klu`` in every transient deck) one
of the eight array runs of ``make beams`` found no operating point: sample 1 with the wave from beam 2's
direction.
It was reproduced in a worktree of that commit (run tran_repro) with the transient of array_beams cut to
20 ps, so the netlist and seed, and with them the mismatch draw, were those of the record::

    signoff sim records/records.toml array_beams -D extracted=build/layout/mixer_core.extracted.spice \
        --corner tt --samples 2 --at beam=2

KLU reported a singular matrix in each stage: dynamic gmin stepping (at a quad base of slice 0), true gmin
stepping (at bus b3p) and source stepping failed, and the transient operating point stopped with
'Timestep too small' at the bias reference HBT of slice 0.
Sample 2 converged at once.
An ``op`` in place of the transient converged on the same draw after gmin stepping (run op_repro),
because there the antennas sit at their dc value of zero, while the transient's operating point takes
each antenna's sine at t = 0, which depends on the direction.

Each candidate was run on the failing draw, from the run's own deck with the same netlist and seed, by
ngspice alone on one thread.

.. list-table:: Candidates on the failing draw (run op_study, commit c711e5c, unit extracted view)
   :header-rows: 1

   * - Candidate
     - Outcome
     - CPU
   * - as recorded, KLU
     - fails as above
     - 73 s to the failure
   * - node sets of VBT (0.91 V), VLOB (0.966 VCC - 0.79 V) and the RF centre tap (0.544 VCC) of every
       slice, KLU
     - converges after dynamic gmin stepping, with one singular matrix on the way
     - 59 s to the first time step
   * - VCC ramped from zero over 2 ns, KLU
     - operating point found at zero supply, then 'Timestep too small' at 1.64 ns at the beta helper of
       slice 0
     - no first step at full supply
   * - default sparse solver (``.options klu`` dropped)
     - converges by plain Newton iteration, no gmin or source stepping
     - 6 s to the first time step

With the sparse solver, all eight runs of that commit (four directions, samples 1 and 2) reached their
operating point by plain Newton iteration (run op_sparse, the command above with ``--at beam=1,2,3,4``
and the deck without ``.options klu``).
The sparse solver does not move the mismatch-free figures: on commits 318f498 and 2c11980
(``signoff sim signoff/beam_mixer.toml idle --corner tt`` and ``signoff sim signoff/mixer_core.toml core
--corner tt``, extracted core), idle reads 21.2787 mA both times, and core reads 14.179 mV on the bus and
+2.98917 and +2.98918 dB.
It does cost CPU on the larger decks.
Run in pairs side by side on the same three cores (run solver_time, each pair the same deck with and
without ``.option klu``), the decks took:

.. list-table:: CPU of the same deck with each solver (run solver_time, extracted core)
   :header-rows: 1

   * - Deck
     - Time points
     - Sparse
     - KLU
   * - core, tt
     - 6,494
     - 17.8 s
     - 19.6 s
   * - idle, tt
     - 2,008
     - 47.6 s
     - 30.3 s
   * - array_beams, unit view, sample 2, beam 1, first 1 ns
     - 208
     - 40.3 s
     - 22.2 s

A slice tone transient of the trim took 142.5 s on the sparse solver against 88.8 s on KLU, one after
the other on one core (the lever timing of Sign-off time).
The sign-off therefore keeps KLU, and the operating point is made robust in two other ways.
The tanh-limited LO driver starts every line at VCC, as the trapezoid did, so that every deck starts from
the operating point that the sign-off has always solved (design notes, Operating point of the tanh-limited
driver).
On that driver the failing draw converges under KLU after dynamic gmin stepping, 12.8 CPU-seconds to its
first time step (run op_tanh, the op_study deck with the new driver), while the node sets on the new
driver were still stepping gmin after two minutes.
``make beams-op`` runs the first 20 ps of every draw and direction of ``make beams`` on the circuit of commit d6570c9,
and all eight reach their operating point under KLU (run beams_op): five after dynamic gmin stepping, the
other three by plain Newton iteration, and none needs true gmin or source stepping.
For any later draw, the command benches' deck runner runs a deck once more on the default solver when KLU
loses its operating point (gmin and source stepping failed and the run stopped), says so in the bench's
output and keeps the first log beside it; a plain deck has no such second run.

Beams with mismatch
~~~~~~~~~~~~~~~~~~~

``make beams`` lights the four-slice array from each beam's direction in turn, with the kit's mismatch
drawn (samples 1 and 2, tt), and builds the cross-talk matrix of the four buses.
The figures below come from run beams_ext, ``make beams`` on commit 2c11980: the extracted core with every
drawn unit device as its own instance (the unit view), the tanh-limited LO driver and the default sparse
solver.
All eight runs completed, each reaching its operating point by plain Newton iteration, and took
149 CPU-minutes and 57 minutes on three cores (user time of the make target, beside other work on the
machine).
Each row is a bus and each column the direction of the wave, in mV at 40 MHz, for -30 dBm an antenna.

.. list-table:: Bus amplitudes with mismatch, sample 1 (run beams_ext, extracted core)
   :header-rows: 1

   * - Bus
     - u = -0.75
     - u = -0.25
     - u = +0.25
     - u = +0.75
   * - 1
     - 56.680
     - 0.176
     - 0.420
     - 0.204
   * - 2
     - 0.061
     - 57.182
     - 0.099
     - 0.423
   * - 3
     - 0.509
     - 0.231
     - 56.776
     - 0.290
   * - 4
     - 0.157
     - 0.401
     - 0.174
     - 56.800

.. list-table:: Bus amplitudes with mismatch, sample 2 (run beams_ext, extracted core)
   :header-rows: 1

   * - Bus
     - u = -0.75
     - u = -0.25
     - u = +0.25
     - u = +0.75
   * - 1
     - 56.174
     - 0.230
     - 0.140
     - 0.318
   * - 2
     - 0.298
     - 56.336
     - 0.186
     - 0.252
   * - 3
     - 0.327
     - 0.338
     - 56.286
     - 0.182
   * - 4
     - 0.186
     - 0.182
     - 0.255
     - 56.536

Beam 1's null at u = -0.25 is 50.2 dB (sample 1) and 47.8 dB (sample 2), against 20 dB required
and 30 dB as the stretch row.
The worst cross-talk among the four beams is 40.9 dB (sample 1, beam 3 for a wave from beam 1's
direction).
In the other sample the worst is 44.4 dB.
Without mismatch the array's null is set by the simulator alone (see the rows above).

The earlier record, ``make beams`` run with ``--schematic`` on commit b6dfa93 (schematic core, trapezoid
LO driver), gave 59.7 and 43.9 dB for beam 1's null and 41.7 dB for the worst cross-talk (sample 2,
beam 4 for a wave from beam 3's direction).
The schematic draws each quad position as one npn13G2 with Nx set to N (5 in subcells A and C, 7 in B),
and the kit draws one area factor, agauss(1, 0.1), per instance whatever its Nx.
Each schematic quad device so carries the full 10 % area sigma, where the N units drawn in the layout
average it down by the square root of N (2.2 and 2.6 times), and its junction capacitances scale as
Nx^0.8 (cjcp) to Nx^0.975 (cje) where N units give N times a unit's.
The schematic's figures below therefore overstate the quads' mismatch; the merged view that the sign-off
simulates (one instance with m set to N, one draw shared by the N copies) overstates it in the same way,
and the figures to quote for the IP are those of the unit view above.
Two draws do not show the difference, though: the unit view's worst cross-talk (40.9 dB) lies below the
schematic's (41.7 dB), and so does its null in sample 1.
The two netlists draw different values under the same seed, and the devices outside the quads, whose
mismatch is the same in both views, may set these figures; more samples would be needed to separate the
views.

.. list-table:: Bus amplitudes with mismatch, sample 1 (array_beams, commit b6dfa93, schematic core)
   :header-rows: 1

   * - Bus
     - u = -0.75
     - u = -0.25
     - u = +0.25
     - u = +0.75
   * - 1
     - 57.524
     - 0.059
     - 0.201
     - 0.109
   * - 2
     - 0.094
     - 57.292
     - 0.032
     - 0.262
   * - 3
     - 0.251
     - 0.098
     - 57.681
     - 0.151
   * - 4
     - 0.223
     - 0.290
     - 0.032
     - 57.738

.. list-table:: Bus amplitudes with mismatch, sample 2 (array_beams, commit b6dfa93, schematic core)
   :header-rows: 1

   * - Bus
     - u = -0.75
     - u = -0.25
     - u = +0.25
     - u = +0.75
   * - 1
     - 58.049
     - 0.371
     - 0.083
     - 0.344
   * - 2
     - 0.336
     - 57.220
     - 0.464
     - 0.078
   * - 3
     - 0.146
     - 0.296
     - 57.629
     - 0.386
   * - 4
     - 0.330
     - 0.187
     - 0.474
     - 57.588

Beam patterns on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-beams`` runs the model array at every corner with both mismatch seeds.
For each corner and seed the transistor runs of the model bench characterise slice0, with the extracted core,
at the corner's own supply and temperature.
The model array (benches/fixtures/model_array_fixture.spice) then holds the four model slices on the four
bus loads as the array fixture does, each slice with its own LO driver and 50 ohm antenna.
Every slice takes the model cards of slice0's characterisation of that seed, so the four slices share one
draw of the mixers.
The patterns therefore show the taps and that draw's subcell errors, not the mixers' slice-to-slice mismatch.
Each model slice keeps the kit's rf_term, whose rppd halves draw their own mismatch in every slice, so the
terminations do differ from slice to slice (the input amplitudes below).

Each model slice sees only its own antenna, at the same -30 dBm in every run, and the buses add the slices'
currents, so four runs, each with one antenna driven at -30 dBm and 2.40 GHz, give every bus's complex
response to every antenna.
The pattern of beam b for a wave from u is the sum of bus b's four responses, each turned by the wave's
phase at its antenna (antenna k is reached k times 180 u degrees late, as in the array fixture).
It is written at 181 angles from -90 to +90 degrees in 1 degree steps, with u = sin(angle).
Two direct runs, every antenna driven by a wave from u = -0.75 (beam 1's direction) and from u = -0.25
(its null), check the sum.
The bench fails if the sum misses any bus of a direct run by more than 0.1 dB of that run's lit bus
(design notes).
A null's depth is the beam's peak over its response at another beam's direction.

.. list-table:: Model array at -30 dBm an antenna (make model-beams on commit a7639a2, run model_beams2, model with its frequency response from the extracted core)
   :header-rows: 1

   * - Corner, seed
     - Input amplitudes
     - Beam peaks
     - Beam 1 at u = -0.25
     - Shallowest null, all beams
     - Gain, bus 1 over the four inputs
   * - tt, 1
     - 9.906 to 9.924 mV
     - 56.19 to 59.29 mV
     - 71.7 dB
     - 64.6 dB
     - +3.03 dB
   * - tt, 2
     - 9.894 to 9.928 mV
     - 56.16 to 59.70 mV
     - 60.9 dB
     - 60.9 dB
     - +3.02 dB
   * - slow_cold, 1
     - 10.280 to 10.298 mV
     - 72.87 to 76.21 mV
     - 72.0 dB
     - 65.0 dB
     - +4.96 dB
   * - slow_cold, 2
     - 10.268 to 10.301 mV
     - 71.94 to 76.48 mV
     - 61.2 dB
     - 61.2 dB
     - +4.93 dB
   * - fast_hot, 1
     - 9.504 to 9.522 mV
     - 45.54 to 48.46 mV
     - 71.4 dB
     - 64.3 dB
     - +1.56 dB
   * - fast_hot, 2
     - 9.493 to 9.527 mV
     - 45.68 to 48.91 mV
     - 60.6 dB
     - 60.6 dB
     - +1.59 dB

Every beam peaks at its own direction within 4e-5 in u, and the sum reproduces every bus of both direct runs
with an error vector 130 to 163 dB below the lit bus.
The figures are printed by ``python3 -m beammixer.patterns report`` on each run folder, which prints every
beam's depth at each other beam's direction.
Run model_beams (commit 43dbaa3), on the model before its RF input load and frequency response, gave input
amplitudes 1.7 % higher (10.077 to 10.096 mV at tt seed 1), since that model drew no input current, the
same nulls within 0.2 dB (64.5 and 60.7 dB at tt) and peaks within 4e-6 in u.

Because every slice carries the same cards, the four contributions to a bus differ only by their taps and
by the input amplitude of their slice.
A subcell error (a weight or a switching time) changes its mixer's complex gain in all four slices alike,
so it scales a beam without moving its nulls.
The draw's subcell errors show instead in the beam peaks, which differ by up to 0.59 dB between the four
beams, against 0.0003 dB with no mismatch (run beams_dbg at tt).
The nulls of 60 to 72 dB are set by the four terminations, whose amplitudes differ by up to 0.35 %, and
every beam has the same shallowest null because the termination errors are common to all buses.
With no mismatch at all the nulls lie about 145 dB down, at the simulator's floor (run beams_dbg).
The null with the mixers' own mismatch is the transistor record of the section above (59.7 and 43.9 dB at
tt, schematic core).
A model record of it needs each slice characterised with its own draw.
The model array's gain agrees with the transistor array's of runs E and H2 (+2.99, +4.90 and +1.54 dB, no
mismatch) within 0.06 dB at every corner (0.09 dB in run model_beams).

.. image:: img/model_beams.png

The plot is drawn by ``python3 doc/beam_patterns.py`` from records/model_beams.csv, which ``make
model-beams`` writes from the run's tt folders.
The 1 degree grid does not fall on the beams' directions, so the plotted nulls are the grid's and shallower
than the depths in the table.

Desensitisation on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make desens`` lights the model array with a wanted signal from beam 1's direction (u = -0.75, 2.40 GHz,
-30 dBm at every antenna) and an interferer from beam 1's null (u = -0.25, 2.44 GHz).
The model is characterised as for the beam patterns, at tt, and every slice takes slice0's cards.
The interferer is swept from -40 dBm an antenna in 2 dB steps until the wanted's output on bus 1 has dropped
by 1 dB against a run without it.
The sweep stops at 0 dBm at the latest, and the bench fails if the drop has not reached 1 dB by then.
The wanted is read at 40 MHz, and the interferer's 80 MHz IF fills two periods of the 25 ns window, so it
does not enter that reading.
The 1 dB point is interpolated linearly in dB between the two levels around it.
The record is seed 1.
``signoff sim`` runs at least two samples, so seed 2 is given beside it.

Beside the sweep the bench takes one point on transistors: the slice fixture with slice0 (as the trim bench
uses it) carries the wanted and the interferer as two tones on its one antenna, at the interferer level of
the model's 1 dB point, against the model slice (the model fixture) at the same two tones.
The interferer enters as the Norton equivalent of a 50 ohm source, across the fixture's own antenna.
Each drop is taken against that view's own run with the wanted alone, on the same netlist and seed.
In a single slice there is no beam null, so this point checks the model's compression against the
transistors, not the array's rejection of the interferer.

.. list-table:: Wanted drop on bus 1 against the interferer level, model array, tt (make desens on commit 165bbb8, run desens3, model from the extracted core)
   :header-rows: 1

   * - Interferer an antenna
     - Seed 1
     - Seed 2
   * - -40 dBm
     - 0.0006 dB
     - 0.0006 dB
   * - -30 dBm
     - 0.0058 dB
     - 0.0056 dB
   * - -20 dBm
     - 0.058 dB
     - 0.056 dB
   * - -14 dBm
     - 0.230 dB
     - 0.220 dB
   * - -10 dBm
     - 0.565 dB
     - 0.541 dB
   * - -8 dBm
     - 0.879 dB
     - 0.843 dB
   * - -6 dBm
     - 1.354 dB
     - 1.299 dB

.. list-table:: 1 dB desensitisation of beam 1 and one slice's check (make desens on commit 165bbb8, run desens3)
   :header-rows: 1

   * - Seed
     - Interferer for 1 dB, model array
     - Slice drop at that level, transistors
     - Slice drop at that level, model
   * - 1
     - -7.49 dBm
     - 1.09 dB
     - 0.98 dB
   * - 2
     - -7.31 dBm
     - 1.14 dB
     - 0.98 dB

The sweep ran 18 levels in each seed, the last at -6 dBm, with the model's compression fitted within 0.1 V
of the RF input.
The model's slice drop is 0.11 and 0.16 dB short of the transistors'.
Run desens3 is the first on the model with its RF input load and frequency response (commit 28fde13 and
after); run desens2 on commit 6cdc0c9, before them, put the 1 dB point at -7.64 and -7.47 dBm with slice
drops of 1.04 and 1.09 dB on transistors against 0.98 dB on the model, so the new model puts the 1 dB point
0.15 and 0.16 dB higher and its slice check lies 0.05 dB further from the transistors.
Run desens3 took 11 minutes beside the skew record.
Run desens on commit dc150cd gave the same sweep and 0.88 dB on the model in seed 1 (1.04 dB on
transistors), and its seed 2 check did not finish, because signoff sim counts a run's time-out from the start
of the command and that seed had queued behind seed 1 (-j 1); make desens now runs both seeds side by side,
and run desens2 took 15 minutes.
An earlier run on commit 43dbaa3, with the compression fitted over the whole DC sweep, put the 1 dB point at
-12.46 dBm with the slice dropping 0.29 dB on transistors against 0.98 dB on the model (design notes).
The drop grows with the interferer's power, as compression in each mixer's input stage does, and the
interferer's null on bus 1 does not protect the wanted, because each slice compresses on its own antenna's
signal before the buses add.
At the model's 1 dB point the transistor slice drops 0.17 dB more than the model slice.
The transistors' own 1 dB point of the array was not run.

Trim sweep on the model
~~~~~~~~~~~~~~~~~~~~~~~

``make trim-sweep`` runs the production trim at tt with no mismatch, fits the model's corner set at the
held codes (16 and 16 for every mixer here), and sweeps each outer code from 0 to 31 with the other held,
at 2.40, 7.12 and 11.84 GHz on the model.
The curves are written to records/trim_sweep.csv and drawn by ``python3 doc/plots.py trim-sweep`` with the
bench's transistor checks: the held codes with A moved to 8, 24 and 31, each at the three tones on
transistors with the extracted core, side by side.

.. image:: img/trim_sweep.png

.. list-table:: Worst of the four mixers against one outer code, model with its frequency response (make trim-sweep on commit 165bbb8, run trim_sweep3)
   :header-rows: 1

   * - Code
     - HR3, A swept
     - HR5, A swept
     - HR3, C swept
     - HR5, C swept
   * - 0
     - 38.5 dBc
     - 40.8 dBc
     - 38.8 dBc
     - 40.8 dBc
   * - 8
     - 44.2 dBc
     - 46.4 dBc
     - 44.5 dBc
     - 46.2 dBc
   * - 12
     - 49.9 dBc
     - 52.2 dBc
     - 50.6 dBc
     - 51.7 dBc
   * - 16
     - 74.7 dBc
     - 75.5 dBc
     - 74.7 dBc
     - 75.5 dBc
   * - 20
     - 50.0 dBc
     - 52.1 dBc
     - 49.3 dBc
     - 52.5 dBc
   * - 24
     - 43.8 dBc
     - 45.9 dBc
     - 43.4 dBc
     - 46.0 dBc
   * - 31
     - 38.2 dBc
     - 40.3 dBc
     - 37.8 dBc
     - 40.2 dBc

Four codes off the null cost about 25 dB, and the four mixers lie within 0.21 dB of each other.
Runs trim_sweep (commit b00e2c9) and trim_sweep2 (commit 6cdc0c9), on the model before its frequency
response, gave HR5 curves 1.2 to 2.2 dB lower away from the null (38.6, 44.6 and 39.1 dBc at A codes 0, 8 and
31) and HR3 curves within 0.7 dB of these.

.. list-table:: Transistor checks of the A sweep, every mixer alike to 0.1 dB (make trim-sweep on commit 165bbb8, run trim_sweep3, extracted core)
   :header-rows: 1

   * - Code of A
     - HR3, model
     - HR3, transistors
     - HR5, model
     - HR5, transistors
     - HR5, model before (run trim_sweep2)
   * - 8
     - 44.2 to 44.3 dBc
     - 43.2 dBc
     - 46.4 to 46.5 dBc
     - 46.7 dBc
     - 44.5 to 44.6 dBc
   * - 24
     - 43.8 to 43.9 dBc
     - 44.5 dBc
     - 45.9 to 46.0 dBc
     - 47.7 to 47.8 dBc
     - 44.4 to 44.5 dBc
   * - 31
     - 38.2 to 38.3 dBc
     - 39.5 dBc
     - 40.3 to 40.4 dBc
     - 42.7 dBc
     - 39.1 dBc

The model's HR3 lies within 1.30 dB of the transistors' at the three codes (0.94 dB in run trim_sweep2),
and its HR5 0.24 to 2.47 dB below them, where it lay 2.1 to 3.7 dB below: away from the null the model's
fifth-harmonic response is still larger than the transistors', so its HR5 stays pessimistic there.
The transistor checks equal those of run trim_sweep2 to the digit.
The first run of the record (trim_sweep, commit b00e2c9) took its 90 minutes while the machine ran the whole
sign-off and three other records, and stopped in the first check; run trim_sweep2 took 55 minutes, of which
about 26 went to reading the 192 model runs' files before the measurement read each file once (Sign-off time),
and run trim_sweep3 took 25 minutes beside the model beam record.

LO phase 1 ps late
~~~~~~~~~~~~~~~~~~

``make trim-skew`` runs at tt with both seeds while the driver's lines LO1 and LO5, one differential LO
phase, start 1 ps late.
That phase feeds subcell C of mixer 1, B of mixer 2 and A of mixer 3.
Both lines move, because one line 1 ps from its partner's edge stalls the model's time step.
The bench first takes the search set at mid-code, 27 C and 3.3 V on the slice without the skew (its DAC
bits, weights, switch-base crossings, code slopes and residual fit), and then runs that set with the late
lines against the transistors with them, so the comparison isolates what the model makes of the skew.
It then runs the production trim on the skewed slice, as production would on such a chip, and sets HR3
after the trim against HR3 before it.

.. list-table:: HR3 at mid-code with the LO phase 1 ps late, model fitted without the skew against transistors, tt (make trim-skew on commit fa73ad7, run trim_skew6, extracted core)
   :header-rows: 1

   * - Seed, mixer
     - Transistors, no skew
     - Transistors, skew
     - Model, skew
     - Model less transistors
   * - 1, 1
     - 57.4 dBc
     - 45.2 dBc
     - 43.9 dBc
     - -1.32 dB
   * - 1, 2
     - 47.0 dBc
     - 56.0 dBc
     - 49.5 dBc
     - -6.41 dB
   * - 1, 3
     - 46.9 dBc
     - 53.4 dBc
     - 54.2 dBc
     - +0.88 dB
   * - 1, 4
     - 61.1 dBc
     - 59.9 dBc
     - 61.3 dBc
     - +1.32 dB
   * - 2, 1
     - 52.5 dBc
     - 46.4 dBc
     - 44.1 dBc
     - -2.28 dB
   * - 2, 2
     - 58.9 dBc
     - 42.9 dBc
     - 41.4 dBc
     - -1.58 dB
   * - 2, 3
     - 52.1 dBc
     - 43.8 dBc
     - 42.4 dBc
     - -1.42 dB
   * - 2, 4
     - 51.6 dBc
     - 51.1 dBc
     - 51.7 dBc
     - +0.62 dB

.. list-table:: The trim on the skewed slice, tt (run trim_skew6, transistors with the extracted core)
   :header-rows: 1

   * - Seed
     - HR3 at mid-code, worst mixer
     - HR3 after trim, worst mixer
     - HR3 after trim less before it, per mixer
     - HR5 after trim, worst mixer
   * - 1
     - 45.2 dBc
     - 67.1 dBc
     - +13.0 to +25.1 dB
     - 50.6 dBc
   * - 2
     - 42.9 dBc
     - 56.2 dBc
     - +12.3 to +29.4 dB
     - 47.3 dBc

HR3 after the trim lies 12 to 29 dB above its value before the trim for every mixer of both seeds, so the
trim does not write the skew onto the transistors as a false weight.
The trim's figures equal those of the first skew record (run trim_skew5, commit 89ddf45) to the printed
digit.

The agreement within 1 dB is missed for five of the eight mixers, by up to 6.4 dB.
The model moves HR3 in the right direction for every mixer, and the miss is systematic: the change that the
skew makes in the complex HR3 response (third-harmonic IF phasor over the fundamental's magnitude) is 1.21
to 1.27 times the transistors' in mixers 1 to 3 of both seeds, and lags it by 6 to 12 degrees.
A miss of 25 % in that change costs several dB where the skew brings the response close to a null, as in
mixer 2 of seed 1 (56.0 dBc on transistors).
Part of the excess is the RF input: the model draws no current from the termination, and in the transistor
run the termination's voltage at 7.12 GHz is 0.907 of the model run's and lags it by 21.8 degrees, against
0.986 and 7.8 degrees at 2.40 GHz (seed 1).
That loading accounts for about a third of the magnitude, and it turns the phase the wrong way, so a
further term in the RF path at the harmonics, not yet characterised, sets the rest.
The phase also depends on when the collector currents switch: the model switches at its LO lines' crossings
moved by each subcell's shift from its mixer's mean, and a delay common to a mixer's subcells, which the
residual fit cannot see, turns the skew's change by three times its LO phase; the switch bases cross 2.7 ps
ahead of the driver's lines, and the collector currents' own delay behind the bases was not measured.
The first design of this record compared the model before its residual fit, which misses by up to 16 dB
without any skew (run trim_skew5).
The two seeds took 20 minutes side by side on the shared machine.

The model now carries the RF input load, the RF path's pole, the switch bases' load on the LO lines, the
switch pairs' pole and a common switching delay set by the wanted output's phase (mixer model document;
design notes, Model's response to a late LO line).
The record's Python was run again with that model on copies of run trim_skew6's folders, with the
transistor tone runs taken from their logs and the characterisation decks run anew (folder skew_d, commit
53e6588, extracted core), up to the model-against-transistor comparison.
Run trim_skew7, the whole record (``make trim-skew`` on commit 165bbb8, extracted core), then ran it with
that model from the start, the trim on the skewed slice included, and gave the same comparison to the digits
below.

.. list-table:: HR3 at mid-code with the LO phase 1 ps late, the model with its frequency response (folder skew_d and run trim_skew7, tt, extracted core)
   :header-rows: 1

   * - Seed, mixer
     - Transistors, skew
     - Model, skew
     - Model less transistors
     - Before (run trim_skew6)
   * - 1, 1
     - 45.2 dBc
     - 44.5 dBc
     - -0.70 dB
     - -1.32 dB
   * - 1, 2
     - 56.0 dBc
     - 52.8 dBc
     - -3.14 dB
     - -6.41 dB
   * - 1, 3
     - 53.4 dBc
     - 53.0 dBc
     - -0.36 dB
     - +0.88 dB
   * - 1, 4
     - 59.9 dBc
     - 61.1 dBc
     - +1.18 dB
     - +1.32 dB
   * - 2, 1
     - 46.4 dBc
     - 45.1 dBc
     - -1.24 dB
     - -2.28 dB
   * - 2, 2
     - 42.9 dBc
     - 42.2 dBc
     - -0.77 dB
     - -1.58 dB
   * - 2, 3
     - 43.8 dBc
     - 43.2 dBc
     - -0.65 dB
     - -1.42 dB
   * - 2, 4
     - 51.1 dBc
     - 51.6 dBc
     - +0.54 dB
     - +0.62 dB

The miss falls in every mixer, but three of the eight stay outside 1 dB, at worst 3.14 dB in mixer 2 of
seed 1, and the row stays in signoff/pending.
The skew's change of the HR3 response on the model now lies within 7 degrees of the transistors' and is
1.08 to 1.14 times as large in mixers 1 to 3, which sets the rest of the miss.
Mixer 4, which no late line feeds, moves on transistors and not on the model.

.. list-table:: The trim on the skewed slice with the model's frequency response, tt (run trim_skew7, transistors with the extracted core)
   :header-rows: 1

   * - Seed
     - HR3 at mid-code, worst mixer
     - Held codes
     - HR3 after trim, worst mixer
     - HR3 after trim less before it, per mixer
     - HR5 after trim, worst mixer
   * - 1
     - 45.2 dBc
     - 11 to 18
     - 59.2 dBc
     - +13.0 to +19.0 dB
     - 49.2 dBc
   * - 2
     - 42.9 dBc
     - 7 to 25
     - 56.2 dBc
     - +12.3 to +29.3 dB
     - 47.3 dBc

HR3 after the trim is 12.3 to 29.3 dB above its value before it in every mixer, as the record asks.
Against run trim_skew6 (the model before) seed 2 gives the same figures to the digit, and seed 1's worst HR3
after trim falls from 67.1 to 59.2 dBc and its HR5 from 50.6 to 49.2 dBc, both at mixer 1, whose HR3 rose by
13.96 dB.
The two seeds took 14 minutes side by side, beside run desens3.

Crossed corners
~~~~~~~~~~~~~~~

``make crossed`` runs each block's shortest bench where the specification's ranges cross: slow and cold at
the high supply, fast and hot at the low supply, and passives against transistors both ways.
The figures come from its run with ``--schematic`` on commit b6dfa93.
idle runs at 3.3 V and 27 C, as its row demands, so its crossings are those of process and passives.
Nothing failed.

.. list-table:: Crossed corners (schematic)
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - Supply current, DACs at full code
     - Bias loop margin, VBT settling
     - DAC reach below and above 1/sqrt(2), monotonic
   * - slow_cold_high
     - ss, 3.6 V, -40 C, wcs
     - 21.33 mA
     - 65.4 deg, 4.03 ns
     - 3.7 %, 2.8 %, yes
   * - fast_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 21.24 mA
     - 53.1 deg, 4.15 ns
     - 5.2 %, 4.1 %, yes
   * - slow_fast_passives
     - ss, 3.0 V, -40 C, hbt wcs, res and cap bcs
     - 20.74 mA
     - 59.3 deg, 3.39 ns
     - 4.5 %, 3.5 %, yes
   * - fast_slow_passives
     - ff, 3.6 V, 85 C, hbt bcs, res and cap wcs
     - 21.81 mA
     - 59.0 deg, 5.26 ns
     - 4.2 %, 3.3 %, yes

The supply current at fast_slow_passives, 21.81 mA, has the least margin against the 22 mA of the supply
current row, which is judged at the locked corners only.
The slow passives also give the slowest VBT settling, 5.26 ns after a 10 % IREF step, against the 3 ns
that the architecture's time constants aim at; no row judges it.

IF window and time step
~~~~~~~~~~~~~~~~~~~~~~~

Every Fourier figure is taken over one IF period after the settling time.
The settle record follows the switch emitter nets of mixer 1, its tails, VBT and VLOB from the start of the
LO with no RF, and compares each node's mean over one LO period with its mean over the last six periods of
the 15 ns run.
On the first cut's circuit (``signoff sim records/records.toml settle``, tt, commit 21ce9a0, schematic,
read then with plain sample means) the emitter nets were still 19 mV from their final level at 5 ns.
That drift is common to both sides of every quad, so it does not reach the IF: the trim and p1db figures of
35 ns runs, read over 5 to 30 ns instead of 10 to 35 ns, moved by at most 0.003 dB (HR3), 0.002 dB (HR5)
and 0.0000 dB (P1dB), and the array's gain by 0.0001 dB.
Every record is therefore 30 ns long with the window from 5 ns.

Run settle_tanh repeats the record on the circuit of commit 318f498, with the extracted core in its merged
view and the tanh-limited LO driver (``signoff sim records/records.toml settle --corner tt``, 50.6 s of
user CPU time), and run settle_tanh_slow_cold does so at slow_cold (``--corner slow_cold``, 63.1 s).
The figures are those that ``python3 -m beammixer.post settle`` of commit bd1dd90 prints on each run's
folder, and the table gives the largest offset of each group of nodes.

.. list-table:: LO-period mean less final level (runs settle_tanh and settle_tanh_slow_cold, extracted merged core, tanh LO driver)
   :header-rows: 1

   * - Nodes
     - Corner
     - At 3 ns
     - At 4 ns
     - At 5 ns
   * - emitter nets CPA, CPB, CPC
     - tt
     - 2.54 mV
     - 1.61 mV
     - 1.20 mV
   * - tails TA, TB, TC
     - tt
     - 1.87 mV
     - 0.87 mV
     - 0.52 mV
   * - VBT
     - tt
     - 0.26 mV
     - 0.43 mV
     - 0.24 mV
   * - VLOB
     - tt
     - 1.46 mV
     - 1.03 mV
     - 0.79 mV
   * - emitter nets CPA, CPB, CPC
     - slow_cold
     - 3.32 mV
     - 2.16 mV
     - 1.57 mV
   * - tails TA, TB, TC
     - slow_cold
     - 2.94 mV
     - 1.68 mV
     - 1.06 mV
   * - VBT
     - slow_cold
     - 0.12 mV
     - 0.34 mV
     - 0.23 mV
   * - VLOB
     - slow_cold
     - 1.76 mV
     - 1.27 mV
     - 0.97 mV

The largest offset at 5 ns is CPB's at both corners (window_offset_mv 1.196 at tt and 1.571 at slow_cold),
about a sixteenth of the first cut's 19 mV.
The run does not separate the circuit's changes since the first cut from those of the view, the LO driver
and the post's time-weighted means (design notes, Settle record's LO-period means).
The three tails agree within 0.03 mV from 3 ns on, and VBT crosses its final level once and is 0.43 mV
above it at 4 ns (tt) before it comes within 0.24 mV at 5 ns.
VLOB is the slowest node, and its offset falls from 1.03 to 0.79 mV between 4 and 5 ns at tt, a time
constant of about 3.8 ns, so the final level taken over the last six periods is itself about 0.1 mV short
of the settled one.
The emitter nets fall with the tails up to 3 ns and at VLOB's rate after 4 ns.
At 4 ns every node is within 2.2 mV of its final level at both corners, and at 3 ns within 3.4 mV.
The window still starts at 5 ns, because the figures that a small disturbance of the IF moves most (HR3,
HR5 and the array's nulls) have not been read over a window from 3 or 4 ns.

.. image:: img/settle.png

The time-step study compares each bench's step ceiling with a coarser one at tt, over the same window, on
the first cut's circuit (runs ref_* and cand_* of the step study, commits 12dc049 and 7286ab5).

.. list-table:: Time-step study at tt
   :header-rows: 1

   * - Bench
     - Figure
     - Ceiling kept
     - Coarser ceiling
     - Change
     - User CPU, kept and coarser
   * - array
     - conversion gain
     - 5 ps: +3.0937 dB
     - 10 ps: +3.0977 dB
     - +0.004 dB
     - 2,042 s (35 ns), 1,832 s (30 ns)
   * - array
     - beam 1 null, no mismatch
     - 5 ps: 167.0 dB
     - 10 ps: 154.8 dB
     - -12.1 dB
     -
   * - p1db
     - input P1dB
     - 5 ps: -5.944 dBm
     - 10 ps: -5.954 dBm
     - -0.010 dB
     - 742 s (35 ns), 660 s (30 ns)
   * - trim
     - HR3, HR5 at mid-code
     - 4 ps: 50.23, 51.04 dBc
     - 8 ps: 50.49 to 51.31, 51.72 to 51.75 dBc
     - up to +1.08 dB
     - 756 s (35 ns), 605 s (30 ns)

Coarser ceiling and shorter record together took 0.80 to 0.90 of the CPU time, little more than the
shorter record alone (30 over 35 ns is 0.86), because ngspice's truncation-error control, not the
ceiling, sets the step on the LO edges.
The 8 ps ceiling moves HR3 by more than the 0.5 dB allowed, and the 10 ps ceiling moves the array's null,
a figure of the simulator's floor, by 12 dB, so every bench keeps its first-cut ceiling (5 ps, and 4 ps for
the harmonic tones).
``make step-study`` repeats the array and p1db comparison on the current design.

Supply sweeps and DAC reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweeps`` runs two benches that no row uses.
The bias_sweep figures come from the first cut (commit 12dc049, schematic); the DAC's change of VBT load
moves them little, but they were not taken again.

.. list-table:: Bias against VCC from 3.0 to 3.6 V (bias_sweep)
   :header-rows: 1

   * - Corner
     - Helper Vce
     - Unit tail current
   * - slow_cold (-40 C)
     - 0.31 to 0.74 V
     - 245 to 247 uA
   * - tt (27 C)
     - 0.45 to 0.89 V
     - 235 to 236 uA
   * - fast_hot (85 C)
     - 0.60 to 1.04 V
     - 224 to 225 uA

The dac_reach figures come from ``signoff sim signoff/beam_mixer.toml dac_reach`` at each corner on
commit 30186ac (schematic core), the DAC with one switch a bit, before the subcell-B sink was raised to
309 uA, which is the command that ``make sweeps`` runs.
The bench takes subcell A's weight against subcell B's from frozen-LO AC and the DAC's sink current from
the same operating point, at each of the 32 codes.
Steps are given in LSB of the sink current, each the step over the mean step from code 0 to code 31.

.. list-table:: Outer-to-centre weight of mixer 1 and the outer DAC's steps, switches frozen (dac_reach)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Span
     - Reach below and above 1/sqrt(2)
     - LSB
     - Smallest and largest step
     - Monotonic
   * - tt
     - 0.678
     - 0.710
     - 0.734
     - 7.8 %
     - 4.1 %, 3.8 %
     - 10.96 uA
     - 0.9999, 1.0001 LSB
     - yes
   * - slow_cold
     - 0.683
     - 0.709
     - 0.729
     - 6.4 %
     - 3.4 %, 3.1 %
     - 10.96 uA
     - 0.9999, 1.0001 LSB
     - yes
   * - fast_hot
     - 0.673
     - 0.712
     - 0.742
     - 9.6 %
     - 4.8 %, 4.9 %
     - 11.19 uA
     - 0.9999, 1.0001 LSB
     - yes

The target weight is 1/sqrt(2) = 0.7071.
No mismatch is drawn, so the steps show the DAC's design alone.
The weight itself does not follow the current linearly, because the share of a tail-current change that
reaches the weight falls as the current rises: its steps run from 0.84 to 1.19 of their mean at every
corner, and they fall steadily with the code.
At code 0 the DAC sinks under 0.1 nA.
The first cut's DAC reached from 3.4 % below the target to 2.6 % above it at slow_cold.


LO driver
~~~~~~~~~

Each LO line of the fixtures is a tanh-limited sine whose slope at the crossing is that of the 30 ps
edge, through the same 50 ohm, and starts at VCC.
It replaced a 30 ps trapezoid, whose edge corners are breakpoints (32 in every LO period of a slice) that
set the time step of every LO-driven run (Sign-off time).
``make source-study`` runs every sign-off bench at tt without mismatch on both drivers, in two trees that
differ in the driver alone (run source_study on commit b366d85, extracted core; the trapezoid's trim
reads the step table that ``make trim-slope`` wrote for it at commit c711e5c).

.. list-table:: Every sign-off bench at tt on both LO drivers (run source_study, extracted core)
   :header-rows: 1

   * - Bench, figure
     - Trapezoid
     - tanh-limited
   * - array, conversion gain
     - +2.988 dB
     - +2.986 dB
   * - array, beam 1 null, no mismatch
     - 105.7 dB
     - 105.4 dB
   * - p1db, input P1dB
     - -6.02 dBm
     - -6.11 dBm
   * - noise, DSB noise figure (estimate)
     - 11.52 dB
     - 11.52 dB
   * - idle, supply current
     - 21.299 mA
     - 21.299 mA
   * - stress, highest Vce, Vcb, reverse Veb (3.6 V, 85 C)
     - 1.107, 0.395, -0.298 V
     - 1.107, 0.391, -0.298 V
   * - bias_loop, phase margin
     - 58.1 deg
     - 58.1 deg
   * - trim, HR3 and HR5 at mid-code on transistors, worst mixer
     - 74.7, 75.4 dBc
     - 72.9, 75.5 dBc
   * - model, conversion gain against the transistors
     - 0.101 dB
     - 0.099 dB

The trapezoid's figures equal those of run H2 to the digits that the sign-off table gives.
Only the figures that depend on the edge's shape move: the P1dB by 0.09 dB, the quads' Vcb by 4 mV and the
mismatch-free HR3 at mid-code by 1.8 dB, all far inside their limits.
The HR3 step per code in switching operation was taken again on the new driver (run trim_slope_tanh,
``make trim-slope``): it is 2.08 to 3.16 times the frozen-LO step at 63 to 76 degrees over the five corners
of the table, against 2.20 to 3.56 times at 66 to 81 degrees on the trapezoid.

Sign-off time
-------------

The budget is set on a two-core machine.
The whole ``.ci/run`` of a fresh clone with an empty HOME, pinned to two cores (``taskset -c 0,1 bash
.ci/run``), must finish within 100 minutes of wall time, and the sign-off as it stands within 150
CPU-minutes of user time (children included), so that the modes and drawn leaf cells that follow fit in
180 CPU-minutes with their own runs.

Run L, the pinned two-core ``.ci/run`` of commit 8cd8afc in a fresh clone beside a copy of ../shared with
an empty HOME, took 8,028 CPU-seconds of user time (134 CPU-minutes), 120 s of system time and
69.6 minutes of wall time, and exited 0, with the machine's other six cores idle.
Both configurations ended SIGNOFF PASS: beam_mixer with the lock, 13 of 13 spec items (3,966 s) and both
faults (150 s), and mixer_core with its lock, DRC, LVS, extraction, spec and fault.
Its largest process held 4,395 MB resident.
Both budgets are met, and the ci_time row has left signoff/pending.
Run M, the whole ``.ci/run`` of the same commit on all eight cores in a fresh clone beside a copy of
../shared with an empty HOME and nothing else running, took 8,457 CPU-seconds of user time
(141 CPU-minutes) and 19.9 minutes of wall time, against run K's 32.6 minutes, exited 0, ended SIGNOFF
PASS in both configurations and printed every figure of run L to the last digit.
Run N, the same pinned two-core run of commit eb77099 (8cd8afc with the documents of runs L and M and
the ci_time row taken out of signoff/pending), took 8,709 CPU-seconds of user time (145 CPU-minutes),
125 s of system time and 76.4 minutes of wall time, exited 0, ended SIGNOFF PASS in both configurations
(spec items 4,231 s, faults 272 s) and printed every figure of run L to the last digit.
The same benches took 8 % more CPU time in run N than in run L, so run N leaves 5 of the 150 CPU-minutes,
and the modes and drawn leaf cells that follow must bring their own savings to stay inside 180.
The commits after eb77099 change documents only.

Run L printed every figure of run J to the last digit (the same values.csv in both configurations) except
the pre-trim rows, which now come from the calibration tones on transistors (Production trim and mixer
model).
Against run J, one change to the benches (the trim's corner set, below) took about 14 CPU-minutes out, an
estimate from the trim timing below carried to the six corners and seeds.
The rest of the difference is in what the same decks cost on the day.
Run J ran while the machine's other six cores ran records (the source study and the cost runs below).
The trim's ver3 deck of run J (tt, sample 1) took 69.4 CPU-seconds alone on the idle machine and 61.6 and
62.6 s as two copies on cores 0 and 1 with the others idle (runs idle_tone and pair_tone), against the
127 s of run cost_tone, measured in the earlier session while other runs shared the machine.
A model run of the same folder took 7.4 s against 11.7 s (run idle_model).
The number of busy cores alone does not explain it, since run M loaded all eight cores with the sign-off
alone and took only 5 % more CPU time than run L.
What else loaded the machine during run J beyond the records is not known.
The table below therefore gives each bench's cost from run L's decks, each alone on the idle machine
(run costs_l), with the earlier session's figure beside it.
At the costs of run J's day, run L's sign-off would take about 240 CPU-minutes and two hours on two
cores, so the budget holds only on a machine as fast as this one was for run L.
The lever's share therefore rests on the trim timing below, which ran both trims one after the other on
the same two cores with nothing else running.

Run J, the pinned two-core ``.ci/run`` of commit d6570c9 (the first attempt at the budget), took
15,098 CPU-seconds of user time (252 CPU-minutes), 294 s of system time and 131.7 minutes of wall time,
exited 0 and ended SIGNOFF PASS in both configurations (spec items 7,494 s, faults 296 s).
Up to four ngspice processes ran at once (two benches side by side, each with its two decks).
Run K, the whole ``.ci/run`` of commit b03008d on all eight cores, took 13,843 CPU-seconds
(231 CPU-minutes) and 32.6 minutes of wall time, against run H2's 44.4 minutes, and printed every figure of
run J to the last digit.

The trim still sets the time, about 4,600 of run L's 8,028 CPU-seconds if every corner and seed costs what
tt did in run trim_cal5.
In run L its six corners and seeds ran 21 model runs each, and six tone transients, the characterisation,
load and termination decks of the search set.
Until run J the trim bench also fitted the model's corner set at the corner's own supply and temperature
(24 model runs a corner and seed, and at the extremes a characterisation deck of 42 CPU-seconds) only to
print the pre-trim figures from it.
The calibration tones at mid-code give those figures on transistors once a tone near 5 LO joins them
(about 65 CPU-seconds), so the bench now runs that tone and fits no corner set.
Run one after the other on cores 2 and 3 of the idle machine, with both seeds of tt side by side, the trim
bench of commit da2357f took 1,751 CPU-seconds (921 s of wall time, run trim_corner_set) and that of
commit 8cd8afc 1,534 CPU-seconds (786 s, run trim_cal5, on the working tree before the commit's last
edit, which moved the held-code decks into a function of their own), and both held the same codes and
printed the same HR3 and HR5 after trim.
A lever still untried is a model-run window that starts after the model's own settling (the model has no
bias network), which changes the fitted search set and needs the comparison at every corner and seed
that the search had.

.. list-table:: Runs of a whole sign-off and their cost (tanh-limited LO driver, extracted core)
   :header-rows: 1

   * - Bench
     - Runs in the sign-off
     - CPU a run, idle machine
     - Measured on, and the earlier session's figure beside other work
   * - array
     - 2 array transients x 3 corners
     - 346 s a transient
     - run L's tt main-lobe deck alone on core 2 (run costs_l); 487 s in run cost_array
   * - trim
     - (6 slice tone transients, the characterisation, load and termination decks of the search set, and
       21 model runs) x 3 corners x 2 seeds
     - 767 s a corner and seed at tt; a tone transient 62 to 69 s, a model run 7.4 s, a
       characterisation deck 42 s
     - run trim_cal5 (tt, both seeds side by side on two cores, 1,534 s), and runs idle_tone, pair_tone,
       idle_model and idle_char; the bench of commit d6570c9 took 1,539 s a corner and seed, a tone 127 s
       and a model run 11.7 s (runs trim_tt2, cost_tone, cost_model)
   * - p1db
     - 3 slice transients x 3 corners
     - 237 s for the three
     - run L's tt deck alone on core 2 (run costs_l); 285 s in run cost_p1db
   * - stress
     - 2 passes x 3 corners
     - 68 s for the record pass, 1.8 s for the expansion
     - run L's tt decks alone on core 2 (run costs_l); 88 s in run cost_stress
   * - model
     - characterisation, load and termination decks, one slice tone transient and 3 model runs x 3
       corners
     - about 132 s at tt: characterisation 34 s, tone 72 s, a model run 8.2 s
     - run L's tt decks alone on core 2 (run costs_l); 187 s for the bench on two cores in run
       cost_model_bench
   * - noise
     - 9 .noise sweeps, tt
     - 116 s
     - run L's deck alone on core 2 (run costs_l); 360 s in run ext_noise2; the LO is frozen, so the
       driver does not bear on it
   * - idle, bias_loop
     - 3 each, and bias_loop 3 more under its fault
     - 22 s and 58 s at tt
     - run L's decks alone on core 2 (run costs_l); 28 s and 78 s in runs cost_idle and cost_bias_loop
   * - core (mixer_core)
     - 3, with DRC, LVS and extraction
     - 45 to 56 s
     - commit ae2f384 (runs core_before and core_after)

Levers for two cores
~~~~~~~~~~~~~~~~~~~~

Each lever was timed on its own against the design before it, one run after the other on this machine.
The deck for the transient levers is the trim's slice tone transient at tt (7.12 GHz at mid-code, no
mismatch, the trim's 4 ps step ceiling), run by ngspice alone on one core while other runs shared the
machine's other cores (runs lever_*, decks written by the trim's deck writer on commit 318f498).

.. list-table:: Levers timed for the two-core budget
   :header-rows: 1

   * - Lever
     - Run timed
     - Before
     - After
     - Taken
   * - LO driver as tanh-limited sines, no breakpoints
     - slice tone transient, unit view
     - 174.0 s, trapezoid driver
     - 104.7 s (0.60)
     - yes
   * - Quads' parallel units merged (m set to N)
     - the same deck, trapezoid and tanh-limited driver
     - 174.0 s and 104.7 s
     - 136.3 s (0.78) and 98.6 s (0.94)
     - no: it breaks the trim's frozen-LO weights on a mismatch draw (design notes, Merged view and the
       trim's frozen-LO weights)
   * - Step ceiling of 8 or 12 ps in place of 4 ps, tanh-limited driver
     - the same deck, merged view
     - 7,509 time points, 88.8 s
     - 6,895 points, 75.7 s (8 ps); 7,150 points, 79.3 s (12 ps)
     - no: the third-harmonic response moved by up to 6.1 dB (8 ps) and 3.1 dB (12 ps)
   * - reltol 3e-4 in place of 1e-4, tanh-limited driver
     - the same deck, merged view
     - 7,509 points, 88.8 s
     - 7,509 points, 103.3 s
     - no: the ceiling, not the tolerance, sets the step
   * - Default sparse solver in place of KLU
     - the same deck, merged view
     - 88.8 s
     - 142.5 s
     - no (results, Operating point on a mismatch draw)
   * - Trim search by a refitted plane in place of the neighbour grid
     - the search on the trim's search set of every corner and seed (run J, ``make search-compare``)
     - 12 to 17 model runs, neighbour grid
     - 7 model runs, the same held codes in all six
     - yes
   * - Residual fit's second pass on the first pass's sensitivities
     - model runs of one fit (tests/test_model.py)
     - 22 runs (corner set, HR3 and HR5), 8 (search set)
     - 14 and 6
     - yes
   * - Pre-trim figures from the calibration tones, with a tone near 5 LO added, in place of the
       model's corner set
     - trim bench at tt, both seeds, on cores 2 and 3 of the idle machine (runs trim_corner_set,
       trim_cal5)
     - 1,751 CPU-s, 45 model runs a seed
     - 1,534 CPU-s (0.88), 21 model runs a seed, the same held codes and HR3 and HR5 after trim
     - yes
   * - Deck runner's pool by the CPUs the process may use
     - trim bench at tt without mismatch under ``taskset -c 2,3`` (runs trim_before, trim_after)
     - 7 to 8 ngspice processes at once
     - 2 at most, every log byte for byte the same
     - yes

Runs on the trapezoid driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~


Run H2, the whole ``.ci/run`` of commit caf8ae3 in a fresh clone beside a copy of ../shared with an empty
HOME on 2026-12-21, took 18,917 CPU-seconds of user time (315 CPU-minutes, children included), 407 s of
system time and 44.4 minutes of wall time on eight cores, and exited 0.
Both configurations ended SIGNOFF PASS: beam_mixer with the lock, 13 of 13 spec items (2,448 s) and both
faults (130 s), and mixer_core with its lock, DRC, LVS, extraction, spec and fault.
It printed every row of run E without mismatch to the digits that run E gives, and the trim and model rows
of runs trim_rf and model_rf.
Run H, the same of commit c9d3e39, was cut off when the machine was shut down and gave no time.
Run I, the whole ``.ci/run`` of commit 2c16912 in a fresh clone made in an empty folder outside the
checkout with an empty HOME and nothing beside it (so its lock check was not applicable; run H2 compared
the lock), took 20,621 CPU-seconds of user time (344 CPU-minutes), 437 s of system time and 48.4 minutes of
wall time, exited 0, ended SIGNOFF PASS in both configurations and printed every figure of run H2 to the
last digit.
The commits between them add no run and change no deck (documents, records and a tidy of the model's
readers), so the 9 % more CPU time is the spread between two runs on this machine; the commit submitted
after run I changes documents only.

The budget of 200 CPU-minutes and 30 minutes is missed by 115 to 144 CPU-minutes and 14.4 to 18.4
minutes, and the row stands in signoff/pending.
The transistor runs that the specification and the production trim ask for already take about 240
CPU-minutes before any model run: the array's six transients (about 94), the trim's calibration tones,
characterisation and verification tones (865 s a corner and seed in run trim_e, about 87), the P1dB's
nine transients (about 36), the stress bench (about 14), the noise estimate (6), and idle, bias_loop and
the core bench (about 5).
The trim bench as a whole takes 8,915 CPU-seconds over the three corners and two seeds (runs trim_rf, each
corner alone on the machine: 2,822, 2,458 and 3,635 s), about 1,490 s a corner and seed against 865 s for
its transistor decks in run trim_e; the difference is the model part, about 60 model runs a corner and
seed with their fits.
The model bench takes 693 s over the three corners (runs model_rf).
Four timed changes took cost out (table below), and the measured run count shows the budget out of reach
without dropping runs that the specification asks for.

Run G, the whole ``.ci/run`` of commit 89ddf45 (the mixer model, its bench and fault, and the production
trim) in a fresh clone beside ../shared with an empty HOME, was stopped after 55 minutes, once its trim
bench had failed at fast_hot sample 1 (a residual fit on model runs of mixed tolerance, fixed since), so it
gives no whole time.
Up to then it printed the same array and idle figures as run E, the same transistor HR3 at mid-code, and the
trimmed figures below.
From the measured costs, the trim bench now takes about 1,900 CPU-seconds for each corner and seed (two
calibration tones, the characterisation of one or two sets, about 60 model runs and three verification
tones; 3,811 s for the two seeds of the skew record, run trim_skew5, which lacks the corner set's fit)
against 865 s for its four decks before, so the whole sign-off comes to about 450 CPU-minutes with the
model bench and its fault, against run F's 291.
No whole run of that session's submitted commit (76b5c79) was made.

Run E, the whole ``.ci/run`` of both configurations, took 291 CPU-minutes (user time, children
included) and 41.5 minutes of wall time on eight cores, against a budget of 200 CPU-minutes and
30 minutes.
Run F, the same of commit 97eb0eb (the array and trim benches sharing one runner, documents), in a fresh
clone made in an empty folder outside the checkout with an empty HOME, took 291 CPU-minutes and
41.7 minutes, and printed the same table of rows as run E.
No ../shared/lock lay beside that clone, so its lock check was not applicable; the lock was compared in
run E.
Both are missed and stand in signoff/pending.
The array's six transients on the extracted core (about 94 CPU-minutes) and the trim bench's 18 tone
transients with their frozen-LO weight runs (about 87 CPU-minutes) set the cost.
On a two-core machine the run would take about 2.4 hours, past CI's 120 minutes.

.. list-table:: Runs of a whole sign-off and their cost
   :header-rows: 1

   * - Bench
     - Runs in the sign-off
     - CPU a run
     - Measured on
   * - array
     - 2 array transients x 3 corners, the pair side by side
     - 938 s a transient
     - commit b733cd4 (run array_e)
   * - trim
     - (3 tone transients and one weight run, side by side) x 3 corners x 2 seeds
     - 865 s for the four
     - commit 4531e70 (run trim_e)
   * - p1db
     - 3 slice transients x 3 corners
     - 240 s a transient
     - commit 4531e70 (run p1db_e)
   * - stress
     - 2 passes x 3 corners
     - 286 s for both passes
     - commit cb775be (run new_stress)
   * - noise
     - 9 .noise sweeps, tt
     - 360 s
     - commit c485064 (run ext_noise2)
   * - idle, bias_loop
     - 3 each, and bias_loop 3 more under its fault
     - about 100 s
     - runs of the layout clean-up
   * - core (mixer_core)
     - 3, with DRC, LVS and extraction
     - 45 to 56 s
     - commit ae2f384 (runs core_before and core_after)

The trim and p1db figures were taken side by side, and the older figures while other runs shared the
machine, so they may be 10 to 20 % high.

Four changes were timed against the design before them, one run after the other on this machine.

.. list-table:: Changes timed for the sign-off
   :header-rows: 1

   * - Change
     - Run timed
     - Before
     - After
   * - One MOS device a DAC bit and 30 ns records (previous landing)
     - array transient at tt, schematic core
     - 1,021 s, first cut, 35 ns (baseline_array)
     - 683 s (cmd_array)
   * - One thread a ngspice run (``set num_threads=1`` in every deck)
     - ngspice on the core bench's deck at tt
     - 120.9 s, commit 94d2f2b
     - 46.1 s, commit e1bcef8, same waveforms
   * - The extracted copy with parallel capacitors merged and the dummies dropped
     - array transient at tt, extracted core
     - 1,214 s, commit 94d2f2b (array_prev)
     - 938 s, commit b733cd4 (array_e)
   * - Wave files read once a run and parsed as one array (commit 81c19d7)
     - the measurement's reads of the 57 wave files of one trim folder, as the trim makes them
     - 385.5 s, the commit before
     - 35.1 s

The reader's timing script was a working file and was not kept; the commit's message records the two
figures.
Of the decks timed, only the core bench's ran a second OpenMP thread by default, which spun while it
waited.
A 3 ns slice transient took 27.3 s with one thread and 26.9 s with the default, so the slice and array
benches gained nothing from the thread setting, and run E took 0.88 of run D's CPU time.
Against the first cut (commit 12dc049), one array transient now takes 0.92 of its CPU time (938 s for
30 ns against 1,021 s for 35 ns), not the third that was aimed at.

What sets the cost is the number of HBTs in the extracted core: 119 against the schematic's 63, because
each quad transistor is drawn as one device a unit, 68 devices where the schematic has 12.
Merging each quad transistor's devices into one instance with m set to its unit count would be exact
without mismatch and would take about a third off the runs that draw none.
The kit draws an HBT's area once an instance, so a merged quad transistor would carry the mismatch of one
device instead of the average of five or seven, and the copy keeps them apart.
The first cut's whole sign-off took 53 to 59 minutes of wall time on eight cores (runs A and B of that
landing), and run D of the previous landing 330 CPU-minutes and 48.3 minutes.
