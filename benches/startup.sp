tiltrim start-up from enable to the first valid clock edge
.include ip/tiltrim.spice
.include benches/pins.inc
.param vsupply={vdd} vripple=0 tc=0 tcr=0 range=0 fc=102 ten=5u

* A stall voids a plain deck's run and this deck can't retry, so it keeps
* reltol 1e-4. At 1e-3 it stalled 45 us into the run at the slow corner.
.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 klu
save v(clk)
tran 20n 300u 0 500n uic
write startup.raw v(clk)
.endc
.end
