tiltrim V2I loop gain at every TC code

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

* loop, broken at the OTA input
* The inductor closes the loop for the operating point and opens it for AC,
* where the capacitor carries the injected signal.
XOTA vdd 0 inp vref pg itail ibn tiltrim_ota
XMIRROR vdd 0 en pg nr ramp icmp ios itail ibn tiltrim_mirror
XRNET vdd 0 nr tc0 tc1 tc2 tc3 tiltrim_rnet
Lbreak nr inp 1e9
Cbreak inj inp 1
Vinj inj 0 dc 0 ac 1

* stand-in loads
* ramp at mid swing, comparator input diode, one-shot capacitor mid swing
Vramp ramp 0 0.15
XMcmp icmp icmp 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Vios ios 0 0.15
CWnr nr 0 15f
CWpg pg 0 10f

.control
set num_threads=1
op
let vhigh = v(vsup)
set vhigh = $&vhigh
set worst = 180
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter Vtc0 dc = $vhigh*($code - 2*floor($code/2))
  alter Vtc1 dc = $vhigh*(floor($code/2) - 2*floor($code/4))
  alter Vtc2 dc = $vhigh*(floor($code/4) - 2*floor($code/8))
  alter Vtc3 dc = $vhigh*(floor($code/8) - 2*floor($code/16))
  ac dec 20 1 100meg
  let loop = -v(nr)/v(inp)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac ugf when loopdb=0 fall=1
  meas ac phugf find loopph at=ugf
  let pm = 180 + phugf
  let ugfk = ugf/1000
  echo "tc_word = $code"
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugfk"
end
.endc
.end
