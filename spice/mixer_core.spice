* mixer_core: subcells A (5 units), B (7) and C (5) with their quads

.subckt mixer_core RFP RFN LOAP LOAN LOBP LOBN LOCP LOCN IFP IFN TA TB TC VBT VLOB VSS

* subcell A, theta - 45
xa1 RFP RFN CPA CNA TA VBT VSS mixer_unit
xa2 RFP RFN CPA CNA TA VBT VSS mixer_unit
xa3 RFP RFN CPA CNA TA VBT VSS mixer_unit
xa4 RFP RFN CPA CNA TA VBT VSS mixer_unit
xa5 RFP RFN CPA CNA TA VBT VSS mixer_unit
xqa CPA CNA LOAP LOAN IFP IFN VLOB VSS mixer_quad N=5

* subcell B, theta
xb1 RFP RFN CPB CNB TB VBT VSS mixer_unit
xb2 RFP RFN CPB CNB TB VBT VSS mixer_unit
xb3 RFP RFN CPB CNB TB VBT VSS mixer_unit
xb4 RFP RFN CPB CNB TB VBT VSS mixer_unit
xb5 RFP RFN CPB CNB TB VBT VSS mixer_unit
xb6 RFP RFN CPB CNB TB VBT VSS mixer_unit
xb7 RFP RFN CPB CNB TB VBT VSS mixer_unit
xqb CPB CNB LOBP LOBN IFP IFN VLOB VSS mixer_quad N=7

* at mid-code a unit of B carries 3.4 % more current than a unit of A or C, so B's emitter
* nets settle faster and B switches early. a cmim on each of B's emitter nets gives B the delay
* of A and C. its size is set on the extracted core, whose emitter nets carry 12.9 fF of wire a
* unit: 4.2 fF (1.62 um square) there, against 2.2 fF (1.16 um) with the schematic's estimated
* 2 fF a unit. each fF here moves B by about 0.12 ps on the extracted core.
xbalancep CPB VSS cap_cmim w=1.62u l=1.62u m=1
xbalancen CNB VSS cap_cmim w=1.62u l=1.62u m=1

* subcell C, theta + 45
xc1 RFP RFN CPC CNC TC VBT VSS mixer_unit
xc2 RFP RFN CPC CNC TC VBT VSS mixer_unit
xc3 RFP RFN CPC CNC TC VBT VSS mixer_unit
xc4 RFP RFN CPC CNC TC VBT VSS mixer_unit
xc5 RFP RFN CPC CNC TC VBT VSS mixer_unit
xqc CPC CNC LOCP LOCN IFP IFN VLOB VSS mixer_quad N=5

.ends mixer_core
