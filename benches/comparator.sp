tiltrim_comparator testbench

* The ramp, ICMP and IOS currents stand in for the cascoded mirror outputs.
* Each is an ideal current source with 100 Mohm in parallel, which is fine for
* a bench and only here. The loop instance (XDUT) runs from loop=1, and the
* offset instance (XOFF) runs from loop=0 while XDUT sits unbiased.
.param ibias=187.5n loop=1 vstart=-30m vstop=30m tsweep=60u
.option method=gear reltol=1e-4

* supply and enable
VSUP vsup 0 dc {vdd}
RSUP vsup vdd 10
VEN en_src vsup pwl(0 {-vdd} 1u {-vdd} 1.001u 0)
REN en_src en 1k

* bias currents, rising after enable
IICMP 0 icmp_src pwl(0 0 2u 0 3u {ibias*loop})
RICMP icmp_src 0 100meg
VAICMP icmp_src icmp 0
IIOS 0 ios_src pwl(0 0 2u 0 3u {ibias*loop})
RIOS ios_src 0 100meg
VAIOS ios_src ios 0

* capacitor array stand-in, 19 pF and its reset switch
IRAMP 0 ramp pwl(0 0 2u 0 3u {ibias*loop})
RRAMP ramp 0 100meg
XCR1 ramp 0 cap_cmim w=65u l=65u
XCR2 ramp 0 cap_cmim w=65u l=65u
XCR3 ramp 0 cap_cmim w=65u l=65u
XMR ramp rst 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 ad=1.7p as=1.7p pd=14u ps=14u

* VREF through 10 kohm, 2 pF shunt
VREF vref_src 0 dc 0.3
RREF vref_src vref 10k
XCREF vref 0 cap_cmim w=36.5u l=36.5u

CCLK clk 0 50f
XDUT vdd 0 en ramp vref icmp ios clk rst tiltrim_comparator

* offset instance: slow ramp on INP, loads as in the loop
VSUP2 vsup2 0 dc {vdd}
RSUP2 vsup2 vdd2 10
REN2 vsup2 en2 1k
IICMP2 0 icmp2 dc {ibias*(1-loop)}
RICMP2 icmp2 0 100meg
IIOS2 0 ios2 dc {ibias*(1-loop)}
RIOS2 ios2 0 100meg
VIN vin_src 0 pwl(0 {0.3+vstart} {tsweep} {0.3+vstop})
RIN vin_src inp2 1k
VREF2 vref2_src 0 dc 0.3
RREF2 vref2_src vref2 10k
XCREF2 vref2 0 cap_cmim w=36.5u l=36.5u
CRST2 rst2 0 100f
CCLK2 clk2 0 50f
XOFF vdd2 0 en2 inp2 vref2 icmp2 ios2 clk2 rst2 tiltrim_comparator

.control
set num_threads=1
save vdd ramp vref clk vsup#branch vaicmp#branch vaios#branch

* delay, width and current at nominal supply
let vnom = @vsup[dc]
let vhalf = vnom/2
tran 2n 85u 0 5n
meas tran tx when v(ramp)=v(vref) rise=2
meas tran tc1 when v(clk)=$&vhalf rise=1
meas tran tc2 when v(clk)=$&vhalf rise=2
meas tran tf2 when v(clk)=$&vhalf fall=2
meas tran isup avg i(vsup) from=$&tc1 to=$&tc2
meas tran iicmp avg i(vaicmp) from=$&tc1 to=$&tc2
meas tran iios avg i(vaios) from=$&tc1 to=$&tc2
let td_ns = (tc2 - tx)*1e9
let tr_ns = (tf2 - tc2)*1e9
let idd_ua = (iicmp + iios - isup)*1e6
set td_ns = "$&td_ns"
set tr_ns = "$&tr_ns"
set idd_ua = "$&idd_ua"

* supply steps of 60 mV either side
let vlo = vnom - 0.06
alter vsup dc = vlo
let vhalf = vlo/2
tran 2n 85u 0 5n
meas tran tx_lo when v(ramp)=v(vref) rise=2
meas tran tc_lo when v(clk)=$&vhalf rise=2
meas tran tf_lo when v(clk)=$&vhalf fall=2
let td_lo = (tc_lo - tx_lo)*1e9
let tr_lo = (tf_lo - tc_lo)*1e9
set td_lo = "$&td_lo"
set tr_lo = "$&tr_lo"

let vhi = vnom + 0.06
alter vsup dc = vhi
let vhalf = vhi/2
tran 2n 85u 0 5n
meas tran tx_hi when v(ramp)=v(vref) rise=2
meas tran tc_hi when v(clk)=$&vhalf rise=2
meas tran tf_hi when v(clk)=$&vhalf fall=2

let dtd_dvdd_ns_per_v = ((tc_hi - tx_hi)*1e9 - $td_lo)/0.12
let dtr_dvdd_ns_per_v = ((tf_hi - tc_hi)*1e9 - $tr_lo)/0.12
set dtd_dvdd_ns_per_v = "$&dtd_dvdd_ns_per_v"
set dtr_dvdd_ns_per_v = "$&dtr_dvdd_ns_per_v"

* offset: a coarse sweep, then 0.02 mV/us across the coarse trip point
alterparam loop=0
reset
save inp2 vref2 clk2
let vhalf = vnom/2
tran 10n 60u 0 20n
meas tran tcoarse when v(clk2)=$&vhalf rise=1
meas tran vinc find v(inp2) at=$&tcoarse
meas tran vrefc find v(vref2) at=$&tcoarse
let vfrom = vinc - vrefc - 1m
let vto = vinc - vrefc + 0.5m
alterparam vstart = $&vfrom
alterparam vstop = $&vto
alterparam tsweep = 75u
reset
tran 20n 75u 0 50n
meas tran tfine when v(clk2)=$&vhalf rise=1
meas tran vinf find v(inp2) at=$&tfine
meas tran vreff find v(vref2) at=$&tfine
let offset_mv = (vinf - vreff)*1e3
set offset_mv = "$&offset_mv"

echo "offset_mv = $offset_mv"
echo "td_ns = $td_ns"
echo "tr_ns = $tr_ns"
echo "dtd_dvdd_ns_per_v = $dtd_dvdd_ns_per_v"
echo "dtr_dvdd_ns_per_v = $dtr_dvdd_ns_per_v"
echo "idd_ua = $idd_ua"
.endc
.end
