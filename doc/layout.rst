mixer_core layout
=================

mixer_core is drawn as one row of 19 slices, 17 active and a dummy at each end.
A slice holds one mixer_unit (the input pair, its two rsil degeneration resistors, the tail HBT and its
rppd) and that unit's share of its subcell's switching quad (four npn13G2 with one emitter each, two cmim
LO coupling capacitors and two rppd base bias resistors).
The N slices of a subcell together form its quad of N emitters, so every device of the quad scales with N
by construction.
Every active slice is drawn from the same procedure, so all units and quad shares are identical in
geometry and differ only in the tracks that they tap.
Two more cmims, the balance capacitors on subcell B's emitter nets, sit over the dummies.

.. image:: img/mixer_core.png

The picture is written by ``make picture`` (layout/picture.py) from the built GDS.

Building
--------

``make layout`` writes build/layout/mixer_core.gds and the drawn views of the leaf cells, and
``make extracted`` writes the netlist that the sign-off simulates.
Nothing of either is committed.

.. list-table:: Build steps
   :header-rows: 1

   * - Step
     - Tool
     - Output
   * - rsil, rppd and cmim at the schematic's sizes, read from build/xschem and spice/mixer_core.spice
     - KLayout Python with the kit's PCells (layout/pcells.py)
     - build/layout/pcells.gds, sizes.tcl
   * - placement and wiring, with the kit's npn13G2 and ptap1 from sg13g2_pr.gds
     - Magic Tcl (layout/mixer_core.tcl), both GDS read after ``gds readonly true``
     - build/layout/mixer_core.gds
   * - leaf views for LVS without the estimated wire loads
     - grep over the xschem netlists
     - build/layout/mixer_unit.spice, mixer_quad.spice
   * - extraction, and a copy with selft=0 on every npn13G2, the resistor bodies on their terminals, one
       capacitor for each pair of nets and no dummy devices
     - ``signoff extract``, then ``python3 -m beammixer.extracted``
     - build/layout/mixer_core.extracted.spice

The layout follows the resistor and capacitor sizes of the schematics at every build.
A change of device count or of the npn13G2 emitter count of a unit needs the Tcl to change.

Floorplan
---------

Each slice is 19 um wide and 159.6 um tall, and with the VSS buses at its ends the core measures
368.4 um by 158.4 um.
From the bottom, a slice holds a VSS rail with substrate ties, the tail HBT, the rsil and quad rppd band,
the input pair, the two quad rows, the cmim pair and the LO channel.
Between these rows run horizontal channels of Metal3 tracks, and every slice reaches each track of a
channel through the same vertical lead.
A lead crosses every track of its channel and is tied by one via to the track of its own subcell, so the
leads are identical in every slice.

.. list-table:: Slot order, slots -8 to 8 between the dummies
   :header-rows: 1

   * - Slots
     - Subcells
   * - -8 to 0
     - B A B C B C A C B
   * - 1 to 8
     - A C A B A B C B

Each subcell's centroid lies at slot 0, and subcell C is the mirror image of subcell A.
In this order every pair of neighbouring subcells appears as often in one order as in the other, so the
neighbours of subcell A match those of subcell C.
That costs the second moments: the B slots sit further out (mean square slot 33.1 against 17.6 for A and
C), so a quadratic gradient across the row is not cancelled.
No order of the 17 slots gives both.
Along the top and bottom every unit has the same neighbours, the rails and the channels, so the dummies
stand only at the two ends of the row.

.. list-table:: Metal use
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - device pins, base bars along the quad rows, the tail node, the VSS rail
   * - Metal2
     - vertical leads in each slice, VSS buses at the row's ends
   * - Metal3
     - horizontal tracks and their VSS shields
   * - Metal4
     - leads from the quad collectors to the IF tracks
   * - Metal5
     - cmim bottom plates (the switch bases), VSS between neighbouring slices' cmims
   * - TopMetal1
     - cmim top plates and their LO leads, VSS between neighbouring slices' LO leads
   * - TopMetal2
     - LO tracks and their VSS shields

