** trimpair case for the bench tests, in the form xschem writes
.subckt trimpair G_A G_B D_A D_B S BODYA BODYB VSS
*.PININFO G_A:B G_B:B D_A:B D_B:B S:B BODYA:B BODYB:B VSS:B
XMA D_A G_A S BODYA sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 m=4
XMB D_B G_B S BODYB sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 m=4
XMDUMMYA S S S BODYA sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 m=4
XMDUMMYB S S S BODYB sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 m=4
.ends
