tiltrim oscillator at the nominal codes
.include ip/tiltrim.spice
.include benches/pins.inc
.param vsupply={vdd} vripple=0 tc=0 tcr=0 range=0 fc=102 ten=2u

* RAMP's residual and the trip delays are read from voltages, so this run
* keeps reltol 1e-4 where the period readings use 1e-3.
.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 klu
save v(clk) v(xdut.ramp) v(vref) i(vdd)
tran 20n 330u 0 500n uic
write osc.raw v(clk) v(xdut.ramp) v(vref) i(vdd)
.endc
.end
