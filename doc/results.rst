Results
=======

Every figure here comes from the schematic: the xschem leaf cells with the kit's estimated wire loads, the
SPICE levels above them, and the kit's corner models in ngspice.
No layout has been drawn, so no figure is extracted, and the Verilog-A model does not exist yet.

Sign-off run
------------

The figures in the tables below come from one ``bash .ci/run`` of commit 2a98549 in a fresh clone, with an
empty HOME, on 2026-12-20.
Its ``signoff run signoff/beam_mixer.toml`` ended SIGNOFF OPEN, with the three rows of signoff/pending open.
The spec check took 3,177 s of wall time on eight cores.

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
     - +3.05 dB
     - +4.96 dB
     - +1.60 dB
   * - Beam 1 null, interferer at u = -0.25 (array)
     - at least 20 dB
     - 172 dB
     - 136 dB
     - 174 dB
   * - Input P1dB of one slice (p1db)
     - at least -12 dBm
     - -6.09 dBm
     - -7.18 dBm
     - -5.45 dBm
   * - DSB noise figure of four slices, estimate (noise)
     - at most 17 dB
     - 11.18 dB
     - not specified
     - not specified
   * - Supply current, 3.3 V, 27 C, every DAC at full code (idle)
     - at most 22 mA
     - 20.84 mA
     - 20.94 mA (ss process)
     - 20.72 mA (ff process)
   * - Highest HBT Vce, 3.6 V, 85 C (stress)
     - at most 1.4 V
     - 1.163 V
     - 1.112 V (ss process)
     - 1.198 V (ff process)
   * - Highest HBT Vcb, 3.6 V, 85 C (stress)
     - at most 3.8 V
     - 1.163 V
     - 1.111 V
     - 1.197 V
   * - Highest reverse HBT Veb, 3.6 V, 85 C (stress)
     - at most 1.0 V
     - 0.001 V
     - 0.001 V
     - 0.001 V
   * - Bias loop phase margin, worse of codes 0 and 31 (bias_loop)
     - at least 45 deg
     - 71.9 deg
     - 75.3 deg
     - 66.5 deg
   * - HR3 before trim, worst mixer, seeds 1 and 2 (trim)
     - printed
     - 44.3, 47.9 dBc
     - 43.0, 46.4 dBc
     - 45.8, 49.1 dBc
   * - HR5 before trim, worst mixer, seeds 1 and 2 (trim)
     - printed
     - 44.3, 48.5 dBc
     - 42.5, 47.1 dBc
     - 46.0, 49.7 dBc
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
At typical the main-lobe run puts 56.85 mV on bus 1 and under 3 nV on buses 2 to 4; the null run puts
56.85 mV on bus 2 and 0.14 nV on bus 1.

The P1dB is interpolated in dB between -9 and -3 dBm, which bracket it at every corner, against the gain at
-30 dBm.
Compression grows faster than linearly with level, so the chord reads the point low.
The four mixers of the slice agree within 0.005 dB.

The noise figure is an estimate from .noise with the switches frozen in each of the eight LO states, since
ngspice has no periodic noise analysis.
The source noise is that of all four antennas' resistors at 290 K.
The termination alone, from its own 50 ohm source, reads 2.87 dB in the same run.

In every stress run the highest Vce and Vcb belong to an off bit of an outer DAC, whose collector sits on a
subcell tail with its base at VSS.

.. list-table:: Other figures of the same run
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
     - 2.72 ns
     - 3.24 ns
     - 2.09 ns

.. image:: img/bias_loop.png
.. image:: img/array_if.png
.. image:: img/p1db.png

The plots are written by ``python3 doc/plots.py build/signoff/beam_mixer/spec`` from the folders of the
same run.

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
     - 0.26 to 0.68 V
     - 245 to 247 uA
   * - tt (27 C)
     - 0.40 to 0.83 V
     - 235 to 236 uA
   * - fast_hot (85 C)
     - 0.55 to 0.98 V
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
The whole sign-off spent about 53 minutes of wall time, set by the array bench's two transients at each
corner.
On a two-core machine the same run would need about 2.5 hours, more than CI allows, so the array bench must
become cheaper before CI moves to such a machine.
