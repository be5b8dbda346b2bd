v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PBIAS is the gate line of the one IBIAS diode in tp_bias, so every op-amp gets its own mirrored branch.} -560 -340 0 0 0.3 0.3 {}
T {M2: the bias diode unit (W=8 L=4), tail current equal to IBIAS.
W/L of 2 keeps Vsd - Vdsat above zero at code 63 at ss, 1.62 V} -160 -300 0 0 0.2 0.2 {}
T {M3, M4 lvt W=24 L=6, body on VDD. With the mirror, 144 um2 each puts the
offset's sigma near 1.5 mV. W/L 4 and the body effect keep TAIL low enough for M2
at the 0.76 V of code 63 at 1.62 V (bias_loop at ss).} -560 -130 0 0 0.2 0.2 {}
T {M5, M6 lvt W=16 L=8: the area for the offset at the W/L of 2 they had,
so the low Vgs of MIRROR still leaves the input pair its Vsd, hot and fast} -560 160 0 0 0.2 0.2 {}
T {M7 lvt W=24 L=2 nf=4: FIRST sits at the voltage of MIRROR at four times
M5's current. L=2 keeps the load on FIRST small, and against M5's L=8 it needs
six times M5's W/L rather than four (systematic offset under 0.1 mV at tt).} 360 120 0 0 0.2 0.2 {}
T {M8: two fingers of the diode unit (W=16 L=4), twice IBIAS, sets gm of M7} 360 -220 0 0 0.2 0.2 {}
T {R1 L=80, about 80 kohm, well above 1/gm of M7 (27 kohm): the zero sits
in the left half plane near 1 MHz and wins back the phase that the pair's
gate capacitance takes at MINUS} 180 -100 0 0 0.2 0.2 {}
T {C1 39 x 39, about 3.1 pF, grown with gm of the pair so that A2 crosses
near 82 kHz at ss with the 29 pF decoupling capacitor on OUT. 38 x 38 leaves
only 0.3 deg at ss_low_rc, whose low R and C take about 4 deg.} 180 20 0 0 0.2 0.2 {}
C {ipin.sym} -560 -40 0 0 {name=p1 lab=INP}
C {ipin.sym} -560 -10 0 0 {name=p2 lab=INN}
C {opin.sym} 500 0 0 0 {name=p3 lab=OUT}
C {iopin.sym} -560 -300 0 1 {name=p4 lab=PBIAS}
C {iopin.sym} -560 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -560 240 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=M2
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
C {lab_pin.sym} -120 -200 0 0 {name=l5 lab=PBIAS}
C {lab_pin.sym} -80 -230 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -80 -200 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -80 -170 0 0 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -60 0 0 {name=M3
L=6
W=24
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
C {lab_pin.sym} -220 -60 0 0 {name=l9 lab=INN}
C {lab_pin.sym} -180 -90 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} -180 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -180 -30 0 0 {name=l12 lab=MIRROR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=M4
L=6
W=24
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
C {lab_pin.sym} -20 -60 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 20 -90 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 20 -60 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l16 lab=FIRST}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=M5
L=8
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -220 100 0 0 {name=l17 lab=MIRROR}
C {lab_pin.sym} -180 70 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} -180 100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -180 130 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M6
L=8
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=MIRROR}
C {lab_pin.sym} 20 70 0 0 {name=l22 lab=FIRST}
C {lab_pin.sym} 20 100 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M7
L=2
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 100 0 0 {name=l25 lab=FIRST}
C {lab_pin.sym} 320 70 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 320 100 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 130 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M8
L=4
W=16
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
C {lab_pin.sym} 280 -200 0 0 {name=l29 lab=PBIAS}
C {lab_pin.sym} 320 -230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 320 -200 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 320 -170 0 0 {name=l32 lab=OUT}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -60 0 0 {name=R1
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 150 -90 0 1 {name=l33 lab=FIRST}
C {lab_pin.sym} 150 -30 0 1 {name=l34 lab=ZERO}
C {lab_pin.sym} 130 -60 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 40 0 0 {name=C1 model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 10 0 1 {name=l36 lab=ZERO}
C {lab_pin.sym} 150 70 0 1 {name=l37 lab=OUT}
