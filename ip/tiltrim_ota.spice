* tiltrim_ota: PMOS-input folded-cascode OTA driving the pass gate
.subckt tiltrim_ota VDD VSS EN INP INN OUT ITAIL IBN

* input pair, 100 nA each from the tail current in ITAIL
* gm/ID near 28 because the gate leakage of the mirror on OUT, divided by
* gm, is an input offset that moves with temperature
* own well tied to the source to keep VSG low at 0.3 V common mode
XM1 f1 INP ITAIL ITAIL sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XM2 f2 INN ITAIL ITAIL sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* folding sinks, twice the IBN diode
XMB IBN IBN VSS VSS sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM3 f1 IBN VSS VSS sg13_lv_nmos w=4u l=10u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XM4 f2 IBN VSS VSS sg13_lv_nmos w=4u l=10u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* NMOS cascodes with one-transistor gain boost
* NMOS output resistance here is only about 2 V / ID at any length, so a
* plain cascode leaves the OTA near 66 dB. Each booster holds its sink drain
* one weak-inversion VGS above ground.
XM5 d1 g5 f1 VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM6 OUT g6 f2 VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMA5 g5 f1 VSS VSS sg13_lv_nmos w=0.5u l=14u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; 14 um keeps the sink 10 mV above VDSAT at ff, 85 C, 1.08 V
XMA6 g6 f2 VSS VSS sg13_lv_nmos w=0.5u l=14u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; as XMA5
XML5 g5 VCP VDD VDD sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML6 g6 VCP VDD VDD sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PMOS cascode mirror load
XM7 e1 d1 VDD VDD sg13_lv_pmos w=2u l=20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM8 e2 d1 VDD VDD sg13_lv_pmos w=2u l=20u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM9 d1 VCP e1 VDD sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM10 OUT VCP e2 VDD sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* PMOS cascode bias, sunk from the IBN diode
XMPB VCP VCP VDD VDD sg13_lv_pmos w=0.5u l=15u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNP VCP IBN VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* held while disabled
* The mirror holds ITAIL and IBN low. These hold the rest, each towards the
* rail that keeps its own branch off.
XMEI ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; static inverter
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; static inverter
XMH1 f1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small, only holds
XMH2 f2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XMH1
XMH5 g5 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XMH1
XMH6 g6 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XMH1
XMHD d1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XMH1
XMHP VCP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XMH1
.ends tiltrim_ota
