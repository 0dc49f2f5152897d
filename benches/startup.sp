tiltrim start-up from enable to the first valid clock edge
.include ip/tiltrim.spice
.include benches/pins.inc
.param vsupply={vdd} vripple=0 tc=0 tcr=0 range=0 fc=102 ten=5u

* The valid edge is found from periods within 1 % of the settled one, so
* reltol 1e-3 is ample here.
.control
set num_threads=1
option method=gear reltol=1e-3 abstol=1e-14 chgtol=1e-16 trtol=1 klu
save v(clk)
tran 20n 300u 0 500n uic
write startup.raw v(clk)
.endc
.end
