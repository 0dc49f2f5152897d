tiltrim oscillator at the nominal codes
.include ip/tiltrim.spice
.include benches/pins.inc
.param vsupply={vdd} tc=0 range=0 fc=102 ten=1u
VDD vdd_src 0 {vsupply}

.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16
save v(clk) v(xdut.ramp) v(vref) i(vdd)
tran 20n 330u 0 500n
write osc.raw v(clk) v(xdut.ramp) v(vref) i(vdd)
.endc
.end
