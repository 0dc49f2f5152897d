* tiltrim_mirror: cascode PMOS charge mirror on the shared gate PG
.subckt tiltrim_mirror VDD VSS EN PG NR RAMP ICMP IOS ITAIL IBN IFB

* pass, 8 units into the string
* unit: gm/ID 9 at 187.5 nA, 275 um^2 for 0.5 % ratio error at 3 sigma
XMP1 np1 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMP2 np2 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMP3 np3 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMP4 np4 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMP5 np5 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMP6 np6 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMP7 np7 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMP8 np8 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
* cascode: weak inversion for a low VSG, L 4 um for output resistance
XMC1 NR VCAS np1 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMC2 NR VCAS np2 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMC3 NR VCAS np3 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMC4 NR VCAS np4 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMC5 NR VCAS np5 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMC6 NR VCAS np6 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMC7 NR VCAS np7 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMC8 NR VCAS np8 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* ramp, one unit
XMR nr1 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMRC RAMP VCAS nr1 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* comparator current, two units
* One unit left t_d at 405 ns at ss, -40 C, 1.08 V, and the dead time at 2.1 %
* of the trimmed period; two bring it to 280 ns.
XMI1 ni1 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMI1C ICMP VCAS ni1 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMI3 ni3 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMI3C ICMP VCAS ni3 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* one-shot current, one unit
XMI2 ni2 PG VDD VDD sg13_lv_pmos w=5.5u l=50u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XMI2C IOS VCAS ni2 VDD sg13_lv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* OTA bias
* short devices at unit density, which keeps gate area and its leakage off PG
XMT ITAIL PG VDD VDD sg13_lv_pmos w=2u l=18u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBN IBN PG VDD VDD sg13_lv_pmos w=1u l=27u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RAMP follower bias in the capacitor array, 50 nA into its NMOS diode
XMF IFB PG VDD VDD sg13_lv_pmos w=0.5u l=18u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; a quarter of XMT

* cascode bias
XMA nbias PG VDD VDD sg13_lv_pmos w=0.5u l=27u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNA nbias nbias VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNB VCAS nbias VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* diode about 0.3 V above the cascode VSG, leaving that across the unit
XMD VCAS VCAS VDD VDD sg13_lv_pmos w=0.3u l=40u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* enable
XMEP enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOFF PG EN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bias nets held while disabled
* Each hold goes to the rail that turns its own branch off, so none of them
* carries current with EN low. ITAIL and IFB go low to keep the PMOS pairs
* that they feed off.
XMHC VCAS EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small, only holds
XMHB nbias enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XMHC
XMHT ITAIL enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XMHC
XMHN IBN enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XMHC
XMHF IFB enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XMHC

* start-up
* K is cleared while EN is low and set by the sense PMOS once the gate
* conducts, so the pull-down on PG draws no current after start-up.
XMS kick PG VDD VDD sg13_lv_pmos w=0.5u l=27u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK kick enb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP pull kick VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIN pull kick VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSU PG pull nsu VSS sg13_lv_nmos w=0.3u l=5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* VCAS is pulled down with PG, because the 40 nA bias alone takes about
* 30 us to bring it down across the cascode gates
XMSC VCAS pull nsu VSS sg13_lv_nmos w=0.3u l=5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSE nsu EN VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends tiltrim_mirror
