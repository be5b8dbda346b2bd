v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {S high selects I1.} -220 -200 0 0 0.3 0.3 {}
T {M1, M2 W=0.42 L=0.5: the taps sit at 0.64 V at most, so a gate at VDD still gives
about 0.4 V of overdrive at 1.62 V, and L=0.5 cuts the leakage of the unselected branches when hot} -100 140 0 0 0.2 0.2 {}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=I0}
C {ipin.sym} -200 -110 0 0 {name=p2 lab=I1}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=S}
C {ipin.sym} -200 -50 0 0 {name=p4 lab=SB}
C {opin.sym} 200 0 0 0 {name=p5 lab=Y}
C {iopin.sym} -200 150 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 60 0 0 {name=M1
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
C {lab_pin.sym} -80 60 0 0 {name=l1 lab=SB}
C {lab_pin.sym} -40 30 0 0 {name=l2 lab=I0}
C {lab_pin.sym} -40 60 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -40 90 0 0 {name=l4 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=M2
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
C {lab_pin.sym} 40 60 0 0 {name=l5 lab=S}
C {lab_pin.sym} 80 30 0 0 {name=l6 lab=I1}
C {lab_pin.sym} 80 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 80 90 0 0 {name=l8 lab=Y}
