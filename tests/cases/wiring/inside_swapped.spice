* INP 10.99 fF and INN 10 fF, 9.9 % apart
.subckt test INP INN VSS
C0 INP INN 2f
C1 INP VSS 8.99f
C2 inn VSS 8e-15
.ends
