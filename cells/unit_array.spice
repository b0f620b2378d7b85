* unit_array
.subckt unit_array VBN SM0 SM1 SM2 SM3 SM4 SM5 SM6 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SX VSS

* MSB units
* Each segment is one kit device of w=1 cells with m and mult set to the cell count. A single wide
* device would carry up to 35% more current per um than the 1 um cells in the kit model.
xm0 SM0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=126 mult=126 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 LSB more come from the trim
xm1 SM1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=126 mult=126 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 SM2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=126 mult=126 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 SM3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=126 mult=126 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 SM4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=126 mult=126 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 SM5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=126 mult=126 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 SM6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=126 mult=126 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary sources
xb0 SB0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one cell, 250 nA
xb1 SB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 SB2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 SB3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4 SB4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5 SB5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb6 SB6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58

* extra LSB
xx SX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* edge dummies
xdummy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=136 mult=136 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring of 136 cells around the array
.ends unit_array
