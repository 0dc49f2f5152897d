tiltrim saturation margins just before a trip, at the nominal codes
.include ip/tiltrim.spice
.include benches/pins.inc
.param vsupply={vdd} vripple=0 tc=0 tcr=0 range=0 fc=102 ten=2u

.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 klu

* first ramp, stopped 10 mV below VREF where the cascodes have least room
stop when v(xdut.ramp) > 0.29
tran 20n 80u 0 500n uic
let last = length(time) - 1

* stop on a false operating point of the loop
* A working loop holds NR a few mV below VREF, and PG and the booster
* outputs g5 and g6 at least 60 mV inside these bounds, at every corner.
let nr_mv = 1000*(v(xdut.nr)[last] - v(vref)[last])
let pg_now = v(xdut.pg)[last]
let g5_now = v(xdut.xota.g5)[last]
let g6_now = v(xdut.xota.g6)[last]
let rail = v(vdd)[last] - 0.3
if abs(nr_mv) > 10 | pg_now < 0.25 | pg_now > rail | g5_now < 0.1 | g5_now > rail | g6_now < 0.1 | g6_now > rail
  echo "Error: false operating point of the V2I loop, NR $&nr_mv mV from VREF, PG $&pg_now V, g5 $&g5_now V, g6 $&g6_now V"
  quit 1
end

let ramp_mv = v(xdut.ramp)[last]*1000
let pg_v = v(xdut.pg)[last]
echo "ramp_mv = $&ramp_mv"
echo "pg_v = $&pg_v"

* VDS above the saturation voltage, in mV
let m = abs(@n.xdut.xmirror.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmirror.xmp1.nsg13_lv_pmos[vdss])
let m = m*1000
echo "pass_unit_mv = $&m"
let m = abs(@n.xdut.xmirror.xmr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmirror.xmr.nsg13_lv_pmos[vdss])
let m = m*1000
echo "ramp_unit_mv = $&m"
let m = abs(@n.xdut.xmirror.xmrc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmirror.xmrc.nsg13_lv_pmos[vdss])
let m = m*1000
echo "ramp_cascode_mv = $&m"
let m = abs(@n.xdut.xota.xm3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xm3.nsg13_lv_nmos[vdss])
let m = m*1000
echo "ota_sink_mv = $&m"
let m = abs(@n.xdut.xota.xm6.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xm6.nsg13_lv_nmos[vdss])
let m = m*1000
echo "ota_out_cascode_mv = $&m"
let m = abs(@n.xdut.xota.xm8.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xm8.nsg13_lv_pmos[vdss])
let m = m*1000
echo "ota_load_mv = $&m"
let m = abs(@n.xdut.xota.xm10.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xm10.nsg13_lv_pmos[vdss])
let m = m*1000
echo "ota_load_cascode_mv = $&m"
let m = abs(@n.xdut.xcmp.xm0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcmp.xm0.nsg13_lv_pmos[vdss])
let m = m*1000
echo "comparator_tail_mv = $&m"
.endc
.end
