fathom-beam-mixer datasheet
===========================

The slice is a harmonic-rejection downconverter for one antenna of a four-antenna 2.4 GHz receiver in IHP
SG13G2.
Its four mixers share one terminated RF input and one bias, and each drives one of four beam buses that it
shares with the same mixer of the other three slices.
The LO taps of the mixers are the beam phase shifts, so four slices on the shared buses form four fixed
orthogonal beams.
Every figure here comes from the schematic of the leaf cells with the extracted layout of mixer_core, unless
it says otherwise.
The runs that made them are listed in doc/results.rst.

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

Pins of a slice
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFP, RFN
     - input
     - differential RF input, 50 ohm, terminated on chip
   * - LO0 to LO7
     - input
     - eight CML LO phases at 2.36 GHz, high level VCC, 0.5 V swing; line p lags LO0 by p times 45 degrees
   * - IREF
     - input
     - 100 uA bias reference current into the slice
   * - IF1P, IF1N to IF4P, IF4N
     - output
     - IF currents into beam buses 1 to 4
   * - T1A0 to T4C4
     - input
     - static trim codes: five bits for subcell A and five for subcell C of each mixer, bit 0 the LSB,
       high at VCC
   * - VCC, VSS
     - supply
     - 3.0 to 3.6 V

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

Operating points
----------------

The operating points come from the bias_sweep bench (``make sweeps``) on the first cut's schematic, with the
slice on its fixture's loads, the LO at rest and no RF.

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

Performance
-----------

The figures at each corner are in doc/results.rst, with the runs that made them.
The noise figure is an estimate from .noise with the switches frozen in each of the eight LO states, because
ngspice has no periodic noise analysis.
Harmonic rejection after the production trim and the Verilog-A model are not built yet and stand in
signoff/pending.
The drawn mixer_core is described in the mixer_core layout document.
