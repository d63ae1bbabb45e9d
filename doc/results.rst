Results
=======

Every figure here comes from the schematic: the xschem leaf cells with the kit's estimated wire loads, the
SPICE levels above them, and the kit's corner models in ngspice.
The exception is the drawn core at the end, whose figures come from its extracted layout.
The Verilog-A model does not exist yet.

Sign-off runs
-------------

Three sets of runs made the figures below, all on 2026-12-20 on this machine.

* Run A: one ``bash .ci/run`` of commit 2a98549 in a fresh clone with an empty HOME.
  Its ``signoff run`` ended SIGNOFF OPEN, and the spec check took 3,177 s of wall time on eight cores.
  The plots come from this run.
* Run B: the same on commit 9e97230, after the outer DACs were made monotonic and the subcell-B sink raised.
  It ended SIGNOFF FAIL, in 3,543 s: the p1db run at slow_cold stopped at -3 dBm with a time step too
  small in the beta helper, which had 0.26 V across it (see the design notes).
  Every other row was met.
* Run C: after the cascode gate moved from 0.81 to 0.83 VCC to fix that, ``signoff sim`` of the benches
  that the change bears on: p1db at slow_cold, stress at fast_hot and bias_loop at each corner.
  The change moves only the helper's collector, so the other benches were not run again.

The tables give run B, with run C in place of its p1db at slow_cold, its bias_loop and its stress at
fast_hot.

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

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Conversion gain, terminated input to a loaded beam bus (array)
     - at least 0 dB
     - +3.09 dB
     - +5.00 dB
     - +1.65 dB
   * - Beam 1 null, interferer at u = -0.25 (array)
     - at least 20 dB
     - 168 dB
     - 138 dB
     - 172 dB
   * - Input P1dB of one slice (p1db)
     - at least -12 dBm
     - -5.95 dBm
     - -7.09 dBm
     - -5.29 dBm
   * - DSB noise figure of four slices, estimate (noise)
     - at most 17 dB
     - 11.17 dB
     - not specified
     - not specified
   * - Supply current, 3.3 V, 27 C, every DAC at full code (idle)
     - at most 22 mA
     - 20.96 mA
     - 21.08 mA (ss process)
     - 20.82 mA (ff process)
   * - Highest HBT Vce, 3.6 V, 85 C (stress)
     - at most 1.4 V
     - 1.161 V
     - 1.109 V (ss process)
     - 1.196 V (ff process)
   * - Highest HBT Vcb, 3.6 V, 85 C (stress)
     - at most 3.8 V
     - 1.160 V
     - 1.108 V
     - 1.195 V
   * - Highest reverse HBT Veb, 3.6 V, 85 C (stress)
     - at most 1.0 V
     - 0.001 V
     - 0.001 V
     - 0.001 V
   * - Bias loop phase margin, worse of codes 0 and 31 (bias_loop)
     - at least 45 deg
     - 71.9 deg
     - 75.4 deg
     - 66.5 deg
   * - HR3 before trim, worst mixer, seeds 1 and 2 (trim)
     - printed
     - 44.7, 48.4 dBc
     - 43.4, 46.9 dBc
     - 46.3, 49.6 dBc
   * - HR5 before trim, worst mixer, seeds 1 and 2 (trim)
     - printed
     - 45.0, 49.3 dBc
     - 43.0, 47.7 dBc
     - 46.8, 50.6 dBc
   * - HR3 and HR5 after trim
     - at least 40 dBc
     - not built
     - not built
     - not built
   * - Model conversion gain against the transistors
     - within 0.5 dB
     - not built
     - not built
     - not built

The array rows take beam 1 at u = -0.75 and an interferer at u = -0.25 in two runs at -30 dBm an antenna.
No mismatch is drawn in the array, so the null is limited only by the simulator's accuracy.
The conversion gain is the bus-1 amplitude over the sum of the four terminated input amplitudes, 10.01 mV
each.
At typical the main-lobe run puts 57.17 mV on bus 1 and under 3 nV on buses 2 to 4; the null run puts
57.17 mV on bus 2 and 0.23 nV on bus 1.

