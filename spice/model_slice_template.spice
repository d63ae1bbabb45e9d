* {name}: written from the LO tap table by beammixer.taps (make slices), do not edit
* the rf_term cell and the wire loads as in the transistor slice, each mixer an instance of
* the Verilog-A mixer whose parameters the characterisation writes as model cards

.subckt {name} RFP RFN LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7
+ IF1P IF1N IF2P IF2N IF3P IF3N IF4P IF4N VCC VSS

xterm RFP RFN VCC VSS rf_term

{mixers}

* wire loads: RF and LO lines run past four mixers
xwrfp RFP VSS cparasitic C=60f
xwrfn RFN VSS cparasitic C=60f
xwlo0 LO0 VSS cparasitic C=40f
xwlo1 LO1 VSS cparasitic C=40f
xwlo2 LO2 VSS cparasitic C=40f
xwlo3 LO3 VSS cparasitic C=40f
xwlo4 LO4 VSS cparasitic C=40f
xwlo5 LO5 VSS cparasitic C=40f
xwlo6 LO6 VSS cparasitic C=40f
xwlo7 LO7 VSS cparasitic C=40f

.ends {name}
