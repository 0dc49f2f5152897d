* tiltrim_caparray: ramp capacitor with range and fine trim, reset switch

.subckt tiltrim_caparray VDD VSS RAMP RST RANGE0 RANGE1 FC0 FC1 FC2 FC3 FC4 FC5 FC6

* wire load
CWRAMP RAMP VSS 60f  ; estimated 300 um of TopMetal1 over the plate array

* base, 13.7 pF with the switch and wire parasitics
XCB0 RAMP VSS cap_cmim w=67.35u l=67.35u  ; two plates below the 5625 um^2 limit
XCB1 RAMP VSS cap_cmim w=67.35u l=67.35u

* range, 5.8 pF each
XCR0 RAMP xr0 cap_cmim w=62.13u l=62.13u  ; 5.8 pF in one plate of 3860 um^2
XMR0 xr0 RANGE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; R C of 5 ns at ss, -40 C, small for leakage
XCR1 RAMP xr1 cap_cmim w=62.13u l=62.13u
XMR1 xr1 RANGE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as range 0

* fine trim, binary in C_u = 50 fF
XCF0 RAMP xf0 cap_cmim w=5.72u l=5.72u  ; 50 fF, the kit allows plates down to 1.14 um
XMF0 xf0 FC0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; near minimum, leakage nets out in periodic operation
XCF1 RAMP xf1 cap_cmim w=8.11u l=8.11u  ; 100 fF
XMF1 xf1 FC1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as bit 0
XCF2_0 RAMP xf2 cap_cmim w=11.49u l=11.49u  ; 200 fF tile, bits 2 to 6 are whole tiles
XMF2 xf2 FC2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as bit 0
XCF3_0 RAMP xf3 cap_cmim w=11.49u l=11.49u
XCF3_1 RAMP xf3 cap_cmim w=11.49u l=11.49u
XMF3 xf3 FC3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as bit 0
XCF4_0 RAMP xf4 cap_cmim w=11.49u l=11.49u
XCF4_1 RAMP xf4 cap_cmim w=11.49u l=11.49u
XCF4_2 RAMP xf4 cap_cmim w=11.49u l=11.49u
XCF4_3 RAMP xf4 cap_cmim w=11.49u l=11.49u
XMF4 xf4 FC4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as bit 0
XCF5_0 RAMP xf5 cap_cmim w=11.49u l=11.49u
XCF5_1 RAMP xf5 cap_cmim w=11.49u l=11.49u
XCF5_2 RAMP xf5 cap_cmim w=11.49u l=11.49u
XCF5_3 RAMP xf5 cap_cmim w=11.49u l=11.49u
XCF5_4 RAMP xf5 cap_cmim w=11.49u l=11.49u
XCF5_5 RAMP xf5 cap_cmim w=11.49u l=11.49u
XCF5_6 RAMP xf5 cap_cmim w=11.49u l=11.49u
XCF5_7 RAMP xf5 cap_cmim w=11.49u l=11.49u
XMF5 xf5 FC5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; R C of 5 ns at ss, -40 C
XCF6_0 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_1 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_2 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_3 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_4 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_5 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_6 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_7 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_8 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_9 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_10 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_11 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_12 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_13 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_14 RAMP xf6 cap_cmim w=11.49u l=11.49u
XCF6_15 RAMP xf6 cap_cmim w=11.49u l=11.49u
XMF6 xf6 FC6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; R C of 6 ns at ss, -40 C

* reset
XMRST RAMP RST VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 0.3 V to 0.13 mV in 150 ns on 29 pF at ss, -40 C, 1.08 V. L = 0.13 um leaks 15 times less than 0.5 um for the same on-resistance

.ends tiltrim_caparray
