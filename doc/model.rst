Mixer model
===========

The mixer model (model/mixer.va) is a Verilog-A module of one harmonic-rejection mixer.
OpenVAF compiles it at build time (``make model``) into build/model/mixer.osdi, which every simulation of
the sign-off loads through ``[spice] osdi``.
It has no events, so it uses none of cross, timer, transition, idtmod or absdelay, which OpenVAF compiles
wrongly.
The tap tool writes a model slice beside each transistor slice (build/slices/model_slice0.spice to
model_slice3.spice).
A model slice contains the slice's rf_term cell and wire loads, and one model instance for each mixer on
the LO lines of its tap.
Its parameters are written at run time as the model cards mixer_s0m1 to mixer_s0m4.

Equations
---------

Subcell s of a mixer (A, B or C) carries the current

.. math::

   i_s = g_s(\mathrm{code}) \cdot V_c \tanh\frac{v_x}{V_c} \cdot u_s, \qquad
   u_s + t_{sp} \dot u_s = \tanh\frac{v_{L,s} - (t_{sw} + \Delta t_s(\mathrm{code})) \, \dot v_{L,s}}{V_{sw}}

where v_x is the differential RF voltage at the termination after one pole of time constant trf, and
v_L,s is the differential voltage of the subcell's LO pair after one pole of time constant tlo.
That pole stands for the switch bases' load on the LO lines, which the model's pins do not draw, and tsw is
the mixer's common switching delay behind its loaded lines.
The switching function u_s follows its tanh through the switch pair's own pole tsp.
V_sw is 2 Vt at the simulation temperature unless the card sets it.
The IF output draws icm plus half the sum of the three currents from IFP and icm less half of it from IFN.
The RF pins draw the mixer's input current, gin and cin in parallel between RFP and RFN.

The outer subcells depend on their codes through the DAC current, which is the sum of the bit currents
whose code bits are set:

.. math::

   g_A = g_{A,16} + k_A \,(I_{DAC}(\mathrm{code}_A) - I_{DAC}(16)), \qquad
   \Delta t_A = t_A + q_A \,(I_{DAC}(\mathrm{code}_A) - I_{DAC}(16))

and the same for C.
The time term moves every LO edge by Δt to first order.
A rotation of the LO inputs would move a trapezoid's edge by only a quarter of the phase, so the model
writes the shift as a time.

.. list-table:: Card parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - codea, codec
     - outer trim codes, 0 to 31
     - the deck
   * - ga, gb, gc
     - subcell transconductance at code 16 (A/V)
     - frozen-LO AC at 40 MHz, IF voltage over RF voltage, over the load impedance
   * - ia0 to ia4, ic0 to ic4
     - DAC bit currents
     - operating point at code 31
   * - ka, kc
     - weight per ampere of DAC current
     - frozen-LO AC one code up, then scaled by the switching-operation fit
   * - qa, qc
     - switching time per ampere of DAC current
     - the switching-operation fit
   * - ta, tb, tc
     - switching time from the mixer's mean at code 16
     - switch-base LO crossings of a transistor tone run, then the residual fit
   * - vc
     - RF compression voltage
     - a tanh fitted to a frozen-LO DC sweep of the RF input
   * - gin, cin
     - differential RF input conductance and capacitance
     - frozen-LO AC at 7.12 GHz, the transistor slice's input admittance less the model slice's, over four
   * - trf
     - RF path pole
     - frozen-LO AC, Norton IF current per RF voltage at 7.12 GHz over that at 2.40 GHz
   * - tlo
     - LO line pole
     - the pole that moves the model slice's LO line crossings onto those of a transistor tone run
   * - tsw
     - common switching delay behind the loaded LO lines
     - the mean switch-base crossing of a transistor tone run, then moved until the model's wanted IF output
       has the tone run's phase
   * - tsp
     - switch pair pole
     - frozen-LO AC with the pairs balanced, IF current per base voltage at 7.08 GHz over that at 2.36 GHz
   * - vsw
     - LO switching voltage
     - default (2 Vt)
   * - icm
     - quiescent current of each IF pin
     - operating point at code 16

Characterisation
----------------

Every parameter comes from transistor runs of the same corner and sample, on the same slice netlist and
seed as the runs that the model is compared with.
ngspice draws mismatch per device instance in netlist order, so each deck prints every DAC bit's current
at full code and the bench fails if two decks of one supply and temperature differ by more than 0.1 %.
The forced switch bases and the probed ones are named by the function that knows the view of
mixer_core, and the characterisation checks that every forcing source carries current.
The characterisation deck also reads the DAC's current at codes 1, 2, 4, 8, 16, 10 and 21, and stops
when any of them misses the sum of its bits by more than a quarter of an LSB, because the model's code map
would then be wrong.
The same check runs alone as the short bench model_codemap (make check-codemap).

The characterisation deck also runs frozen-LO AC at the tone frequencies.
With every subcell forced it reads the slice's input impedance, the IF voltage per RF voltage and each IF
pin pair's impedance with the core on it, so that the RF path is read as a Norton current.
With every switch pair balanced and the RF input held off centre by 0.1 V at the antenna, it reads the IF
current per switch-base voltage at 40 MHz, 2.36 GHz and 7.08 GHz.
A short deck (term) runs the model slice without mixer current for its bare input impedance and its own LO
lines.

The switch currents do not turn over where the bases cross.
The switch pairs themselves lag their bases by only 0.6 ps in small signal, but the wanted output of a tone
run puts the effective switching 7 to 9 ps ahead of the base crossings, so the crossings only start tsw,
and the wanted output's phase sets it.
A delay common to a mixer's subcells leaves its harmonic rejection alone, so no residual fit can see it,
but it turns the third harmonic's response to a late LO line by three times its LO phase.

Frozen-LO weights alone miss the transistors in switching operation, where a code also moves its
subcell's switching time.
Two fits anchor the model to switching operation:

- Code slopes. ka and qa (and kc and qc) are set so that the model's HR3 step for one code up equals
  the switching-operation step, which is the frozen-LO prediction times the measured ratio of the corner
  (records/trim_steps.csv, written by ``make trim-slope``).
- Residuals. Each mixer's residual third and fifth harmonic from transient runs are carried as
  corrections of its subcells' weights and times.
  HR3 alone sets the two outer weights (A + C and A - C).
  HR3 and HR5 together also set B's time and an opposite shift of A and C.
  The fit runs twice to take out the model's curvature.

Two sets are taken per corner and sample.
The search set is at the corner's process, 27 C and 3.3 V, fitted to mid-code runs at 2.40 and 7.12 GHz.
The corner set is at the corner's own supply and temperature, fitted to the trim's verification runs at
the held codes (2.40, 7.12 and 11.84 GHz).
The trim sweep record takes it.
The trim bench itself prints its pre-trim figures from the calibration tones on transistors, at mid-code,
27 C and 3.3 V (2.40, 7.12 and 11.84 GHz), so it fits no corner set.
A model set at 27 C misses the transistors at the extremes, because the weights move with temperature.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Prints
   * - model
     - characterisation of both sets, one transistor tone at 2.40 GHz at mid-code, the model of each set
       at the corner's own supply and temperature
     - cg_error_db (corner set, row model_gain) and cg_error_27c_db, each the worst mixer's magnitude of
       model minus transistor conversion gain
   * - trim
     - the production trim (see the datasheet's trim procedure)
     - hr3_db, hr5_db (transistors at the held codes), hr3_pre_db, hr5_pre_db (transistors at mid-code,
       27 C and 3.3 V, the calibration tones), the codes, and the search set's HR3 at the held codes
       beside the transistors'