Wire loads
----------

The switching pair's emitter net is a pole of Vt/I against its capacitance, and subcell B carries 7/5 of
the current of A and C.
Every wire load of a subcell therefore scales with its unit count.
The local leads are the same in every slice, and each per-subcell track is N per-unit lengths long
(46.0 um a unit) and centred on the taps of its subcell, so B's tracks are 7/5 as long as those of A and
C.
A VSS shield separates the tracks of different subcells, so a track of subcell A has the same neighbours
as the one of subcell C.
The P and N tracks of the emitter nets and switch bases are shielded from each other too, because a
coupling between them loads the differential signal twice.
VSS strips in Metal5 and TopMetal1 run between neighbouring slices' cmims and LO leads (see the design
notes).

The table gives Magic's capacitance of each net (all couplings included) from ``make extracted`` at
commit c348d85.

.. list-table:: Extracted wiring per net, extracted layout
   :header-rows: 1

   * - Net
     - A
     - B
     - C
     - Per unit, A, B, C
   * - emitter net CP
     - 64.45 fF
     - 89.78 fF
     - 64.50 fF
     - 12.89, 12.83, 12.90 fF
   * - emitter net CN
     - 64.46 fF
     - 89.83 fF
     - 64.53 fF
     - 12.89, 12.83, 12.91 fF
   * - switch base BP
     - 105.90 fF
     - 147.29 fF
     - 106.20 fF
     - 21.18, 21.04, 21.24 fF
   * - switch base BN
     - 105.81 fF
     - 147.56 fF
     - 106.59 fF
     - 21.16, 21.08, 21.32 fF
   * - tail T
     - 62.75 fF
     - 87.44 fF
     - 62.77 fF
     - 12.55, 12.49, 12.55 fF
   * - LO input P
     - 101.74 fF
     - 118.88 fF
     - 101.40 fF
     - equal tracks, N leads

The shared nets carry 84.5 fF (RFP, RFN), 116.8 fF (IFP, IFN), 45.5 fF (VBT) and 99.3 fF (VLOB).
These loads are several times the schematic's estimates (2 fF a unit on each emitter net and on the
tail, 3 fF a quad on each switch base, 10 fF a quad on each IF output).

Magic gives the body of every rsil and rppd a node of its own, which holds the body's capacitance but no
terminal.
A body has 3.6 fF to VSS in an rsil, 2.4 fF in a quad rppd and 0.26 fF in a tail rppd, and a few tenths
of a femtofarad to its neighbours.
The simulated copy puts half of each body's capacitance on each terminal of its resistor (see Sign-off),
so the tails, the switch bases, the input pair's emitters and VLOB carry more there than in the table
above.

.. list-table:: Wiring per unit in the simulated copy, extracted layout, ``make extracted`` at commit aeb5c8a
   :header-rows: 1

   * - Net
     - A
     - B
     - C
   * - emitter net CP
     - 12.89 fF
     - 12.83 fF
     - 12.90 fF
   * - emitter net CN
     - 12.89 fF
     - 12.83 fF
     - 12.91 fF
   * - switch base BP
     - 22.47 fF
     - 22.33 fF
     - 22.53 fF
   * - switch base BN
     - 22.45 fF
     - 22.37 fF
     - 22.60 fF
   * - tail T
     - 16.33 fF
     - 16.27 fF
     - 16.33 fF

Each input pair emitter (an rsil head) carries 3.61 to 3.63 fF in the copy against 1.74 to 1.76 fF in
Magic's netlist, and VLOB carries 142.3 fF.

