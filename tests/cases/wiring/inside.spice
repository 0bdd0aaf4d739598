* INP 10 fF and INN 10.99 fF, 9.9 % apart
.subckt test INP INN VSS
C0 INP INN 2f
C1 INP VSS 8f
C2 inn VSS 8.99e-15
.ends
