* extracted block with a capacitor value that is not a number
.subckt block OUTS VSS
C0 OUTS VSS 2.5f
C1 OUTS VSS twof
.ends
