* {name}: written from the LO tap table by beammixer.taps (make slices), do not edit

.subckt {name} RFP RFN LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 IREF
+ IF1P IF1N IF2P IF2N IF3P IF3N IF4P IF4N
+ T1A0 T1A1 T1A2 T1A3 T1A4 T1C0 T1C1 T1C2 T1C3 T1C4
+ T2A0 T2A1 T2A2 T2A3 T2A4 T2C0 T2C1 T2C2 T2C3 T2C4
+ T3A0 T3A1 T3A2 T3A3 T3A4 T3C0 T3C1 T3C2 T3C3 T3C4
+ T4A0 T4A1 T4A2 T4A3 T4A4 T4C0 T4C1 T4C2 T4C3 T4C4
+ VCC VSS

xterm RFP RFN VCC VSS rf_term
xbias IREF IREF VBT VLOB VCC VSS bias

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
