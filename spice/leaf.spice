* leaf cells, netlisted from their xschem schematics by make, and the core above them

.include ../build/xschem/rf_term.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/trim_dac.spice
.include ../build/xschem/mixer_unit.spice
.include ../build/xschem/mixer_quad.spice
.include ../build/xschem/bus_load.spice
.include ../build/xschem/offset_sink.spice
.include mixer_core.spice
