* tiltrim_rnet: rsil and rhigh string with the 4-bit TC code

.subckt tiltrim_rnet VDD VSS TOP TC0 TC1 TC2 TC3

* wire loads
CWTOP TOP VSS 50f  ; estimated 250 um of Metal2 to the pass device and OTA input
CWSTR nmid VSS 30f  ; estimated string wiring across the rsil array

* fixed rhigh, 10 segments
XRHF0 TOP nhigh1 VSS rhigh w=2u l=15.08u b=0 ; 2 um wide to keep the 80 ohm heads small, length sets 200 kohm at typical
XRHF1 nhigh1 nhigh2 VSS rhigh w=2u l=15.08u b=0
XRHF2 nhigh2 nhigh3 VSS rhigh w=2u l=15.08u b=0
XRHF3 nhigh3 nhigh4 VSS rhigh w=2u l=15.08u b=0
XRHF4 nhigh4 nhigh5 VSS rhigh w=2u l=15.08u b=0
XRHF5 nhigh5 nhigh6 VSS rhigh w=2u l=15.08u b=0
XRHF6 nhigh6 nhigh7 VSS rhigh w=2u l=15.08u b=0
XRHF7 nhigh7 nhigh8 VSS rhigh w=2u l=15.08u b=0
XRHF8 nhigh8 nhigh9 VSS rhigh w=2u l=15.08u b=0
XRHF9 nhigh9 nmid VSS rhigh w=2u l=15.08u b=0

