v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {select inverters, minimum size} -20 -230 0 0 0.2 0.2 {}
T {S1 picks within each pair, S2 between pairs} 380 -230 0 0 0.2 0.2 {}
T {gates of about 0.4 um, each path drives only a NOR input} 380 -200 0 0 0.2 0.2 {}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 -80 0 0 {name=p2 lab=A1}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=A2}
C {ipin.sym} -300 0 0 0 {name=p4 lab=A3}
C {ipin.sym} -300 40 0 0 {name=p5 lab=S1}
C {ipin.sym} -300 80 0 0 {name=p6 lab=S2}
C {opin.sym} 1600 0 0 0 {name=p7 lab=Y}
C {iopin.sym} -300 -200 0 1 {name=p8 lab=VDD}
C {iopin.sym} -300 200 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1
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
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=S1}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=S1B}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2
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
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=S1}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=S1B}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3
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
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=S2}
C {lab_pin.sym} 220 -90 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=S2B}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4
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
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=S2}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=S2B}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M5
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
C {lab_pin.sym} 380 -60 0 0 {name=l17 lab=S1}
C {lab_pin.sym} 420 -90 0 0 {name=l18 lab=A0}
C {lab_pin.sym} 420 -60 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l20 lab=lo}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M6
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
C {lab_pin.sym} 380 60 0 0 {name=l21 lab=S1B}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=lo}
C {lab_pin.sym} 420 60 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 90 0 0 {name=l24 lab=A0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M7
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
C {lab_pin.sym} 580 -60 0 0 {name=l25 lab=S1B}
C {lab_pin.sym} 620 -90 0 0 {name=l26 lab=A1}
C {lab_pin.sym} 620 -60 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l28 lab=lo}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M8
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
C {lab_pin.sym} 580 60 0 0 {name=l29 lab=S1}
C {lab_pin.sym} 620 30 0 0 {name=l30 lab=lo}
C {lab_pin.sym} 620 60 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 90 0 0 {name=l32 lab=A1}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=M9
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
C {lab_pin.sym} 780 -60 0 0 {name=l33 lab=S1}
C {lab_pin.sym} 820 -90 0 0 {name=l34 lab=A2}
C {lab_pin.sym} 820 -60 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 -30 0 0 {name=l36 lab=hi}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M10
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
C {lab_pin.sym} 780 60 0 0 {name=l37 lab=S1B}
C {lab_pin.sym} 820 30 0 0 {name=l38 lab=hi}
C {lab_pin.sym} 820 60 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 90 0 0 {name=l40 lab=A2}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=M11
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
C {lab_pin.sym} 980 -60 0 0 {name=l41 lab=S1B}
C {lab_pin.sym} 1020 -90 0 0 {name=l42 lab=A3}
C {lab_pin.sym} 1020 -60 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -30 0 0 {name=l44 lab=hi}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M12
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
C {lab_pin.sym} 980 60 0 0 {name=l45 lab=S1}
C {lab_pin.sym} 1020 30 0 0 {name=l46 lab=hi}
C {lab_pin.sym} 1020 60 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 90 0 0 {name=l48 lab=A3}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=M13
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
C {lab_pin.sym} 1180 -60 0 0 {name=l49 lab=S2}
C {lab_pin.sym} 1220 -90 0 0 {name=l50 lab=lo}
C {lab_pin.sym} 1220 -60 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l52 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M14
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
C {lab_pin.sym} 1180 60 0 0 {name=l53 lab=S2B}
C {lab_pin.sym} 1220 30 0 0 {name=l54 lab=Y}
C {lab_pin.sym} 1220 60 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 90 0 0 {name=l56 lab=lo}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=M15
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
C {lab_pin.sym} 1380 -60 0 0 {name=l57 lab=S2B}
C {lab_pin.sym} 1420 -90 0 0 {name=l58 lab=hi}
C {lab_pin.sym} 1420 -60 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1420 -30 0 0 {name=l60 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=M16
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
C {lab_pin.sym} 1380 60 0 0 {name=l61 lab=S2}
C {lab_pin.sym} 1420 30 0 0 {name=l62 lab=Y}
C {lab_pin.sym} 1420 60 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 90 0 0 {name=l64 lab=hi}
