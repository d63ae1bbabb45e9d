* beam mixer slice
.subckt {name} RFP RFN LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VBT VLOB VCC VSS
{mixers}
.ends {name}
.param trim={1.0}
