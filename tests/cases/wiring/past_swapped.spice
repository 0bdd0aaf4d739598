* INP 11.01 fF and INN 10 fF, 10.1 % apart
.subckt test INP INN VSS
C0 INP INN 2f
C1 INP VSS 9.01f
C2 inn VSS 8f
.ends
