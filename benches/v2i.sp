tiltrim V2I loop gain at every TC code of the three windows

* supply, enable and reference
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Ven en_src 0 {vdd}
Ren en_src en 1k
Vref vref_src 0 0.3
Rref vref_src vref 10k
XCref vref 0 cap_cmim w=36.5u l=36.5u

* TC code, set in the loop below
Vtc0 tc0_src 0 0
Rtc0 tc0_src tc0 1k
Vtc1 tc1_src 0 0
Rtc1 tc1_src tc1 1k
Vtc2 tc2_src 0 0
Rtc2 tc2_src tc2 1k
Vtc3 tc3_src 0 0
Rtc3 tc3_src tc3 1k
Vtcr0 tcr0_src 0 0
Rtcr0 tcr0_src tcr0 1k
Vtcr1 tcr1_src 0 0
Rtcr1 tcr1_src tcr1 1k

* loop, broken at the OTA input
* The inductor closes the loop for the operating point and opens it for AC,
* where the capacitor carries the injected signal.
XOTA vdd 0 en inp vref pg itail ibn tiltrim_ota
XMIRROR vdd 0 en pg nr ramp icmp ios itail ibn ifb tiltrim_mirror
XRNET vdd 0 nr tc0 tc1 tc2 tc3 tcr0 tcr1 tiltrim_rnet
Lbreak nr inp 1e9
Cbreak inj inp 1
Vinj inj 0 dc 0 ac 1

* stand-in loads
* ramp at mid swing, comparator input diode, one-shot capacitor mid swing
Vramp ramp 0 0.15
XMcmp icmp icmp 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Vios ios 0 0.15
Vifb ifb 0 0.35
CWnr nr 0 15f
CWpg pg 0 10f

* The self-biased loop also has a state without current, which a DC solution
* can land in, so every operating point starts from a conducting pass gate.
.nodeset v(pg)=0.6

.control
set num_threads=1
* KLU solves the extracted blocks' coupled matrix three times faster than Sparse
option klu
* Each AC analysis solves the loop's operating point at its code again, and
* keepopinfo keeps that point in the plot before it for the check below.
option keepopinfo
op
let vhigh = v(vsup)
set vhigh = $&vhigh
* TCR 11 switches exactly as 00, so windows 0 to 2 hold every distinct code
foreach window 0 1 2
 alter Vtcr0 dc = $vhigh*($window - 2*floor($window/2))
 alter Vtcr1 dc = $vhigh*floor($window/2)
 foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter Vtc0 dc = $vhigh*($code - 2*floor($code/2))
  alter Vtc1 dc = $vhigh*(floor($code/2) - 2*floor($code/4))
  alter Vtc2 dc = $vhigh*(floor($code/4) - 2*floor($code/8))
  alter Vtc3 dc = $vhigh*(floor($code/8) - 2*floor($code/16))

  * stop on a false operating point of the loop
  * A working loop holds NR a few mV below VREF, and PG and the booster
  * outputs g5 and g6 at least 60 mV inside these bounds, at every corner.
  * KLU reports a singular matrix at some codes of the extracted string,
  * and its gmin stepping then lands in the state without current, so a
  * refused point is solved once more with Sparse.
  set sparse = 0
  set solved = 0
  while $solved = 0
   ac dec 20 1 100meg
   setplot previous
   let nr_mv = 1000*(v(nr) - v(vref))
   let pg_now = v(pg)
   let g5_now = v(xota.g5)
   let g6_now = v(xota.g6)
   let rail = v(vdd) - 0.3
   set refused = 0
   if abs(nr_mv) > 10 | pg_now < 0.25 | pg_now > rail | g5_now < 0.1 | g5_now > rail | g6_now < 0.1 | g6_now > rail
    set refused = 1
   end
   set point = "NR $&nr_mv mV from VREF, PG $&pg_now V, g5 $&g5_now V, g6 $&g6_now V"
   setplot next
   if $refused = 0
    set solved = 1
   else
    if $sparse = 1
     echo "Error: false operating point of the V2I loop at TCR $window, TC word $code with KLU and Sparse, $point"
     quit 1
    end
    echo "note: false operating point with KLU at TCR $window, TC word $code, $point; solved again with Sparse"
    set sparse = 1
    option sparse
   end
  end
  option klu

  let loop = -v(nr)/v(inp)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac ugf when loopdb=0 fall=1
  meas ac phugf find loopph at=ugf
  let pm = 180 + phugf
  let ugfk = ugf/1000
  echo "tc_word = $code"
  echo "tcr_word = $window"
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugfk"
 end
end
.endc
.end
