* tiltrim_comparator: ramp comparator and one-shot reset

.subckt tiltrim_comparator VDD VSS EN INP INN ICMP IOS CLK RST

* bias from ICMP
XMB0 ICMP ICMP VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; ICMP diode, L 4 um like its copies
XMB1 NB1 ICMP VSS VSS sg13_lv_nmos w=0.35u l=4u ng=1 ad=0.119p as=0.119p pd=1.38u ps=1.38u  ; 0.35 of ICMP into the PB diode
XMB1C PB ICMP NB1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; cascode, tail current moves 1.3 % over 1.08 to 1.32 V against 6 % without
XMB2 PB PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; PB diode, one unit of the PB copies
XCPB PB VDD cap_cmim w=7u l=7u  ; 75 fF PB decoupling to VDD

* bias off while disabled
XMB3 ICMP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small switch, only holds ICMP
XMB4 PB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small switch, only holds PB

* ramp comparator, first stage
XM0 TAIL PB VDD VDD sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; three PB units, a tail about equal to ICMP
XM1 MIR INP TAIL VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; L 2 um for matching
XM2 OUT1 INN TAIL VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as XM1
XM3 MIR MIR VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; L 4 um for matching and gain, 40 V/V to OUT1
XM4 OUT1 MIR VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as XM3

* second stage, trips where its current passes the PB copy
* XM5C holds the drain of XM5 still, because its DIBL would otherwise turn the
* VDD-referred trip level of OUT2 into an input offset that moves with VDD.
XM5 N5 OUT1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; W/L four times XM4, trips 0.45 mV above balance at tt
XM5C OUT2 ICMP N5 VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6 OUT2 PB VDD VDD sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; three PB units, as XM0

* third stage, trips where its current passes the NB copy
XM7 OUT3 OUT2 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; short L, trips with OUT2 0.34 V below VDD
XM8 OUT3 ICMP VSS VSS sg13_lv_nmos w=0.25u l=4u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; L 4 um copy of ICMP, about a third of it with OUT3 at mid-supply

* defined state while disabled
XM9 OUT2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small switch, only holds OUT2
XM10 OUT3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small switch, only holds OUT3

* one-shot timing cap, charged by IOS while Q is high
* IOS charges the plate and about 17 fF of parasitics to VREF, and the trip
* delay of the one-shot comparator adds to that. An 8 um plate gave t_r of
* 331 ns at the slow corner, too much of the trimmed period.
XCOS IOS VSS cap_cmim w=6u l=6u  ; 55 fF plate, t_r 150 ns at tt in the osc bench
XMS0 IOS DIS VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; empties IOS in 1.4 ns after the pulse

* one-shot comparator against INN
* Shorter L than the ramp comparator, because an offset here only moves t_r,
* by about 0.4 ns per mV.
XN0 OTAIL PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; one PB unit, a third of the ramp comparator's tail
XN1 OMIR IOS OTAIL VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; L 1 um, see above
XN2 OOUT1 INN OTAIL VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as XN1
XN3 OMIR OMIR VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; load mirror, L 1 um
XN4 OOUT1 OMIR VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; as XN3
XN5 ON5 OOUT1 VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; W/L four times XN4, trips 2.2 mV above balance at tt
XN5C OOUT2 ICMP ON5 VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; as XM5C
XN6 OOUT2 PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; one PB unit, as XN0
XN7 OOUT3 OOUT2 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; as XM7
XN8 OOUT3 ICMP VSS VSS sg13_lv_nmos w=0.25u l=4u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; as XM8
XN9 OOUT2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small switch, only holds OOUT2
XN10 OOUT3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small switch, only holds OOUT3

* first stages held low while disabled, which keeps both input pairs off
XH0 TAIL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small switch, only holds
XH1 MIR ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XH0
XH2 OUT1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XH0
XH3 OTAIL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XH0
XH4 OMIR ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XH0
XH5 OOUT1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as XH0

* logic: ENB, CMP, OS
* minimum L, PMOS twice the NMOS width for a threshold of 0.62 V at 1.2 V
XL0P ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL0N ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL1P CMPB OUT3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL1N CMPB OUT3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL2P CMP CMPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL2N CMP CMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL3P OSB OOUT3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL3N OSB OOUT3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL4P OS OSB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL4N OS OSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* arming latch: set while CMP and Q are low, cleared by Q
* minimum L, stacks at 0.3 um times their height
XL5P1 A1 CMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL5P2 SA Q A1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL5N1 SA CMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL5N2 SA Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL6P1 A2 Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL6P2 ARM ARMB A2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL6N1 ARM Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL6N2 ARM ARMB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL7P1 A3 SA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL7P2 ARMB ARM A3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL7N1 ARMB SA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL7N2 ARMB ARM VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* pulse latch, reset dominant: X = not(CMP and ARM or Q), Q = NOR(X, OS, ENB)
* minimum L, stacks at 0.3 um times their height
* A trip sets Q only once per arming, so a comparator that is still high when
* the pulse ends cannot start a second pulse.
XL8P1 X1 CMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL8P2 X1 ARM VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL8P3 X Q X1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL8N1 X CMP X2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL8N2 X2 ARM VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL8N3 X Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL9P1 Q1 X VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XL9P2 Q2 OS Q1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XL9P3 Q ENB Q2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XL9N1 Q X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL9N2 Q OS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL9N3 Q ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* timing cap held empty while Q is low
XL10P DIS Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as the logic inverters
XL10N DIS Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as the logic inverters

* RST = Q or not EN
XL11P1 R1 Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; series pair at twice the NMOS width
XL11P2 RSTB ENB R1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as XL11P1
XL11N1 RSTB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; inverter NMOS width
XL11N2 RSTB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; inverter NMOS width
XL12P RST RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives the reset switch, 0.1 ns edges
XL12N RST RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as XL12P

* CLK = Q and EN
XL13P1 CLKB Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; inverter PMOS width
XL13P2 CLKB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; inverter PMOS width
XL13N1 CLKB Q C1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; series pair at twice the width
XL13N2 C1 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as XL13N1
XL14P CLK CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; drives the 50 fF CLK load, 0.37 ns edges
XL14N CLK CLKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; as XL14P

.ends