The P1dB is interpolated in dB between -9 and -3 dBm, which bracket it at every corner, against the gain at
-30 dBm.
Compression grows faster than linearly with level, so the chord reads the point low.
The four mixers of the slice agree within 0.005 dB.

The noise figure is an estimate from .noise with the switches frozen in each of the eight LO states, since
ngspice has no periodic noise analysis.
The source noise is that of all four antennas' resistors at 290 K.
The termination alone, from its own 50 ohm source, reads 2.87 dB in the same run, against 3.01 dB for an
ideal 50 ohm at 290 K: the kit's rppd makes noise in .noise, about 7 % below 4kTR.

In every stress run the highest Vce and Vcb belong to an off bit of an outer DAC, whose collector sits on a
subcell tail with its base at VSS.

.. list-table:: Other figures of the bias_loop runs (run C)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Bias loop crossover, code 31
     - 178 MHz
     - 163 MHz
     - 198 MHz
   * - VBT settling after a 10 % IREF step, to 2 %, averaged over an LO period
     - 2.73 ns
     - 3.25 ns
     - 2.09 ns

.. image:: img/bias_loop.png
.. image:: img/array_if.png
.. image:: img/p1db.png

The plots are written by ``python3 doc/plots.py build/signoff/beam_mixer/spec`` from the folders of run A.

Records
-------

``make sweeps`` runs two benches that no row uses; the figures below come from its run on the sources of
the commit that added this section.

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
commit 30186ac, the DAC with one switch a bit, which is the command that ``make sweeps`` runs.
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

Mid-code harmonic rejection without mismatch
--------------------------------------------

``make trim-nominal`` runs the trim bench at every corner with no mismatch drawn (``--samples 0``) and
the outer DACs at code 16.
The figures below come from its run on commit 1edc28c (schematic), and the first cut's from the same
bench on commit 21ce9a0 at tt.
The four mixers of the slice agree within 0.04 dB at every corner, so the table gives the worst.

.. list-table:: HR3 and HR5 at code 16, no mismatch, worst of four mixers (trim)
   :header-rows: 1

   * - Corner
     - HR3
     - HR5
     - First cut, HR3 and HR5
   * - tt
     - 85.0 dBc
     - 73.2 dBc
     - 50.2, 51.0 dBc
   * - slow_cold
     - 63.3 dBc
     - 63.0 dBc
     - not run
   * - fast_hot
     - 60.7 dBc
     - 63.1 dBc
     - not run

The architecture's Budgets section asks for at least 60 dBc at tt and 55 dBc at the extremes.
The offset sink is set so that code 16 nulls HR3 at tt, so the figure there is the depth of a null.
Tones 3 and 5 again with a 1 ps step ceiling in place of the bench's 4 ps read HR3 86.8 dBc and HR5
73.3 dBc at tt, from a copy of the bench's tt deck run by hand on the same commit.
With the kit's mismatch drawn (seeds 1 and 2, tt, commit 832b46a, whose circuit is that of 1edc28c), the
worst mixer reads HR3 45.5 and 55.7 dBc and HR5 47.1 and 51.5 dBc, so mismatch now sets the figures before
trim.
The draws are not those of the DAC redesign runs below (44.7 and 46.5 dBc, 45.1 and 47.8 dBc), because the
balance capacitors changed the netlist order.
The idle bench on commit 1edc28c reads 21.29 mA at 3.3 V and 27 C with every DAC at full code (limit
22 mA), against 21.19 mA before the offset sink was raised.

DAC redesign runs
-----------------

The benches that the DAC bears on were run with ``signoff sim`` on commit 30186ac, one corner at a time, and
the trim bench on commit ac10b2a, which changes only comments and documents.
The other benches were not run again.

