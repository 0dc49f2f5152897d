tiltrim OTA open-loop DC gain with the output held near PG

* supply, enable and reference
Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref 0 0.3

* bias currents as the mirror supplies them, tail 200 nA and IBN a third of it
Itail vdd itail 200n
Ibn vdd ibn 67n

* OTA under test, output loaded as the pass gate array
XOTA vdd 0 en inp vref out itail ibn tiltrim_ota
Cout out 0 100f

* servo that holds OUT at VDD - 0.6 V
* Its inductor is a short at DC and cuts the loop off above a few nHz, so the
* AC point at 1 mHz sees the open loop at the same operating point.
.param target = {vdd - 0.6}
Eerr err 0 vol = '{target} - v(out)'
Lservo err corr 1e9
Rservo corr 0 1
Ecorr inp_base vref corr 0 1
Vin inp inp_base dc 0 ac 1

.nodeset v(out)={vdd - 0.6}

.control
set num_threads=1
op

* stop on a false operating point
* Working, the servo holds OUT with the input a few mV from VREF and the
* booster outputs g5 and g6 at least 60 mV inside these bounds.
let vos = 1000*(v(inp) - v(vref))
let out_err = 1000*(v(out) - v(vdd) + 0.6)
let g5_now = v(xota.g5)
let g6_now = v(xota.g6)
let rail = v(vdd) - 0.3
if abs(vos) > 10 | abs(out_err) > 10 | g5_now < 0.1 | g5_now > rail | g6_now < 0.1 | g6_now > rail
  echo "Error: false operating point of the OTA, input $&vos mV from VREF, OUT $&out_err mV from its target, g5 $&g5_now V, g6 $&g6_now V"
  quit 1
end

let outdc = v(out)
echo "out_v = $&outdc"
echo "vin_mv = $&vos"
ac lin 1 1m 1m
let gain = mag(v(out)/(v(inp) - v(vref)))
let gdb = db(gain)
echo "gain_db = $&gdb"
.endc
.end
