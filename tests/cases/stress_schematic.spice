* small sensing cell for the stress tests
.subckt ts_sense vdd vss g1 n1 n2 ptat
xcore vdd vss g1 n1 n2 ptat ts_core
.ends

.subckt ts_core vdd vss g1 n1 n2 ptat
XMA1 n1 g1 vss vss sky130_fd_pr__nfet_01v8 L=2.36 W=8 nf=2 sa=0 sb=0
XMB1 g1 g1 n1 n1 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2
+ sa=0 sb=0
XMA2 n2 g2 n1 n1 sky130_fd_pr__nfet_01v8 L=2.36 W=8 nf=2
XMB2 g2 g2 n2 n2 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2
XMA3 ptat g3 n2 n2 sky130_fd_pr__nfet_01v8 L=2.36 W=8 nf=2
XMB3 g3 g3 ptat ptat sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2
.ends
