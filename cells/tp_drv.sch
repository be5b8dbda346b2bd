v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage sized about 1/4 of the output stage} -60 -230 0 0 0.2 0.2 {}
T {output stage for 1 pF: about 2.5 ns edges at tt, 2.5:1 for even rise and fall} 160 -230 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} 400 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=VDD}
C {iopin.sym} -200 160 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1
L=0.15
W=1.5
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
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=AB}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2
L=0.15
W=0.6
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
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=AB}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3
L=0.15
W=6
nf=2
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
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=AB}
C {lab_pin.sym} 220 -90 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4
L=0.15
W=2.4
nf=2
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
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=AB}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=VSS}
