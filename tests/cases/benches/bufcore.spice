** bufcore case for the bench tests: the input pair and one device, in the form xschem writes
.subckt bufcore VDD VSS IBIAS INP INN OUT TAIL TRIM TRIMREF
*.PININFO VDD:B VSS:B IBIAS:B INP:B INN:B OUT:B TAIL:B TRIM:B TRIMREF:B
XMTAIL TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 m=12
XPAIR INN INP FOLDA FOLDB TAIL TRIM TRIMREF
+ VSS trimpair
.ends