* fixed rsil, 69 units of 1.1 kohm
XRSF0 nmid nsil1 VSS rsil w=0.5u l=80.19u b=0 ; minimum width because rsil squares set the area, 69 units put TC1 at -45 ppm/K for code 0
XRSF1 nsil1 nsil2 VSS rsil w=0.5u l=80.19u b=0
XRSF2 nsil2 nsil3 VSS rsil w=0.5u l=80.19u b=0
XRSF3 nsil3 nsil4 VSS rsil w=0.5u l=80.19u b=0
XRSF4 nsil4 nsil5 VSS rsil w=0.5u l=80.19u b=0
XRSF5 nsil5 nsil6 VSS rsil w=0.5u l=80.19u b=0
XRSF6 nsil6 nsil7 VSS rsil w=0.5u l=80.19u b=0
XRSF7 nsil7 nsil8 VSS rsil w=0.5u l=80.19u b=0
XRSF8 nsil8 nsil9 VSS rsil w=0.5u l=80.19u b=0
XRSF9 nsil9 nsil10 VSS rsil w=0.5u l=80.19u b=0
XRSF10 nsil10 nsil11 VSS rsil w=0.5u l=80.19u b=0
XRSF11 nsil11 nsil12 VSS rsil w=0.5u l=80.19u b=0
XRSF12 nsil12 nsil13 VSS rsil w=0.5u l=80.19u b=0
XRSF13 nsil13 nsil14 VSS rsil w=0.5u l=80.19u b=0
XRSF14 nsil14 nsil15 VSS rsil w=0.5u l=80.19u b=0
XRSF15 nsil15 nsil16 VSS rsil w=0.5u l=80.19u b=0
XRSF16 nsil16 nsil17 VSS rsil w=0.5u l=80.19u b=0
XRSF17 nsil17 nsil18 VSS rsil w=0.5u l=80.19u b=0
XRSF18 nsil18 nsil19 VSS rsil w=0.5u l=80.19u b=0
XRSF19 nsil19 nsil20 VSS rsil w=0.5u l=80.19u b=0
XRSF20 nsil20 nsil21 VSS rsil w=0.5u l=80.19u b=0
XRSF21 nsil21 nsil22 VSS rsil w=0.5u l=80.19u b=0
XRSF22 nsil22 nsil23 VSS rsil w=0.5u l=80.19u b=0
XRSF23 nsil23 nsil24 VSS rsil w=0.5u l=80.19u b=0
XRSF24 nsil24 nsil25 VSS rsil w=0.5u l=80.19u b=0
XRSF25 nsil25 nsil26 VSS rsil w=0.5u l=80.19u b=0
XRSF26 nsil26 nsil27 VSS rsil w=0.5u l=80.19u b=0
XRSF27 nsil27 nsil28 VSS rsil w=0.5u l=80.19u b=0
XRSF28 nsil28 nsil29 VSS rsil w=0.5u l=80.19u b=0
XRSF29 nsil29 nsil30 VSS rsil w=0.5u l=80.19u b=0
XRSF30 nsil30 nsil31 VSS rsil w=0.5u l=80.19u b=0
XRSF31 nsil31 nsil32 VSS rsil w=0.5u l=80.19u b=0
XRSF32 nsil32 nsil33 VSS rsil w=0.5u l=80.19u b=0
XRSF33 nsil33 nsil34 VSS rsil w=0.5u l=80.19u b=0
XRSF34 nsil34 nsil35 VSS rsil w=0.5u l=80.19u b=0
XRSF35 nsil35 nsil36 VSS rsil w=0.5u l=80.19u b=0
XRSF36 nsil36 nsil37 VSS rsil w=0.5u l=80.19u b=0
XRSF37 nsil37 nsil38 VSS rsil w=0.5u l=80.19u b=0
XRSF38 nsil38 nsil39 VSS rsil w=0.5u l=80.19u b=0
XRSF39 nsil39 nsil40 VSS rsil w=0.5u l=80.19u b=0
XRSF40 nsil40 nsil41 VSS rsil w=0.5u l=80.19u b=0
XRSF41 nsil41 nsil42 VSS rsil w=0.5u l=80.19u b=0
XRSF42 nsil42 nsil43 VSS rsil w=0.5u l=80.19u b=0
XRSF43 nsil43 nsil44 VSS rsil w=0.5u l=80.19u b=0
XRSF44 nsil44 nsil45 VSS rsil w=0.5u l=80.19u b=0
XRSF45 nsil45 nsil46 VSS rsil w=0.5u l=80.19u b=0
XRSF46 nsil46 nsil47 VSS rsil w=0.5u l=80.19u b=0
XRSF47 nsil47 nsil48 VSS rsil w=0.5u l=80.19u b=0
XRSF48 nsil48 nsil49 VSS rsil w=0.5u l=80.19u b=0
XRSF49 nsil49 nsil50 VSS rsil w=0.5u l=80.19u b=0
XRSF50 nsil50 nsil51 VSS rsil w=0.5u l=80.19u b=0
XRSF51 nsil51 nsil52 VSS rsil w=0.5u l=80.19u b=0
XRSF52 nsil52 nsil53 VSS rsil w=0.5u l=80.19u b=0
XRSF53 nsil53 nsil54 VSS rsil w=0.5u l=80.19u b=0
XRSF54 nsil54 nsil55 VSS rsil w=0.5u l=80.19u b=0
XRSF55 nsil55 nsil56 VSS rsil w=0.5u l=80.19u b=0
XRSF56 nsil56 nsil57 VSS rsil w=0.5u l=80.19u b=0
XRSF57 nsil57 nsil58 VSS rsil w=0.5u l=80.19u b=0
XRSF58 nsil58 nsil59 VSS rsil w=0.5u l=80.19u b=0
XRSF59 nsil59 nsil60 VSS rsil w=0.5u l=80.19u b=0
XRSF60 nsil60 nsil61 VSS rsil w=0.5u l=80.19u b=0
XRSF61 nsil61 nsil62 VSS rsil w=0.5u l=80.19u b=0
XRSF62 nsil62 nsil63 VSS rsil w=0.5u l=80.19u b=0
XRSF63 nsil63 nsil64 VSS rsil w=0.5u l=80.19u b=0
XRSF64 nsil64 nsil65 VSS rsil w=0.5u l=80.19u b=0
XRSF65 nsil65 nsil66 VSS rsil w=0.5u l=80.19u b=0
XRSF66 nsil66 nsil67 VSS rsil w=0.5u l=80.19u b=0
XRSF67 nsil67 nsil68 VSS rsil w=0.5u l=80.19u b=0
XRSF68 nsil68 p3 VSS rsil w=0.5u l=80.19u b=0

