* T network between the 50 ohm source and RFIN, tuned once at typical and -14 dBm
* Inductors carry Q = 20 at 2.4 GHz as a series resistor (w L / Q); C1 is ideal.
.subckt tnetwork ant rfin vss
L1 ant n1 0.5n
R1 n1 mid 0.377
C1 mid vss 0.79p
L2 mid n2 18.5n
R2 n2 rfin 13.95
.ends tnetwork