The schematic's estimated wire loads are the kit's cparasitic instances in mixer_unit and mixer_quad.
signoff's LVS reads cparasitic as an ideal element and stops with "the schematic holds ideal elements,
which can't be drawn" (run lvs_with_wire_loads, which
``signoff run signoff/mixer_core.toml --only lvs -D leaf=build/xschem`` repeats), while the kit's own netgen
set-up would ignore the class.
Magic's extraction has no cparasitic, so the extracted netlist carries only the drawn wiring.
The drawn core therefore takes its leaf views from build/layout, where make drops every cparasitic line of
the xschem netlists, and the xschem schematics keep their estimates unchanged.
The ``leaf`` variable of the mixer_core configuration names the folder, so
``signoff sim signoff/mixer_core.toml BENCH --schematic -D leaf=build/xschem`` simulates the schematic with
its estimated wire loads beside the extracted core.

The npn13G2 of the kit's library has one emitter, so a quad device of Nx = N is drawn as N kit cells in
parallel.
LVS merges parallel devices, and the schematic keeps Nx = N.
signoff's extraction writes each drawn emitter as its own device with nx=1, and the simulation runs them
so.

Balance capacitors
------------------

Each emitter net of subcell B carries a cmim to VSS (xbalancep on CPB, xbalancen on CNB in the core
netlist), which gives B the switching delay of A and C (see the design notes).
layout/pcells.py reads their size from spice/mixer_core.spice, so the drawing follows the netlist.
The CPB track reaches over the left dummy and the CNB track over the right one, and no other track of the
emitter-net channel comes that far, so each cmim is placed there beside the end of its track, with only
VSS below it.
A via stack from the track end up to TopMetal1 joins the top plate, and the Metal5 bottom plate is tied to
the VSS shields on both sides of the track.
The CNB cmim and its leads are the mirror image of the CPB ones.
The emitter-net wiring of the row is mirror symmetric with P and N exchanged, because B's slots are
symmetric about slot 0, A and C change places in the mirror and every slice has CP on its left and CN on
its right, so both nets carry the same extra wire.

The stack and the top-plate lead add 1.16 fF to each net besides the cmim's own 4.20 fF at 1.62 um
(Magic's netlist from ``make extracted`` at commit 446d0c7: CPB 90.94 fF, CNB 90.99 fF, against 89.78 fF
and 89.83 fF without the cmims at commit c348d85).
The size was set with the trim bench on the extracted core, with no mismatch and both outer DACs at code
16 (``signoff sim signoff/beam_mixer.toml trim --samples 0``).
The table names each run, and the design notes give the three attempts at tt.

.. list-table:: Mid-code HR3 and HR5 without mismatch, worst of four mixers, extracted layout
   :header-rows: 1

   * - Corner
     - Run
     - cmim
     - HR3
     - HR5
     - Schematic, HR3 and HR5
   * - tt
     - tt_1, commit 7d2696a
     - 1.16 um, 2.20 fF
     - 55.8 dBc
     - 57.6 dBc
     - 85.0, 73.2 dBc
   * - tt
     - tt_2, commit 7d2696a with 1.44 um
     - 1.44 um, 3.34 fF
     - 62.9 dBc
     - 63.7 dBc
     -
   * - tt
     - tt_3, commit 446d0c7
     - 1.62 um, 4.20 fF
     - 74.7 dBc
     - 75.3 dBc
     -
   * - slow_cold
     - slow_cold_1, commit 446d0c7
     - 1.62 um, 4.20 fF
     - 59.3 dBc
     - 60.7 dBc
     - 63.3, 63.0 dBc
   * - fast_hot
     - fast_hot_1, commit 446d0c7
     - 1.62 um, 4.20 fF
     - 56.8 dBc
     - 61.9 dBc
     - 60.7, 63.1 dBc

The schematic figures come from Results (Mid-code harmonic rejection without mismatch), with 2.2 fF and the
estimated wire loads.
Before the balance was drawn, the extracted core read HR3 52.0 dBc and HR5 54.5 dBc at tt with the offset
sink at 284 uA (run ext_trim, ``signoff sim signoff/beam_mixer.toml trim`` on commit c485064).
The architecture's Budgets section asks for at least 60 dBc at tt and 55 dBc at the extremes.

Ports
-----

