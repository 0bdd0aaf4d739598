* INP 10 fF and INN 11.01 fF, 10.1 % apart
.subckt test INP INN VSS
C0 INP INN 2f
C1 INP VSS 8f
C2 inn VSS 9.01f
.ends
