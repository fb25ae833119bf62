* unequal sides: gp 100 fF, gn 104 fF (4 % over the smaller side)
.subckt t gp gn
C0 gp vss 100e-15
C1 gn vss 104e-15
.ends
