* array: four slices, one mixer of each on every beam bus

.subckt array RF0P RF0N RF1P RF1N RF2P RF2N RF3P RF3N
+ S0LO0 S0LO1 S0LO2 S0LO3 S0LO4 S0LO5 S0LO6 S0LO7
+ S1LO0 S1LO1 S1LO2 S1LO3 S1LO4 S1LO5 S1LO6 S1LO7
+ S2LO0 S2LO1 S2LO2 S2LO3 S2LO4 S2LO5 S2LO6 S2LO7
+ S3LO0 S3LO1 S3LO2 S3LO3 S3LO4 S3LO5 S3LO6 S3LO7
+ IREF0 IREF1 IREF2 IREF3
+ B1P B1N B2P B2N B3P B3N B4P B4N
+ S0T1A0 S0T1A1 S0T1A2 S0T1A3 S0T1A4 S0T1C0 S0T1C1 S0T1C2 S0T1C3 S0T1C4
+ S0T2A0 S0T2A1 S0T2A2 S0T2A3 S0T2A4 S0T2C0 S0T2C1 S0T2C2 S0T2C3 S0T2C4
+ S0T3A0 S0T3A1 S0T3A2 S0T3A3 S0T3A4 S0T3C0 S0T3C1 S0T3C2 S0T3C3 S0T3C4
+ S0T4A0 S0T4A1 S0T4A2 S0T4A3 S0T4A4 S0T4C0 S0T4C1 S0T4C2 S0T4C3 S0T4C4
+ S1T1A0 S1T1A1 S1T1A2 S1T1A3 S1T1A4 S1T1C0 S1T1C1 S1T1C2 S1T1C3 S1T1C4
+ S1T2A0 S1T2A1 S1T2A2 S1T2A3 S1T2A4 S1T2C0 S1T2C1 S1T2C2 S1T2C3 S1T2C4
+ S1T3A0 S1T3A1 S1T3A2 S1T3A3 S1T3A4 S1T3C0 S1T3C1 S1T3C2 S1T3C3 S1T3C4
+ S1T4A0 S1T4A1 S1T4A2 S1T4A3 S1T4A4 S1T4C0 S1T4C1 S1T4C2 S1T4C3 S1T4C4
+ S2T1A0 S2T1A1 S2T1A2 S2T1A3 S2T1A4 S2T1C0 S2T1C1 S2T1C2 S2T1C3 S2T1C4
+ S2T2A0 S2T2A1 S2T2A2 S2T2A3 S2T2A4 S2T2C0 S2T2C1 S2T2C2 S2T2C3 S2T2C4
+ S2T3A0 S2T3A1 S2T3A2 S2T3A3 S2T3A4 S2T3C0 S2T3C1 S2T3C2 S2T3C3 S2T3C4
+ S2T4A0 S2T4A1 S2T4A2 S2T4A3 S2T4A4 S2T4C0 S2T4C1 S2T4C2 S2T4C3 S2T4C4
+ S3T1A0 S3T1A1 S3T1A2 S3T1A3 S3T1A4 S3T1C0 S3T1C1 S3T1C2 S3T1C3 S3T1C4
+ S3T2A0 S3T2A1 S3T2A2 S3T2A3 S3T2A4 S3T2C0 S3T2C1 S3T2C2 S3T2C3 S3T2C4
+ S3T3A0 S3T3A1 S3T3A2 S3T3A3 S3T3A4 S3T3C0 S3T3C1 S3T3C2 S3T3C3 S3T3C4
+ S3T4A0 S3T4A1 S3T4A2 S3T4A3 S3T4A4 S3T4C0 S3T4C1 S3T4C2 S3T4C3 S3T4C4
+ VCC VSS

