* tiltrim top level: connects the five blocks
.subckt tiltrim VDD VSS VREF EN TC0 TC1 TC2 TC3 TCR0 TCR1 RANGE0 RANGE1 FC0 FC1 FC2 FC3 FC4 FC5 FC6 CLK

* V2I loop
XOTA VDD VSS EN NR VREF PG ITAIL IBN tiltrim_ota
XMIRROR VDD VSS EN PG NR RAMP ICMP IOS ITAIL IBN IFB tiltrim_mirror
XRNET VDD VSS NR TC0 TC1 TC2 TC3 TCR0 TCR1 tiltrim_rnet

* ramp, reset and clock
XCAP VDD VSS EN RAMP RST IFB RANGE0 RANGE1 FC0 FC1 FC2 FC3 FC4 FC5 FC6 tiltrim_caparray
XCMP VDD VSS EN RAMP VREF ICMP IOS CLK RST tiltrim_comparator

* VREF shunt, 2 pF at 1.5 fF/um^2
XCREF VREF VSS cap_cmim w=36.5u l=36.5u

* supply decoupling, 5 pF
* The bench feeds VDD through 10 ohm, so without it the supply node has only
* junction capacitance and every comparator edge stalls the simulator.
XCDEC VDD VSS cap_cmim w=57.7u l=57.7u

* wire loads, about 0.1 fF/um of route
CWRAMP RAMP VSS 20f
CWVREF VREF VSS 20f
CWNR NR VSS 15f
CWPG PG VSS 10f
CWRST RST VSS 10f
CWCLK CLK VSS 5f
CWICMP ICMP VSS 5f
CWIOS IOS VSS 5f
CWIFB IFB VSS 5f
.ends tiltrim
