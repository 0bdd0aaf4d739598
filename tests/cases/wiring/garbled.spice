* a capacitor value that is no number
.subckt test INP INN VSS
C0 INP VSS 8f
C1 INN VSS eightf
.ends