xs0 RF0P RF0N S0LO0 S0LO1 S0LO2 S0LO3 S0LO4 S0LO5 S0LO6 S0LO7 IREF0
+ B1P B1N B2P B2N B3P B3N B4P B4N
+ S0T1A0 S0T1A1 S0T1A2 S0T1A3 S0T1A4 S0T1C0 S0T1C1 S0T1C2 S0T1C3 S0T1C4
+ S0T2A0 S0T2A1 S0T2A2 S0T2A3 S0T2A4 S0T2C0 S0T2C1 S0T2C2 S0T2C3 S0T2C4
+ S0T3A0 S0T3A1 S0T3A2 S0T3A3 S0T3A4 S0T3C0 S0T3C1 S0T3C2 S0T3C3 S0T3C4
+ S0T4A0 S0T4A1 S0T4A2 S0T4A3 S0T4A4 S0T4C0 S0T4C1 S0T4C2 S0T4C3 S0T4C4
+ VCC VSS slice0
xs1 RF1P RF1N S1LO0 S1LO1 S1LO2 S1LO3 S1LO4 S1LO5 S1LO6 S1LO7 IREF1
+ B1P B1N B2P B2N B3P B3N B4P B4N
+ S1T1A0 S1T1A1 S1T1A2 S1T1A3 S1T1A4 S1T1C0 S1T1C1 S1T1C2 S1T1C3 S1T1C4
+ S1T2A0 S1T2A1 S1T2A2 S1T2A3 S1T2A4 S1T2C0 S1T2C1 S1T2C2 S1T2C3 S1T2C4
+ S1T3A0 S1T3A1 S1T3A2 S1T3A3 S1T3A4 S1T3C0 S1T3C1 S1T3C2 S1T3C3 S1T3C4
+ S1T4A0 S1T4A1 S1T4A2 S1T4A3 S1T4A4 S1T4C0 S1T4C1 S1T4C2 S1T4C3 S1T4C4
+ VCC VSS slice1
xs2 RF2P RF2N S2LO0 S2LO1 S2LO2 S2LO3 S2LO4 S2LO5 S2LO6 S2LO7 IREF2
+ B1P B1N B2P B2N B3P B3N B4P B4N
+ S2T1A0 S2T1A1 S2T1A2 S2T1A3 S2T1A4 S2T1C0 S2T1C1 S2T1C2 S2T1C3 S2T1C4
+ S2T2A0 S2T2A1 S2T2A2 S2T2A3 S2T2A4 S2T2C0 S2T2C1 S2T2C2 S2T2C3 S2T2C4
+ S2T3A0 S2T3A1 S2T3A2 S2T3A3 S2T3A4 S2T3C0 S2T3C1 S2T3C2 S2T3C3 S2T3C4
+ S2T4A0 S2T4A1 S2T4A2 S2T4A3 S2T4A4 S2T4C0 S2T4C1 S2T4C2 S2T4C3 S2T4C4
+ VCC VSS slice2
xs3 RF3P RF3N S3LO0 S3LO1 S3LO2 S3LO3 S3LO4 S3LO5 S3LO6 S3LO7 IREF3
+ B1P B1N B2P B2N B3P B3N B4P B4N
+ S3T1A0 S3T1A1 S3T1A2 S3T1A3 S3T1A4 S3T1C0 S3T1C1 S3T1C2 S3T1C3 S3T1C4
+ S3T2A0 S3T2A1 S3T2A2 S3T2A3 S3T2A4 S3T2C0 S3T2C1 S3T2C2 S3T2C3 S3T2C4
+ S3T3A0 S3T3A1 S3T3A2 S3T3A3 S3T3A4 S3T3C0 S3T3C1 S3T3C2 S3T3C3 S3T3C4
+ S3T4A0 S3T4A1 S3T4A2 S3T4A3 S3T4A4 S3T4C0 S3T4C1 S3T4C2 S3T4C3 S3T4C4
+ VCC VSS slice3

* beam buses
xload1 B1P B1N VCC VSS bus_load
xload2 B2P B2N VCC VSS bus_load
xload3 B3P B3N VCC VSS bus_load
xload4 B4P B4N VCC VSS bus_load

.ends array
