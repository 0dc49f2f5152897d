tiltrim OTA open-loop gain and output range

* supply, enable and reference
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Ven en_src 0 {vdd}
Ren en_src en 1k
Vref vref_src 0 0.3
Rref vref_src vref 10k
XCref vref 0 cap_cmim w=36.5u l=36.5u

* closed loop that sets PG
Vtc tc_src 0 0
Rtc tc_src tc 1k
XOTA vdd 0 en nr vref pg itail ibn tiltrim_ota
XMIRROR vdd 0 en pg nr ramp icmp ios itail ibn ifb tiltrim_mirror
XRNET vdd 0 nr tc tc tc tc tc tc tiltrim_rnet
Vramp ramp 0 0.15
XMcmp icmp icmp 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Vios ios 0 0.15
Vifb ifb 0 0.35
CWpg pg 0 10f

* open-loop copy
* A second mirror on a buffered copy of PG biases the OTA under test exactly
* as in the loop, while its own output is free.
Epg pg_copy 0 pg 0 1
XOTAD vdd 0 en inp_dut vref out_dut itail_dut ibn_dut tiltrim_ota
XMIRRORD vdd 0 en pg_copy nr_dut ramp_dut icmp_dut ios_dut itail_dut ibn_dut ifb_dut tiltrim_mirror
XRNETD vdd 0 nr_dut tc tc tc tc tc tc tiltrim_rnet
Vrampd ramp_dut 0 0.15
XMcmpd icmp_dut icmp_dut 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Viosd ios_dut 0 0.15
Vifbd ifb_dut 0 0.35
Ediff inp_base 0 vref 0 1
Vdiff inp_dut inp_base 0

* The self-biased loop also has a state without current, which a DC solution
* can land in, so every operating point starts from a conducting pass gate.
.nodeset v(pg)=0.6

.control
set num_threads=1
option klu
set margin = 1000

* nominal supply, then the bottom of a 50 mVpp ripple
foreach drop 0 0.025
  op

  * stop on a false operating point of the loop
  * A working loop holds NR a few mV below VREF, and PG and the booster
  * outputs g5 and g6 at least 60 mV inside these bounds, at every corner.
  let nr_mv = 1000*(v(nr) - v(vref))
  let pg_now = v(pg)
  let g5_now = v(xota.g5)
  let g6_now = v(xota.g6)
  let rail = v(vdd) - 0.3
  if abs(nr_mv) > 10 | pg_now < 0.25 | pg_now > rail | g5_now < 0.1 | g5_now > rail | g6_now < 0.1 | g6_now > rail
    echo "Error: false operating point of the V2I loop, NR $&nr_mv mV from VREF, PG $&pg_now V, g5 $&g5_now V, g6 $&g6_now V"
    quit 1
  end

  let vnow = v(vsup)
  let vset = vnow + 0.000001
  set vsupply = $&vnow
  let pg = v(pg)
  set pgval = $&pg
  let nrerr = 1000*(v(nr) - v(vref))
  set nrerrval = $&nrerr
  dc Vdiff -0.006 0.006 4e-6

  * the loop through the sweep
  let rail = vecmin(v(vdd)) - 0.3
  let nr_worst = 1000*vecmax(abs(v(nr) - v(vref)))
  let pg_low = vecmin(v(pg))
  let pg_high = vecmax(v(pg))
  let g5_low = vecmin(v(xota.g5))
  let g5_high = vecmax(v(xota.g5))
  let g6_low = vecmin(v(xota.g6))
  let g6_high = vecmax(v(xota.g6))
  if nr_worst > 10 | pg_low < 0.25 | pg_high > rail | g5_low < 0.1 | g5_high > rail | g6_low < 0.1 | g6_high > rail
    echo "Error: false operating point of the V2I loop in the sweep, NR up to $&nr_worst mV from VREF, PG $&pg_low to $&pg_high V, g5 $&g5_low to $&g5_high V, g6 $&g6_low to $&g6_high V"
    quit 1
  end
  let pg = $pgval
  let vin = v(inp_dut) - v(vref)
  let out = v(out_dut)
  let gain = deriv(out)
  meas dc vin0 find vin when out=pg
  meas dc gain0 find gain when out=pg

  * output range, where the incremental gain stays at 66 dB or more
  let outlo = 10
  let outhi = -10
  let n = length(gain)
  let k = 0
  while k < n
    if gain[k] >= 2000
      if out[k] < outlo
        let outlo = out[k]
      end
      if out[k] > outhi
        let outhi = out[k]
      end
    end
    let k = k + 1
  end
  let m = pg - outlo
  if outhi - pg < m
    let m = outhi - pg
  end
  let m = 1000*m
  if m < $margin
    set margin = $&m
  end
  let gdb = db(gain0)
  if $drop = 0
    echo "gain_db = $&gdb"
    echo "pg_v = $pgval"
    echo "nr_err_mv = $nrerrval"
    echo "out_low_v = $&outlo"
    echo "out_high_v = $&outhi"
  else
    echo "ripple_pg_v = $pgval"
    echo "ripple_gain_db = $&gdb"
    echo "ripple_out_low_v = $&outlo"
  end
  alter Vsup dc = $vsupply - 0.025
end
echo "range_margin_mv = $margin"
.endc
.end
