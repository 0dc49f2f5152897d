tiltrim with EN held low: node states and disabled current
.include ip/tiltrim.spice

* supply, reference and pins, all at DC, EN low
VDD vdd_src 0 {vdd}
RVDD vdd_src vdd 10
VREF vref_src 0 0.3
RREF vref_src vref 10k
VEN en_src 0 0
REN en_src en 1k
VHI hi 0 {vdd}
RTC0 0 tc0 1k
RTC1 0 tc1 1k
RTC2 0 tc2 1k
RTC3 0 tc3 1k
RTCR0 0 tcr0 1k
RTCR1 0 tcr1 1k
RR0 0 range0 1k
RR1 0 range1 1k
RF0 0 fc0 1k
RF1 hi fc1 1k
RF2 hi fc2 1k
RF3 0 fc3 1k
RF4 0 fc4 1k
RF5 hi fc5 1k
RF6 hi fc6 1k

XDUT vdd 0 vref en tc0 tc1 tc2 tc3 tcr0 tcr1 range0 range1 fc0 fc1 fc2 fc3 fc4 fc5 fc6 clk tiltrim
CCLK clk 0 50f

.control
set num_threads=1
option method=gear reltol=1e-4
op
print all > nodes.txt

* disabled current, averaged over a transient that starts from the held state
tran 100n 20u
meas tran idis avg i(vdd) from=10u to=20u
let idd = -idis * 1e9
echo "idd_off_na = $&idd"
.endc
.end
