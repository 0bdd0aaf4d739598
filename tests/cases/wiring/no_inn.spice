* INN carries no capacitor
.subckt test INP INN VSS
C0 INP VSS 8f
X1 INN INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
