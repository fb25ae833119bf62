* known answer: tp2 couples 0.3 fF to tp1 (two pieces) and 0.1 fF to inp; tp1 and tn1 both 100 fF
.subckt t tp1 tn1 tp2 inp
C0 tp1 vss 90e-15
C1 tp1__2 tp2 0.2e-15
C2 tp2__4 tp1 0.1e-15
C3 tp1 x 9.7e-15
C4 tn1 vss 1e-13
C5 inp tp2 1e-16
C6 inp vss 5e-15
.ends
