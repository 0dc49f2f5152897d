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
let outdc = v(out)
let vos = 1000*(v(inp) - v(vref))
echo "out_v = $&outdc"
echo "vin_mv = $&vos"
ac lin 1 1m 1m
let gain = mag(v(out)/(v(inp) - v(vref)))
let gdb = db(gain)
echo "gain_db = $&gdb"
.endc
.end
