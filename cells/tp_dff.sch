v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master clock: a weak long pfet puts its trip point near 0.65 V, the second inverter at minimum with pfet 2x} -40 -470 0 0 0.2 0.2 {}
T {slave clock: a weak long nfet puts its trip point near 1.05 V, so the master closes before the slave opens at any CK slope} 2360 -470 0 0 0.2 0.2 {}
T {pass gates at minimum: 1 MHz data, and each loop is closed by a clocked gate, so nothing fights} 360 -440 0 0 0.2 0.2 {}
T {master loop at minimum: it drives only a pass gate and a NOR input} 560 -470 0 0 0.2 0.2 {}
T {the master's NOR only holds the loop, so its series pfets stay at 2x} 760 -500 0 0 0.2 0.2 {}
T {Q's NOR drives the outputs: series pfets 3x the nfets for even edges, as in tp_nor2} 1560 -500 0 0 0.2 0.2 {}
T {QB inverter at minimum with pfets at 2x, it drives a pass gate and one gate outside} 1960 -470 0 0 0.2 0.2 {}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=CK}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=R}
C {opin.sym} 2500 -120 0 0 {name=p4 lab=Q}
C {opin.sym} 2500 -80 0 0 {name=p5 lab=QB}
C {iopin.sym} -300 -300 0 1 {name=p6 lab=VDD}
C {iopin.sym} -300 200 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
L=1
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
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=ckmb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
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
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=ckmb}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3
L=0.15
W=0.84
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
C {lab_pin.sym} 180 -200 0 0 {name=l9 lab=ckmb}
C {lab_pin.sym} 220 -230 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -200 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -170 0 0 {name=l12 lab=ckm}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M4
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
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=ckmb}
C {lab_pin.sym} 220 -30 0 0 {name=l14 lab=ckm}
C {lab_pin.sym} 220 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5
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
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=ckmb}
C {lab_pin.sym} 420 -30 0 0 {name=l18 lab=D}
C {lab_pin.sym} 420 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l20 lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M6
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
C {lab_pin.sym} 380 -200 0 0 {name=l21 lab=ckm}
C {lab_pin.sym} 420 -230 0 0 {name=l22 lab=D}
C {lab_pin.sym} 420 -200 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l24 lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M7
L=0.15
W=0.84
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
C {lab_pin.sym} 580 -200 0 0 {name=l25 lab=m}
C {lab_pin.sym} 620 -230 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 620 -200 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -170 0 0 {name=l28 lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8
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
C {lab_pin.sym} 580 0 0 0 {name=l29 lab=m}
C {lab_pin.sym} 620 -30 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 620 0 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M9
L=0.15
W=0.84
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
C {lab_pin.sym} 780 -400 0 0 {name=l33 lab=R}
C {lab_pin.sym} 820 -430 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 820 -400 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 -370 0 0 {name=l36 lab=mr}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M10
L=0.15
W=0.84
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
C {lab_pin.sym} 780 -200 0 0 {name=l37 lab=mb}
C {lab_pin.sym} 820 -230 0 0 {name=l38 lab=mr}
C {lab_pin.sym} 820 -200 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 820 -170 0 0 {name=l40 lab=mf}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M11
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
C {lab_pin.sym} 780 0 0 0 {name=l41 lab=mb}
C {lab_pin.sym} 820 -30 0 0 {name=l42 lab=mf}
C {lab_pin.sym} 820 0 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M12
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
C {lab_pin.sym} 980 0 0 0 {name=l45 lab=R}
C {lab_pin.sym} 1020 -30 0 0 {name=l46 lab=mf}
C {lab_pin.sym} 1020 0 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 30 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M13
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
C {lab_pin.sym} 1180 0 0 0 {name=l49 lab=ckm}
C {lab_pin.sym} 1220 -30 0 0 {name=l50 lab=mf}
C {lab_pin.sym} 1220 0 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 30 0 0 {name=l52 lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M14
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
C {lab_pin.sym} 1180 -200 0 0 {name=l53 lab=ckmb}
C {lab_pin.sym} 1220 -230 0 0 {name=l54 lab=mf}
C {lab_pin.sym} 1220 -200 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 -170 0 0 {name=l56 lab=m}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M15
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
C {lab_pin.sym} 1380 0 0 0 {name=l57 lab=cks}
C {lab_pin.sym} 1420 -30 0 0 {name=l58 lab=mb}
C {lab_pin.sym} 1420 0 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 30 0 0 {name=l60 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M16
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
C {lab_pin.sym} 1380 -200 0 0 {name=l61 lab=cksb}
C {lab_pin.sym} 1420 -230 0 0 {name=l62 lab=mb}
C {lab_pin.sym} 1420 -200 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1420 -170 0 0 {name=l64 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M17
L=0.15
W=1.26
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
C {lab_pin.sym} 1580 -400 0 0 {name=l65 lab=R}
C {lab_pin.sym} 1620 -430 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1620 -400 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 -370 0 0 {name=l68 lab=sr}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M18
L=0.15
W=1.26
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
C {lab_pin.sym} 1580 -200 0 0 {name=l69 lab=s}
C {lab_pin.sym} 1620 -230 0 0 {name=l70 lab=sr}
C {lab_pin.sym} 1620 -200 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1620 -170 0 0 {name=l72 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M19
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
C {lab_pin.sym} 1580 0 0 0 {name=l73 lab=s}
C {lab_pin.sym} 1620 -30 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 1620 0 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1620 30 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M20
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
C {lab_pin.sym} 1780 0 0 0 {name=l77 lab=R}
C {lab_pin.sym} 1820 -30 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 1820 0 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 30 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M21
L=0.15
W=0.84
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
C {lab_pin.sym} 1980 -200 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 2020 -230 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2020 -200 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 2020 -170 0 0 {name=l84 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M22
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
C {lab_pin.sym} 1980 0 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 2020 -30 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 2020 0 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 30 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M23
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
C {lab_pin.sym} 2180 0 0 0 {name=l89 lab=cksb}
C {lab_pin.sym} 2220 -30 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 2220 0 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2220 30 0 0 {name=l92 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M24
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
C {lab_pin.sym} 2180 -200 0 0 {name=l93 lab=cks}
C {lab_pin.sym} 2220 -230 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 2220 -200 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2220 -170 0 0 {name=l96 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M25
L=0.15
W=0.84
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
C {lab_pin.sym} 2380 -200 0 0 {name=l97 lab=CK}
C {lab_pin.sym} 2420 -230 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 2420 -200 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 2420 -170 0 0 {name=l100 lab=cksb}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M26
L=1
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
C {lab_pin.sym} 2380 0 0 0 {name=l101 lab=CK}
C {lab_pin.sym} 2420 -30 0 0 {name=l102 lab=cksb}
C {lab_pin.sym} 2420 0 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 30 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M27
L=0.15
W=0.84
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
C {lab_pin.sym} 2580 -200 0 0 {name=l105 lab=cksb}
C {lab_pin.sym} 2620 -230 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2620 -200 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2620 -170 0 0 {name=l108 lab=cks}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M28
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
C {lab_pin.sym} 2580 0 0 0 {name=l109 lab=cksb}
C {lab_pin.sym} 2620 -30 0 0 {name=l110 lab=cks}
C {lab_pin.sym} 2620 0 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2620 30 0 0 {name=l112 lab=VSS}
