* cdac_array: the plate nets of one side
* The dummy units have both plates on vssa, so the extraction drops them and vssa with them.
.subckt cdac_array_c1 top bot
C1 top bot cap_cmim w=1.2u l=1.2u
.ends
.subckt cdac_array_c2 top bot
X1 top bot cdac_array_c1
X2 top bot cdac_array_c1
.ends
.subckt cdac_array_c4 top bot
X1 top bot cdac_array_c2
X2 top bot cdac_array_c2
.ends
.subckt cdac_array_c8 top bot
X1 top bot cdac_array_c4
X2 top bot cdac_array_c4
.ends
.subckt cdac_array_c16 top bot
X1 top bot cdac_array_c8
X2 top bot cdac_array_c8
.ends
.subckt cdac_array_c32 top bot
X1 top bot cdac_array_c16
X2 top bot cdac_array_c16
.ends
.subckt cdac_array_c64 top bot
X1 top bot cdac_array_c32
X2 top bot cdac_array_c32
.ends
.subckt cdac_array_c128 top bot
X1 top bot cdac_array_c64
X2 top bot cdac_array_c64
.ends
.subckt cdac_array_c256 top bot
X1 top bot cdac_array_c128
X2 top bot cdac_array_c128
.ends
.subckt cdac_array_c512 top bot
X1 top bot cdac_array_c256
X2 top bot cdac_array_c256
.ends

.subckt cdac_array top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt cal ps pqa pqb
X9 top p9 cdac_array_c512
X8 top p8 cdac_array_c256
X7 top p7 cdac_array_c128
X6 top p6 cdac_array_c64
X5 top p5 cdac_array_c32
X4 top p4 cdac_array_c16
X3 top p3 cdac_array_c8
X2 top p2 cdac_array_c4
X1 top p1 cdac_array_c2
X0 top p0 cdac_array_c1
XT top pt cdac_array_c1
XC top cal cdac_array_c1
XS top ps cdac_array_c16
XQA top pqa cdac_array_c1
XQB top pqb cdac_array_c1
.ends