Every port is labelled on its metal in the top cell.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - RFP, RFN, IFP, IFN, VBT, VLOB, VSS
     - Metal3
     - left end of the row
   * - TA, TB, TC
     - Metal3
     - left end of each subcell's tail track
   * - LOAP, LOAN, LOBP, LOBN
     - TopMetal2
     - left end of the row
   * - LOCP, LOCN
     - TopMetal2
     - right end of the row

Sign-off
--------

The cell is signed off in its own configuration of kind analog, which includes the locked mixer_core
limits and judges core_conv_gain from the core bench on the extracted netlist.
signoff's extraction writes every npn13G2 with nx alone, so the kit's self-heating would return and can
stall transients at -40 C.
The configuration's ``extracted`` key therefore points at the copy with selft=0 on every npn13G2 line, and
tests/test_extracted.py fails if any npn13G2 line of that copy lacks it.

signoff ties every node that has no DC path to ground through 1e15 ohm (an Rfloat line).
In the drawn core these are exactly the 95 resistor bodies, and with them the operating points of a slice
converged slowly (see the design notes).
The copy therefore joins each body to its own resistor and splits the body's capacitance equally between
the resistor's two terminals.
A body is matched by its couplings, because it couples to both terminal nets of its resistor and more
strongly than to those of any other.
Parallel resistors are interchangeable, so a body is matched to a pair of terminal nets, and the copy
stops with an error when a pair would take more bodies than it has resistors (floating metal beside a
dummy would do that).
A loose node that matches no resistor keeps its Rfloat line, and tests/test_dc_path.py fails if the copy
holds an Rfloat line or any net without a DC path to a port.

Two last steps make the copy smaller without changing what it simulates.
Every group of capacitors between the same two nets, in either order, becomes one capacitor with their
sum and the name of the group's first member, and a capacitor with both ends on one net is dropped.
Every device with all its pins on one net is dropped too, which removes the 14 npn13G2 of the end
dummies and the 10 dummy rppd and rsil, all on VSS.
Parallel HBTs are kept apart, because one instance with m=k would share a single mismatch draw among k
emitters.
ngspice draws mismatch per instance in netlist order, so without the dummies every later device gets
another draw and a figure of one seed changes, while the figures without mismatch do not.

.. list-table:: The copy before and after the two steps, core bench at tt, extracted layout
   :header-rows: 1

   * - Copy
     - Capacitors
     - Devices
     - Circuit equations
     - cg_db
     - ngspice CPU time
   * - commit 94d2f2b (run core_before)
     - 1,185 on 566 net pairs
     - 264
     - 2,202
     - +3.010141690 dB
     - 47.4 to 57.2 s, median 55.8 s
   * - commit ae2f384 (run core_after)
     - 566
     - 240
     - 2,026
     - +3.010141690 dB
     - 40.1 to 56.3 s, median 44.9 s

Both runs are ``signoff sim signoff/mixer_core.toml core --corner tt``, and cg_db is beammixer.post's
figure printed to nine decimals.
Their waveforms agree to the 0.1 nV that wrdata prints, and both take 9,915 accepted and 281 rejected
time steps.
The CPU time is the user time of ngspice alone on each run's deck with ``set num_threads=1``, five runs of
each in alternation on a shared machine (timing_before and timing_after).
The idle bench at tt (runs idle_before and idle_after) reads 21.299 mA with either copy, and all
2,125 node voltages and branch currents of the slice's operating point that both copies share agree to
the six digits that ngspice prints.

The core bench holds one mixer (mixer 1 of slice 0, LO taps 7 and 3, 0 and 4, 1 and 5) with its two trim
DACs at code 16 and the offset sink, the slice's termination and bias, the LO driver and a 50 ohm antenna
at -30 dBm and 2.40 GHz.
Its outputs are loaded by the slice fixture's share of the bus load (rppd 1 um by 1.3 um and cmim 20 um
by 20 um a side).
cg_db is a quarter of the 40 MHz amplitude across that load over the terminated input amplitude, which
is the gain that one element adds to a loaded beam bus in the array.

