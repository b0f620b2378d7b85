* extracted block with known wiring
.subckt block OUTS DMPM GO VSS
X0 OUTS GO DMPM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 OUTS VSS 2.5f
C1 OUTS DMPM 0.5f
C2 DMPM OUTS 0.25f
C3 OUTS GO
+ 1.0f
C4 DMPM VSS 300a
.ends
