tiltrim mirror ratio and ramp output range

* supply, enable and reference
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Ven en_src 0 {vdd}
Ren en_src en 1k
Vref vref_src 0 0.3
Rref vref_src vref 10k
XCref vref 0 cap_cmim w=36.5u l=36.5u

* closed V2I loop at TC code 0
Vtc tc_src 0 0
Rtc tc_src tc 1k
XOTA vdd 0 en top vref pg itail ibn tiltrim_ota
XMIRROR vdd 0 en pg nr ramp icmp ios itail ibn ifb tiltrim_mirror
XRNET vdd 0 top tc tc tc tc tc tc tiltrim_rnet
Vnr nr top 0
CWnr top 0 15f
CWpg pg 0 10f

* outputs
* the ramp is held mid swing by a source that measures its current
Vramp ramp 0 0.15
XMcmp icmp icmp 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Vios ios 0 0.15
Vifb ifb 0 0.35

* The self-biased loop also has a state without current, which a DC solution
* can land in, so every operating point starts from a conducting pass gate.
.nodeset v(pg)=0.6

.control
set num_threads=1

* the ramp mid swing, then at both ends of its swing
foreach level 0.15 0 0.35
  alter Vramp dc = $level
  op

  * stop on a false operating point of the loop
  * A working loop holds NR a few mV below VREF, and PG and the booster
  * outputs g5 and g6 at least 60 mV inside these bounds, at every corner.
  let nr_mv = 1000*(v(top) - v(vref))
  let pg_now = v(pg)
  let g5_now = v(xota.g5)
  let g6_now = v(xota.g6)
  let rail = v(vdd) - 0.3
  if abs(nr_mv) > 10 | pg_now < 0.25 | pg_now > rail | g5_now < 0.1 | g5_now > rail | g6_now < 0.1 | g6_now > rail
    echo "Error: false operating point of the V2I loop at RAMP $level V, NR $&nr_mv mV from VREF, PG $&pg_now V, g5 $&g5_now V, g6 $&g6_now V"
    quit 1
  end

  let ic = 1e9*i(Vramp)
  if $level = 0.15
    let inr = i(Vnr)
    let err = 100*(inr/(8*i(Vramp)) - 1)
    let ir = 1e6*inr
    let idd = -1e6*i(Vsup)
    echo "ratio_err_pct = $&err"
    echo "ir_ua = $&ir"
    echo "iramp_na = $&ic"
    echo "idd_ua = $&idd"
    echo "pg_v = $&pg_now"
  end
  if $level = 0
    echo "iramp_0v_na = $&ic"
    set izero = $&ic
  end
  if $level = 0.35
    echo "iramp_350mv_na = $&ic"
    let droop = 100*(ic/$izero - 1)
    echo "iramp_droop_pct = $&droop"
  end
end
.endc
.end
