tiltrim mirror ratio with NR and RAMP held

* supply and enable
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Ven en_src 0 {vdd}
Ren en_src en 1k

XMIRROR vdd 0 en pg nr ramp icmp ios itail ibn ifb tiltrim_mirror

* NR at the top of the string, RAMP mid swing, both measured
Vnr nr 0 0.3
Vramp ramp 0 0.15

* PG servo
* The gate is moved until I(NR) is VREF over R (0.3 V over 200 kohm). A gain
* of 10 V/uA leaves well under 1 % of error in that current, and the ratio
* does not depend on it. The clamp keeps the solver off a false solution far
* below VSS, where gate tunnelling reverses the current in NR.
Bpg pg 0 V = max(0.2, min(v(vdd) - 0.2, v(vdd) - 0.5 + 1e7*(i(Vnr) - 1.5u)))

* bias outputs loaded as in the core
XMcmp icmp icmp 0 0 sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vios ios 0 0.15
XMtail 0 vin itail itail sg13_lv_pmos w=32u l=4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
Vin vin 0 0.3
XMbn ibn ibn 0 0 sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfb ifb ifb 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.nodeset v(pg)=0.6

.control
set num_threads=1
op

* stop where the servo found no solution
* A working gate sits about 0.55 V below VDD, so PG on either clamp of the
* servo, or inside these bounds of a rail, is a false solution.
let pg_now = v(pg)
let rail = v(vdd) - 0.3
if pg_now < 0.25 | pg_now > rail
  echo "Error: the servo left PG at $&pg_now V"
  quit 1
end

let inr = i(Vnr)
let iramp = i(Vramp)
let err = 100*(inr/(8*iramp) - 1)
let ir = 1e6*inr
let ic = 1e9*iramp
let pg = v(pg)
echo "ratio_err_pct = $&err"
echo "ir_ua = $&ir"
echo "iramp_na = $&ic"
echo "pg_v = $&pg"
.endc
.end