.. list-table:: ``signoff run signoff/mixer_core.toml -j 1`` at commit 446d0c7 (run signoff_core_2), extracted layout
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit's KLayout deck)
     - no violation
   * - LVS
     - 128 devices and 16 ports match
   * - core_conv_gain, tt
     - +3.01 dB (array schematic +3.09 dB)
   * - core_conv_gain, slow_cold
     - +4.92 dB (array schematic +5.00 dB)
   * - core_conv_gain, fast_hot
     - +1.57 dB (array schematic +1.65 dB)
   * - mixer_core.area_um2
     - 58,336 um2
   * - mixer_core.wiring_fF
     - 2,452 fF
   * - layout fault unit_on_wrong_subcell
     - caught by LVS
   * - verdict
     - SIGNOFF PASS, 211 s wall and 212 s CPU on one core of a shared machine

The array figures beside the core's come from run B of the results.
wiring_fF counts the copy, in which the capacitance of the dummies' resistor bodies lies between VSS and
VSS and is dropped, so it is 38 fF below Magic's 2,490 fF.
With the parallel capacitors merged and the dummies dropped (commit ae2f384, run signoff_core of the
same command), the same run passes with the same three gains and 2,452 fF of wiring, in
170 s of user time.
At commit aeb5c8a, before the balance capacitors were drawn, the run gave +2.99, +4.90 and +1.56 dB
(126 devices), and at commit c348d85, before the resistor bodies were joined, +2.98, +4.89 and +1.53 dB.
A core bench run takes 68 to 73 s of CPU at each corner (runs core_slow_cold_1, core_tt_1 and
core_fast_hot_1 of ``signoff sim signoff/mixer_core.toml core --corner CORNER`` on the first committed
layout, commit 447dd06).

LO at the switch bases
----------------------

The core_lo bench (no row) drives the LO alone into the same mixer, with the core at the top level so that
its switch bases can be probed in both views, and reads the phase of each subcell's differential base
voltage at 2.36 GHz.
lo_ac_deg is how far A and C lie from 90 degrees apart, and lo_b_shift_deg is B's offset from their mean.
The one-mixer bench loads the B LO lines with seven units and the others with five, so B lags here as it
does not in the slice, where every LO line feeds 17 units.

.. list-table:: core_lo runs, ``signoff sim signoff/mixer_core.toml core_lo --corner CORNER``, with ``--schematic -D leaf=build/xschem`` for the schematic
   :header-rows: 1

   * - View
     - Corner
     - Run
     - lo_ac_deg
     - lo_b_shift_deg
     - base amplitude, A, B, C
   * - schematic with estimated wire loads
     - tt
     - core_lo_tt_schematic
     - 0.003
     - -0.73
     - 540, 537, 540 mV
   * - extracted, commit c348d85
     - tt
     - core_lo_tt_extracted_5
     - 0.063 (0.074 ps)
     - -2.64
     - 424, 419, 425 mV
   * - extracted, commit c348d85
     - slow_cold
     - core_lo_slow_cold_extracted_5
     - 0.059 (0.070 ps)
     - -2.73
     - 432, 427, 433 mV
   * - extracted, commit c348d85
     - fast_hot
     - core_lo_fast_hot_extracted_5
     - 0.068 (0.080 ps)
     - -2.54
     - 415, 411, 416 mV
   * - extracted, commit aeb5c8a
     - tt
     - core_lo_tt_extracted
     - 0.064 (0.076 ps)
     - -2.69
     - 419, 414, 420 mV

The A and C bases stay within 0.07 degrees of their 90 degrees at every corner, against the 0.3 degrees
that subcell phase error may take.
The drawn wiring lowers the LO at the switch bases by 21 % against the schematic at tt, because each base
carries about 21 fF of wire a unit against its 7 um by 7 um cmim.
Half of the quad rppd body adds 1.3 fF a unit, which lowers them by another 1 %.
B's larger shift on the extracted core comes from the 50 ohm LO driver, whose B lines carry seven units
with their wiring in this bench against five on the others.
