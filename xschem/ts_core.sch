v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ts_core.sch  -  stacked sub-threshold PTAT core and feeds
============================================================} -200 -700 0 0 0.4 0.4 {}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -520 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -480 0 0 {name=p3 lab=vbp}
C {iopin.sym} -200 -440 0 0 {name=p4 lab=g1}
C {iopin.sym} -200 -400 0 0 {name=p5 lab=n1}
C {iopin.sym} -200 -360 0 0 {name=p6 lab=ptat}
T {Feeds: one unit copy of vbp per pair} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=MF1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=g1}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vdd}
T {unit copy, same bin as DAC head} -60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 0 {name=MF2 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -490 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -460 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 -430 0 1 {name=l7 lab=g2}
C {lab_pin.sym} 320 -460 0 1 {name=l8 lab=vdd}
T {unit copy into g2} 240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -460 0 0 {name=MF3 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -490 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -460 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 620 -430 0 1 {name=l11 lab=g3}
C {lab_pin.sym} 620 -460 0 1 {name=l12 lab=vdd}
T {unit copy, g3 is the highest node} 540 -410 0 0 0.2 0.2 {}
T {Stacked or wider feeds were tried and left out. Two W = 4 halves in series give 0.73 to 0.79 of the unit,
drifting with temperature, and two strings of two units give 1.14. Either breaks the feed-to-DAC ratio that sets N1.} 0 -330 0 0 0.2 0.2 {}
T {Pairs: 4 um fingers, every body at its own source} 0 -160 0 0 0.3 0.3 {}
T {The A devices are drawn at L = 2.36 against 2 for the B devices. The longer A adds a threshold step
that cancels the drain-induced offset of each A, which runs at VDS = dV rather than at VGS. With equal L,
V(ptat)/T falls by more than 1 % from 0 to 70 C in the kit's models. Keep the ratio of the two lengths:
0.1 um on the A length moves V(ptat)/T by about 0.2 % over the range.} 0 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MA1 L=2.36 W=36 nf=9 mult=1 ad=10.44 as=10.44 pd=77.22 ps=77.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=g1}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {W/L 15, weak inversion at ff_hot} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MB1 L=2 W=144 nf=36 mult=1 ad=41.76 as=41.76 pd=308.88 ps=308.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=g1}
C {lab_pin.sym} -20 60 0 0 {name=l18 lab=g1}
C {lab_pin.sym} 20 90 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 20 60 0 1 {name=l20 lab=n1}
T {36 fingers, N1 near 13.5 at code 40} -60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MA2 L=2.36 W=20 nf=5 mult=1 ad=5.8 as=5.8 pd=42.9 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=g2}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=n1}
T {carries 2I, same L as A1} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MB2 L=2 W=116 nf=29 mult=1 ad=33.64 as=33.64 pd=248.82 ps=248.82 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l25 lab=g2}
C {lab_pin.sym} 280 60 0 0 {name=l26 lab=g2}
C {lab_pin.sym} 320 90 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 320 60 0 1 {name=l28 lab=n2}
T {29 fingers, N2 near 14} 240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MA3 L=2.36 W=12 nf=3 mult=1 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=ptat}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=g3}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=n2}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=n2}
T {carries I, same L as A1} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MB3 L=2 W=144 nf=36 mult=1 ad=41.76 as=41.76 pd=308.88 ps=308.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l33 lab=g3}
C {lab_pin.sym} 580 60 0 0 {name=l34 lab=g3}
C {lab_pin.sym} 620 90 0 1 {name=l35 lab=ptat}
C {lab_pin.sym} 620 60 0 1 {name=l36 lab=ptat}
T {36 fingers, N3 near 14} 540 110 0 0 0.2 0.2 {}
T {Estimated wire loads, not drawn} 0 460 0 0 0.3 0.3 {}
C {capa.sym} 0 560 0 0 {name=CWG1 value=4f}
C {lab_pin.sym} 0 530 0 0 {name=l37 lab=g1}
C {lab_pin.sym} 0 590 0 0 {name=l38 lab=vss}
T {estimate} -20 610 0 0 0.2 0.2 {}
C {capa.sym} 150 560 0 0 {name=CWG2 value=4f}
C {lab_pin.sym} 150 530 0 0 {name=l39 lab=g2}
C {lab_pin.sym} 150 590 0 0 {name=l40 lab=vss}
T {estimate} 130 610 0 0 0.2 0.2 {}
C {capa.sym} 300 560 0 0 {name=CWG3 value=4f}
C {lab_pin.sym} 300 530 0 0 {name=l41 lab=g3}
C {lab_pin.sym} 300 590 0 0 {name=l42 lab=vss}
T {estimate} 280 610 0 0 0.2 0.2 {}
C {capa.sym} 450 560 0 0 {name=CWN1 value=5f}
C {lab_pin.sym} 450 530 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 450 590 0 0 {name=l44 lab=vss}
T {estimate} 430 610 0 0 0.2 0.2 {}
C {capa.sym} 600 560 0 0 {name=CWN2 value=5f}
C {lab_pin.sym} 600 530 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 600 590 0 0 {name=l46 lab=vss}
T {estimate} 580 610 0 0 0.2 0.2 {}
C {capa.sym} 750 560 0 0 {name=CWP value=5f}
C {lab_pin.sym} 750 530 0 0 {name=l47 lab=ptat}
C {lab_pin.sym} 750 590 0 0 {name=l48 lab=vss}
T {estimate} 730 610 0 0 0.2 0.2 {}
