tiltrim_comparator testbench

* The ICMP, IOS and ramp currents are ideal sources with 100 Mohm in parallel,
* standing in for the cascoded mirror outputs in this bench only.
* Mismatch is drawn for each instance, so a single instance gives every figure.
* In the loop (sweep=0) it resets its own ramp capacitor, and in the offset
* sweep (sweep=1) a slow source drives the ramp node through 1 kohm.
.param ibias=187.5n dvdd=0 sweep=0 vstart=-30m vstop=30m tsweep=30u
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 klu

* supply and enable
VSUP vsup 0 dc {vdd+dvdd}
RSUP vsup vdd 10
XCDEC vdd 0 cap_cmim w=57.7u l=57.7u
VEN en_src 0 pwl(0 0 1u 0 1.001u {vdd+dvdd})
REN en_src en 1k

* The bias currents flow from the start, into the disable switches while EN
* is low, so the operating point has no floating node.
* ICMP is two mirror units, IOS and the ramp one each.
IICMP 0 icmp_src dc {2*ibias}
RICMP icmp_src 0 100meg
VAICMP icmp_src icmp 0
IIOS 0 ios_src dc {ibias}
RIOS ios_src 0 100meg
VAIOS ios_src ios 0

* capacitor array stand-in, 19 pF and a reset pair sized as in the array
IRAMP 0 ramp dc {ibias*(1-sweep)}
RRAMP ramp 0 100meg
XCR1 ramp 0 cap_cmim w=65u l=65u
XCR2 ramp 0 cap_cmim w=65u l=65u
XCR3 ramp 0 cap_cmim w=65u l=65u
XMR1 ramp rst rmid 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMR2 rmid rst 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* The sweep source waits 30 mV below its start until the bias has settled,
* because a comparator enabled close to its trip level can fire at once.
VIN vin_src 0 pwl(0 {0.27+vstart} 4u {0.27+vstart} 5u {0.3+vstart} {5u+tsweep} {0.3+vstop})
RIN vin_src ramp {sweep > 0.5 ? 1k : 1e12}

* VREF through 10 kohm, 2 pF shunt
VREF vref_src 0 dc 0.3
RREF vref_src vref 10k
XCREF vref 0 cap_cmim w=36.5u l=36.5u

CCLK clk 0 50f
XDUT vdd 0 en ramp vref icmp ios clk rst tiltrim_comparator

.control
set num_threads=1
save ramp vref clk vin_src vsup#branch vaicmp#branch vaios#branch
let vnom = @vsup[dc]
set tds = ( )
set trs = ( )

* nominal supply, then 60 mV below and above
foreach step 0 -0.06 0.06
  alterparam dvdd = $step
  let vhalf = (vnom + $step)/2
  set vh = "$&vhalf"

  * coarse sweep, 2 mV/us
  alterparam sweep = 1
  alterparam vstart = -30m
  alterparam vstop = 30m
  alterparam tsweep = 30u
  reset
  stop when v(clk) > $vh
  tran 10n 40u 0 20n
  delete all
  let vin = v(vin_src) - 0.3
  meas tran vcoarse find vin when v(clk)=$vh rise=1

  * fine sweep, 0.025 mV/us
  let vfrom = vcoarse - 2m
  let vto = vcoarse + 0.5m
  alterparam vstart = $&vfrom
  alterparam vstop = $&vto
  alterparam tsweep = 100u
  reset
  stop when v(clk) > $vh
  tran 20n 110u 0 50n
  delete all

  * The trip level is read from the source, because RST pulls the ramp node
  * down as soon as CLK rises.
  let vin = v(vin_src) - 0.3
  meas tran vtrip find vin when v(clk)=$vh rise=1
  set vtrip = "$&vtrip"
  let offset = vtrip*1e3
  if $step = 0
    set offset_mv = "$&offset"
  end

  * The delay runs from the ramp crossing the trip level found above, so the
  * offset does not enter it. Timing is taken in the second period.
  alterparam sweep = 0
  reset
  tran 2n 80u 0 5n
  let vin = v(ramp) - v(vref)
  meas tran tc1 when v(clk)=$vh rise=1
  meas tran tc2 when v(clk)=$vh rise=2
  meas tran delay trig vin val=$vtrip rise=1 td=tc1 targ v(clk) val=$vh rise=2
  meas tran width trig v(clk) val=$vh rise=2 targ v(clk) val=$vh fall=2
  let td = delay*1e9
  let tr = width*1e9
  set tds = ( $tds "$&td" )
  set trs = ( $trs "$&tr" )

  * current over one whole period
  if $step = 0
    meas tran isup avg i(vsup) from=tc1 to=tc2
    meas tran iicmp avg i(vaicmp) from=tc1 to=tc2
    meas tran iios avg i(vaios) from=tc1 to=tc2
    let idd = (iicmp + iios - isup)*1e6
    set idd_ua = "$&idd"
  end
end

* supply sensitivity over 120 mV
let dtd = ($tds[3] - $tds[2])/0.12
let dtr = ($trs[3] - $trs[2])/0.12

echo "offset_mv = $offset_mv"
echo "td_ns = $tds[1]"
echo "tr_ns = $trs[1]"
let tdtr = $tds[1] + $trs[1]
echo "td_tr_ns = $&tdtr"
echo "dtd_dvdd_ns_per_v = $&dtd"
echo "dtr_dvdd_ns_per_v = $&dtr"
echo "idd_ua = $idd_ua"
.endc
.end