* pair 3, 8 units
XRS3_0 p3 s3_0 VSS rsil w=0.5u l=80.19u b=0
XRS3_1 s3_0 s3_1 VSS rsil w=0.5u l=80.19u b=0
XRS3_2 s3_1 s3_2 VSS rsil w=0.5u l=80.19u b=0
XRS3_3 s3_2 s3_3 VSS rsil w=0.5u l=80.19u b=0
XRS3_4 s3_3 s3_4 VSS rsil w=0.5u l=80.19u b=0
XRS3_5 s3_4 s3_5 VSS rsil w=0.5u l=80.19u b=0
XRS3_6 s3_5 s3_6 VSS rsil w=0.5u l=80.19u b=0
XRS3_7 s3_6 m3 VSS rsil w=0.5u l=80.19u b=0
XRH3_0 m3 h3_0 VSS rhigh w=2u l=1.435u b=0
XRH3_1 h3_0 h3_1 VSS rhigh w=2u l=1.435u b=0
XRH3_2 h3_1 h3_2 VSS rhigh w=2u l=1.435u b=0
XRH3_3 h3_2 h3_3 VSS rhigh w=2u l=1.435u b=0
XRH3_4 h3_3 h3_4 VSS rhigh w=2u l=1.435u b=0
XRH3_5 h3_4 h3_5 VSS rhigh w=2u l=1.435u b=0
XRH3_6 h3_5 h3_6 VSS rhigh w=2u l=1.435u b=0
XRH3_7 h3_6 p2 VSS rhigh w=2u l=1.435u b=0
XMNS3 p3 TC3B m3 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; at most 60 ohm at ss, -40 C, 1.08 V with 25 mV on the source
XMPS3 p3 TC3 m3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, no gate drive near VSS
XMNH3 m3 TC3 p2 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; as pair 3
XMPH3 m3 TC3B p2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum

* pair 2, 4 units
XRS2_0 p2 s2_0 VSS rsil w=0.5u l=80.19u b=0
XRS2_1 s2_0 s2_1 VSS rsil w=0.5u l=80.19u b=0
XRS2_2 s2_1 s2_2 VSS rsil w=0.5u l=80.19u b=0
XRS2_3 s2_2 m2 VSS rsil w=0.5u l=80.19u b=0
XRH2_0 m2 h2_0 VSS rhigh w=2u l=1.435u b=0
XRH2_1 h2_0 h2_1 VSS rhigh w=2u l=1.435u b=0
XRH2_2 h2_1 h2_2 VSS rhigh w=2u l=1.435u b=0
XRH2_3 h2_2 p1 VSS rhigh w=2u l=1.435u b=0
XMNS2 p2 TC2 m2 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; as pair 3
XMPS2 p2 TC2B m2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XMNH2 m2 TC2B p1 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; as pair 3
XMPH2 m2 TC2 p1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum

* pair 1, 2 units
XRS1_0 p1 s1_0 VSS rsil w=0.5u l=80.19u b=0
XRS1_1 s1_0 m1 VSS rsil w=0.5u l=80.19u b=0
XRH1_0 m1 h1_0 VSS rhigh w=2u l=1.435u b=0
XRH1_1 h1_0 p0 VSS rhigh w=2u l=1.435u b=0
XMNS1 p1 TC1 m1 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; as pair 3
XMPS1 p1 TC1B m1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XMNH1 m1 TC1B p0 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; as pair 3
XMPH1 m1 TC1 p0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum

* pair 0, 1 unit
XRS0_0 p0 m0 VSS rsil w=0.5u l=80.19u b=0
XRH0_0 m0 VSS VSS rhigh w=2u l=1.435u b=0 ; 1.1 kohm unit, 0.74 square plus two heads
XMNS0 p0 TC0 m0 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; as pair 3
XMPS0 p0 TC0B m0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XMNH0 m0 TC0B VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  ; as pair 3
XMPH0 m0 TC0 VSS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum

* code complements
XMNI0 TC0B TC0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; static trim bit, speed irrelevant
XMPI0 TC0B TC0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; twice the NMOS for a centred threshold
XMNI1 TC1B TC1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; same
XMPI1 TC1B TC1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; same
XMNI2 TC2B TC2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; same
XMPI2 TC2B TC2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; same
XMNI3 TC3B TC3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; same
XMPI3 TC3B TC3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; same

.ends tiltrim_rnet
