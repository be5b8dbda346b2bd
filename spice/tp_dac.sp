* tp_dac: 6-bit string DAC with an NMOS switch tree
.subckt tp_dac VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PD VDAC VDD VSS

* The string's top opens in power-down. 0.4 kOhm at ss, -40 C, 1.62 V with
* the body at VDD, under 0.05% of the string's 0.92 MOhm.
xstringswitch VREFSTRING PD VREF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=24.58 ps=36.87

xstring VREFSTRING T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 VSS tp_rstring

* code buffers
xcodeb0 CODE0 SB0 VDD VSS tp_inv
xcode0 SB0 S0 VDD VSS tp_inv
xcodeb1 CODE1 SB1 VDD VSS tp_inv
xcode1 SB1 S1 VDD VSS tp_inv
xcodeb2 CODE2 SB2 VDD VSS tp_inv
xcode2 SB2 S2 VDD VSS tp_inv
xcodeb3 CODE3 SB3 VDD VSS tp_inv
xcode3 SB3 S3 VDD VSS tp_inv
xcodeb4 CODE4 SB4 VDD VSS tp_inv
xcode4 SB4 S4 VDD VSS tp_inv
xcodeb5 CODE5 SB5 VDD VSS tp_inv
xcode5 SB5 S5 VDD VSS tp_inv

* CODE0 level
xa0 T0 T1 S0 SB0 A0 VSS tp_dsw
xa1 T2 T3 S0 SB0 A1 VSS tp_dsw
xa2 T4 T5 S0 SB0 A2 VSS tp_dsw
xa3 T6 T7 S0 SB0 A3 VSS tp_dsw
xa4 T8 T9 S0 SB0 A4 VSS tp_dsw
xa5 T10 T11 S0 SB0 A5 VSS tp_dsw
xa6 T12 T13 S0 SB0 A6 VSS tp_dsw
xa7 T14 T15 S0 SB0 A7 VSS tp_dsw
xa8 T16 T17 S0 SB0 A8 VSS tp_dsw
xa9 T18 T19 S0 SB0 A9 VSS tp_dsw
xa10 T20 T21 S0 SB0 A10 VSS tp_dsw
xa11 T22 T23 S0 SB0 A11 VSS tp_dsw
xa12 T24 T25 S0 SB0 A12 VSS tp_dsw
xa13 T26 T27 S0 SB0 A13 VSS tp_dsw
xa14 T28 T29 S0 SB0 A14 VSS tp_dsw
xa15 T30 T31 S0 SB0 A15 VSS tp_dsw
xa16 T32 T33 S0 SB0 A16 VSS tp_dsw
xa17 T34 T35 S0 SB0 A17 VSS tp_dsw
xa18 T36 T37 S0 SB0 A18 VSS tp_dsw
xa19 T38 T39 S0 SB0 A19 VSS tp_dsw
xa20 T40 T41 S0 SB0 A20 VSS tp_dsw
xa21 T42 T43 S0 SB0 A21 VSS tp_dsw
xa22 T44 T45 S0 SB0 A22 VSS tp_dsw
xa23 T46 T47 S0 SB0 A23 VSS tp_dsw
xa24 T48 T49 S0 SB0 A24 VSS tp_dsw
xa25 T50 T51 S0 SB0 A25 VSS tp_dsw
xa26 T52 T53 S0 SB0 A26 VSS tp_dsw
xa27 T54 T55 S0 SB0 A27 VSS tp_dsw
xa28 T56 T57 S0 SB0 A28 VSS tp_dsw
xa29 T58 T59 S0 SB0 A29 VSS tp_dsw
xa30 T60 T61 S0 SB0 A30 VSS tp_dsw
xa31 T62 T63 S0 SB0 A31 VSS tp_dsw

* CODE1 level
xb0 A0 A1 S1 SB1 B0 VSS tp_dsw
xb1 A2 A3 S1 SB1 B1 VSS tp_dsw
xb2 A4 A5 S1 SB1 B2 VSS tp_dsw
xb3 A6 A7 S1 SB1 B3 VSS tp_dsw
xb4 A8 A9 S1 SB1 B4 VSS tp_dsw
xb5 A10 A11 S1 SB1 B5 VSS tp_dsw
xb6 A12 A13 S1 SB1 B6 VSS tp_dsw
xb7 A14 A15 S1 SB1 B7 VSS tp_dsw
xb8 A16 A17 S1 SB1 B8 VSS tp_dsw
xb9 A18 A19 S1 SB1 B9 VSS tp_dsw
xb10 A20 A21 S1 SB1 B10 VSS tp_dsw
xb11 A22 A23 S1 SB1 B11 VSS tp_dsw
xb12 A24 A25 S1 SB1 B12 VSS tp_dsw
xb13 A26 A27 S1 SB1 B13 VSS tp_dsw
xb14 A28 A29 S1 SB1 B14 VSS tp_dsw
xb15 A30 A31 S1 SB1 B15 VSS tp_dsw

* CODE2 level
xc0 B0 B1 S2 SB2 C0 VSS tp_dsw
xc1 B2 B3 S2 SB2 C1 VSS tp_dsw
xc2 B4 B5 S2 SB2 C2 VSS tp_dsw
xc3 B6 B7 S2 SB2 C3 VSS tp_dsw
xc4 B8 B9 S2 SB2 C4 VSS tp_dsw
xc5 B10 B11 S2 SB2 C5 VSS tp_dsw
xc6 B12 B13 S2 SB2 C6 VSS tp_dsw
xc7 B14 B15 S2 SB2 C7 VSS tp_dsw

* CODE3 level
xd0 C0 C1 S3 SB3 D0 VSS tp_dsw
xd1 C2 C3 S3 SB3 D1 VSS tp_dsw
xd2 C4 C5 S3 SB3 D2 VSS tp_dsw
xd3 C6 C7 S3 SB3 D3 VSS tp_dsw

* CODE4 and CODE5 levels
xe0 D0 D1 S4 SB4 E0 VSS tp_dsw
xe1 D2 D3 S4 SB4 E1 VSS tp_dsw
xf0 E0 E1 S5 SB5 VDAC VSS tp_dsw

* estimated wire loads: select lines across the tree and the output route
cwire_s0 S0 VSS 20f
cwire_sb0 SB0 VSS 20f
cwire_s1 S1 VSS 10f
cwire_sb1 SB1 VSS 10f
cwire_s2 S2 VSS 5f
cwire_sb2 SB2 VSS 5f
cwire_s3 S3 VSS 5f
cwire_sb3 SB3 VSS 5f
cwire_s4 S4 VSS 5f
cwire_sb4 SB4 VSS 5f
cwire_s5 S5 VSS 5f
cwire_sb5 SB5 VSS 5f
cwire_vdac VDAC VSS 20f

.ends tp_dac
