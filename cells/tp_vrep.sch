v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VR = Vsg of a pass-gate replica fed a copy of IBIAS. It rises about 2 mV/K toward the cold with the pass gate's |Vtp|.} -300 -340 0 0 0.3 0.3 {}
T {M1: the bias diode unit (W=8 L=4), so its current copies IBIAS} -300 -280 0 0 0.2 0.2 {}
T {MREP lvt, the pass gate's L=4 and 0.42 um fingers. 344 fingers (W/L = 36) at a copy of IBIAS,
so that V_R falls about 2 mV/K as the pass gate's |Vtp| does and IBIAS's corner values move it
by about 10 mV only (make bias-table).
Source and well on VR, gate and drain on VSS, so VR sits near 0.4 V, where
tp_opamp's PMOS pair can buffer it and a leg can read it through A3.} 60 -40 0 0 0.2 0.2 {}
C {opin.sym} 300 -160 0 0 {name=p1 lab=VR}
C {iopin.sym} -300 -200 0 1 {name=p2 lab=IB}
C {iopin.sym} -300 -240 0 1 {name=p3 lab=VDD}
C {iopin.sym} -300 -60 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
L=4
W=8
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
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=VR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MREP
L=4
W=144.48
nf=344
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
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 220 -130 0 1 {name=l6 lab=VR}
C {lab_pin.sym} 220 -100 0 1 {name=l7 lab=VR}
C {lab_pin.sym} 220 -70 0 1 {name=l8 lab=VSS}