.. list-table:: Figures with the new DAC (schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Supply current, 3.3 V, 27 C, every DAC at full code (idle)
     - at most 22 mA
     - 21.19 mA
     - 21.22 mA (ss process)
     - 21.14 mA (ff process)
   * - Bias loop phase margin, code 0 and code 31 (bias_loop)
     - at least 45 deg
     - 60.1, 60.9 deg
     - 64.7, 65.3 deg
     - 53.8, 54.6 deg
   * - Bias loop crossover, code 31
     -
     - 166 MHz
     - 155 MHz
     - 180 MHz
   * - VBT settling after a 10 % IREF step, to 2 %
     -
     - 4.25 ns
     - 4.19 ns
     - 4.08 ns
   * - HR3 before trim, worst mixer, seeds 1 and 2 (trim)
     - printed
     - 44.7, 46.5 dBc
     - not run
     - not run
   * - HR5 before trim, worst mixer, seeds 1 and 2 (trim)
     - printed
     - 45.1, 47.8 dBc
     - not run
     - not run
   * - Highest HBT Vce, 3.6 V, 85 C (stress)
     - at most 1.4 V
     - 1.110 V
     - not run
     - not run
   * - Highest HBT Vcb, 3.6 V, 85 C (stress)
     - at most 3.8 V
     - 0.483 V
     - not run
     - not run
   * - Highest reverse HBT Veb, 3.6 V, 85 C (stress)
     - at most 1.0 V
     - -0.101 V
     - not run
     - not run

In the stress run the highest Vce belongs to the bias mirror's reference HBT (xbias.xq1) and the highest
Vcb to a switching-quad HBT.
A DAC bit has at most 0.96 V across it, and no HBT's emitter-base junction is reverse biased: the highest
Veb, -0.10 V, is that of an off bit whose emitter floats just below its base.
The margin and the settling are worse than with the first cut's DAC (71.9, 75.4 and 66.5 deg, 2.73, 3.25
and 2.09 ns), and the design notes give the cause.
The trim bench's mismatch draws are not those of the first cut, because ngspice draws mismatch per
instance in netlist order and the DAC's devices changed, so its seeds cannot be compared one by one with
run B (44.7 and 48.4 dBc for HR3, 45.0 and 49.3 dBc for HR5).

Simulation time
---------------

Measured on this machine with one thread a run and KLU, while other runs shared its eight cores: a 35 ns
slice transient takes 5 to 6 minutes and a 35 ns array transient about 20 to 23 minutes.
The whole sign-off spent 53 minutes (run A) and 59 minutes (run B) of wall time, set by the array
bench's two transients at each corner.
On a two-core machine the same run would need about 2.5 hours, more than CI allows, so the array bench must
become cheaper before CI moves to such a machine.

Drawn core
----------

mixer_core is drawn and judged in its own configuration, whose core bench holds one mixer with the
extracted core (the mixer_core layout document describes the drawing and the bench).
The figures come from ``signoff run signoff/mixer_core.toml -j 2`` at commit c348d85, which ended
SIGNOFF PASS in 178 s of wall time, with DRC clean and LVS matched.
The benches of the main configuration still simulate the core's schematic.

.. list-table:: core_conv_gain, extracted core
   :header-rows: 1

   * - Corner
     - Extracted core (core bench)
     - Schematic (array, run B)
   * - tt
     - +2.98 dB
     - +3.09 dB
   * - slow_cold
     - +4.89 dB
     - +5.00 dB
   * - fast_hot
     - +1.53 dB
     - +1.65 dB

The drawn core measures 58,336 um2 (mixer_core.area_um2) and carries 2,488 fF of extracted wiring.
With one switch a DAC bit, the idle bench at tt takes 0.71 to 0.74 of the first cut's user CPU time (54.9 s
against 77.3 s, and 46.4 s against 62.7 s in a second pair, commits 30186ac and 21ce9a0, timed with
``/usr/bin/time -v`` while other runs shared the machine).
The same trim run's six 35 ns slice transients, two at a time, took 1,225 s of user CPU time in all, about
3.4 minutes each against the 5 to 6 minutes above, though not side by side with the first cut.
The array transients and the whole sign-off have not been timed again.
