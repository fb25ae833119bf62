* garbled: a capacitor line with no value
.subckt t tp1 tn1
C0 tp1 vss
C1 tn1 vss 1e-15
.ends
