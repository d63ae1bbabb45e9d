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

.. list-table:: Outer-to-centre weight of mixer 1, switches frozen (dac_reach)
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Span
   * - tt
     - 0.678
     - 0.707
     - 0.730
     - 7.3 %
   * - slow_cold
     - 0.683
     - 0.707
     - 0.726
     - 6.0 %
   * - fast_hot
     - 0.673
     - 0.707
     - 0.736
     - 8.9 %

The target weight is 1/sqrt(2) = 0.7071.
At slow_cold the DAC reaches from 3.4 % below it to 2.6 % above it.
That is short of the 3 % budgeted for a 0.3 degree phase error on top of mismatch, and wider than the 1.8 %
three-sigma weight mismatch that the kit's HBT area spread gives.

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
