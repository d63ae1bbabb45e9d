* mixer: core, outer-subcell trim and the fixed subcell-B offset

.subckt mixer RFP RFN LOAP LOAN LOBP LOBN LOCP LOCN IFP IFN
+ TA0 TA1 TA2 TA3 TA4 TC0 TC1 TC2 TC3 TC4 VBT VLOB VCC VSS

xcore RFP RFN LOAP LOAN LOBP LOBN LOCP LOCN IFP IFN TA TB TC VBT VLOB VSS mixer_core

* outer trim, 0 to about 33 % of a 5-unit subcell
xtrima TA TA0 TA1 TA2 TA3 TA4 VBT VCC VSS trim_dac
xtrimc TC TC0 TC1 TC2 TC3 TC4 VBT VCC VSS trim_dac

* fixed sink on subcell B
xoffset TB VBT VSS offset_sink

.ends mixer
