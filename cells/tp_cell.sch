v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay cell: LVT pass gate into a trip stage with a supply-limited pull-up, keeper returned to IN} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} 1300 -400 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VB}
C {iopin.sym} -400 -280 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 -220 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 1 0 {name=MPASS
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 0 -220 0 0 {name=l1 lab=VB}
C {lab_pin.sym} 30 -180 0 1 {name=l2 lab=X}
C {lab_pin.sym} -30 -180 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 0 -180 0 0 {name=l4 lab=WELL}
T {narrow and long, so C_X and the pass gate set t_rise with overdrive to spare at 1 MHz; LVT so X still falls below the trip at ss, -40 C} -60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MWIN
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=WELL}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=WELL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MWX
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 20 180 0 1 {name=l10 lab=WELL}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=X}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=WELL}
T {well switches: WELL follows IN from a rising edge until X trips (MID low), then X, which limits the forward bias of the pass gate's p+ junctions (figures in the design notes, delay cell)} -60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -100 0 0 {name=CX W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 250 -130 0 1 {name=l13 lab=X}
C {lab_pin.sym} 250 -70 0 1 {name=l14 lab=VSS}
T {C_X about 35 fF of MIM beside about 25 fF of trip-stage gate oxide, both stable over temperature} 200 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -300 0 0 {name=CWELL W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 250 -330 0 1 {name=l51 lab=WELL}
C {lab_pin.sym} 250 -270 0 1 {name=l52 lab=X}
T {holds the well to X while IN falls, before MWX turns on; without it the well coupled 0.63 V below X at ff} 200 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=MKEEP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 230 150 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 270 120 0 1 {name=l16 lab=X}
C {lab_pin.sym} 270 180 0 1 {name=l17 lab=IN}
C {lab_pin.sym} 270 150 0 1 {name=l18 lab=VSS}
T {keeper returns X to IN, not VSS: it never fights the pass gate and lifts X on a rising IN} 190 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -300 0 0 {name=MLIM
L=16
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 530 -300 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 570 -270 0 1 {name=l20 lab=LIM}
C {lab_pin.sym} 570 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 570 -300 0 1 {name=l22 lab=VDD}
T {pull-up current limit, so the trip point moves less with VDD} 490 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -150 0 0 {name=MTRIPP
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 530 -150 0 0 {name=l23 lab=IN}
C {lab_pin.sym} 570 -120 0 1 {name=l24 lab=TRIP}
C {lab_pin.sym} 570 -180 0 1 {name=l25 lab=LIM}
C {lab_pin.sym} 570 -150 0 1 {name=l26 lab=VDD}
T {gate on IN, not X: the pull-up is enabled only while IN is low, so the NMOS stack alone sets the trip and it is no longer held below VDD - |Vtp| at 1.62 V and -40 C} 490 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 50 0 0 {name=MTRIPN
L=1
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 530 50 0 0 {name=l27 lab=X}
C {lab_pin.sym} 570 20 0 1 {name=l28 lab=TRIP}
C {lab_pin.sym} 570 80 0 1 {name=l29 lab=FOOT}
C {lab_pin.sym} 570 50 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 200 0 0 {name=MFOOT
L=1
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 530 200 0 0 {name=l31 lab=FOOT}
C {lab_pin.sym} 570 170 0 1 {name=l32 lab=FOOT}
C {lab_pin.sym} 570 230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 570 200 0 1 {name=l34 lab=VSS}
T {diode foot lifts the trip near 1.2 V with a small negative tempco} 490 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -150 0 0 {name=MMIDP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 830 -150 0 0 {name=l35 lab=TRIP}
C {lab_pin.sym} 870 -120 0 1 {name=l36 lab=MID}
C {lab_pin.sym} 870 -180 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 870 -150 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 50 0 0 {name=MMIDN
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 830 50 0 0 {name=l39 lab=TRIP}
C {lab_pin.sym} 870 20 0 1 {name=l40 lab=MID}
C {lab_pin.sym} 870 80 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 870 50 0 1 {name=l42 lab=VSS}
T {short PMOS, so MID rises while TRIP is still near the diode foot's level at ss and -40 C; minimum width and the long NMOS hold the crowbar down while TRIP slews} 790 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=MOUTP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 -150 0 0 {name=l43 lab=MID}
C {lab_pin.sym} 1120 -120 0 1 {name=l44 lab=OUT}
C {lab_pin.sym} 1120 -180 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1120 -150 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=MOUTN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1080 50 0 0 {name=l47 lab=MID}
C {lab_pin.sym} 1120 20 0 1 {name=l48 lab=OUT}
C {lab_pin.sym} 1120 80 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1120 50 0 1 {name=l50 lab=VSS}
T {output stage charges the next cell's C_X through its pass gate} 1040 110 0 0 0.2 0.2 {}
